# Stage 1: input pair, tail mirror and loads

# Finger centres of the instances labelled A, B, R or T
proc points {label names} {
    set points {}
    foreach name [lsearch -all -inline -glob $names *_$label] {
        for {set i 0} {$i < [dict get $::dev($name) nf]} {incr i} { lappend points [finger_x $name $i] [dict get $::dev($name) y] }
    }
    return $points
}

# Stage 1: the pair rows with the tail row between them in a p-tap ring, tap strips between
# the rows, the load rows in an n-tap ring under the vdd strap. On the m3 spines to the right
# inp and inn each sit between two vss shields, so that o1, d1 and ib1 reach both alike.
proc draw_stage1 {x0 top} {
    foreach {a b} {M1 M2 M3 M4 M5 M6} {
        foreach key {w l model} { if {[size stage1 $a $key] ne [size stage1 $b $key]} { error "stage 1: $a and $b differ in $key" } }
    }
    set pair_fw [expr {[size stage1 M1 w] / 8.0}]
    set tail_fw [expr {[size stage1 M5 w] / 4.0}]
    set load_fw [expr {[size stage1 M3 w] / 8.0}]
    set y_pair1 [expr {1.3 + $pair_fw / 2.0}]
    set y_tail [expr {$y_pair1 + ($pair_fw + $tail_fw) / 2.0 + 3.4}]
    set y_pair2 [expr {$y_tail + ($tail_fw + $pair_fw) / 2.0 + 3.4}]
    set y_load2 [expr {$top - 1.3 - $load_fw / 2.0}]
    set y_load1 [expr {$y_load2 - $load_fw - 1.8}]

    # rows: A is M1 (o1, inp), B is M2 (d1, inn), R is M6 (ib1), T is M5, then A is M3 and B
    # is M4 in the loads. Per label the drain track and gate sides, then the row's m2 tracks,
    # a number being an offset from the row's centre; o1 faces the tail row in both pair rows.
    set rows [list \
        pa M1 $pair_fw $y_pair1 {d A B B A d} {A {1.2 top} B {-1.2 bottom}} {o1 1.2 d1 -1.2 tail 0 inp top inn bottom} \
        tl M5 $tail_fw $y_tail {d R T T R d} {R {1.2 {top bottom}} T {-1.2 {top bottom}}} {ib1 top ib1 bottom ib1 1.2 tail -1.2 vss 0} \
        pb M1 $pair_fw $y_pair2 {d B A A B d} {A {-1.2 top} B {1.2 bottom}} {o1 -1.2 d1 1.2 tail 0 inp top inn bottom} \
        la M3 $load_fw $y_load1 {d A B B A d} {A {0.6 top} B {-0.6 top}} {d1 top d1 0.6 o1 -0.6 vdd 0} \
        lb M3 $load_fw $y_load2 {d B A A B d} {A {0.6 top} B {-0.6 top}} {d1 top d1 0.6 o1 -0.6 vdd 0}]
    set x2 $x0
    foreach {prefix device fw y plan wiring tracks} $rows {
        set type [size stage1 $device model]
        set l [size stage1 $device l]
        set x [expr {$x0 + 1.0}]
        foreach label $plan i [lsearch -all $plan *] {
            set nf [expr {$label eq "d" ? 1 : 2}]
            set width [mos_width $l $nf]
            mos ${prefix}_${i}_$label $type $fw $l $nf [expr {$x + $width / 2.0}] $y
            lappend row($prefix) ${prefix}_${i}_$label
            set x [expr {$x + $width + 0.6}]
        }
        set x2 [expr {max($x2, $x + 0.4)}]
    }
    set pair [concat $row(pa) $row(pb)]
    set load [concat $row(la) $row(lb)]
    centroid "stage 1 pair" [dict create M1 [points A $pair] M2 [points B $pair]]
    centroid "stage 1 load" [dict create M3 [points A $load] M4 [points B $load]]
    centroid "stage 1 tail mirror" [dict create M5 [points T $row(tl)] M6 [points R $row(tl)]]

    # rings, tap strips and spines
    set pring_top [expr {$y_pair2 + $pair_fw / 2.0 + 1.3}]
    set nring_bottom [expr {$y_load1 - $load_fw / 2.0 - 1.3}]
    ring s1_pring ptap $x0 0 $x2 $pring_top
    ring s1_nring ntap $x0 $nring_bottom $x2 $top
    tap_strip ptap $x0 $x2 [expr {$y_pair1 + $pair_fw / 2.0 + 1.7}]
    tap_strip ptap $x0 $x2 [expr {$y_tail + $tail_fw / 2.0 + 1.7}]
    set x [expr {$x2 + 1.2}]
    foreach net {o1 d1 ib1 tail vss inp vss inn vss} {
        if {$net eq "vss"} {
            vwire m3 $x 0 $pring_top 0.4
            via 3 $x 0
        } else {
            set spine($net) $x
        }
        set x [expr {$x + 0.8}]
    }

    # devices to their tracks, tracks to the spines or, for the supplies, to the ring
    foreach {prefix device fw y plan wiring tracks} $rows {
        foreach name $row($prefix) {
            if {[string match *_d $name]} { continue }
            lassign [dict get $wiring [string index $name end]] drain sides
            foreach k {0 1 2} { tap_col $name $k [expr {$k == 1 ? $y : $y + $drain}] }
            foreach side $sides { foreach i {0 1} { via 1 [finger_x $name $i] [gate_y $name $side] } }
        }

        # dummies: drain, source and gate joined in m1, then out to the ring
        foreach name [list [lindex $row($prefix) 0] [lindex $row($prefix) end]] xr [list $x0 $x2] {
            set yg [expr {[gate_y $name top] + 0.115}]
            rect m1 [expr {[col_x $name 0] - 0.115}] [expr {$y + $fw / 2.0 - 0.4}] [expr {[col_x $name 1] + 0.115}] $yg
            hwire m1 [expr {$yg - 0.15}] [col_x $name 0] $xr
        }
        foreach {net at} $tracks {
            set yt [expr {[string is double $at] ? $y + $at : [gate_y [lindex $row($prefix) 1] $at]}]
            if {$net in {vss vdd}} {
                hwire m2 $yt $x0 $x2
                via 1 $x0 $yt
                via 1 $x2 $yt
            } else {
                hwire m2 $yt [expr {$x0 + 1.0}] $spine($net)
                via 2 $spine($net) $yt
                lappend reach($net) $yt
            }
        }
    }
    foreach net {o1 d1 tail ib1 inp inn} {
        set ys [lsort -real $reach($net)]
        vwire m3 $spine($net) [expr {$net in {ib1 inp inn} ? $::edge_bottom : [lindex $ys 0]}] [lindex $ys end] 0.4
        if {$net in {ib1 inp inn}} { bottom_pin $net $spine($net) }
    }
    name d1 m3 $spine(d1) [expr {[lindex [lsort -real $reach(d1)] end] - 0.5}]
    tie $x0 $x2 0
    tie $x0 $x2 $top
    return [dict create right [expr {$x - 0.2}] o1 $spine(o1) gap $pring_top]
}
