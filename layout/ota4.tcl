# ota4 core, drawn with Magic's sky130 device generators; sizes come from build/netlist

# Cm units in columns and rows
set cm_nx 3
set cm_ny 2

# Schematic sizes: every instance's nodes, model and numeric parameters
proc read_cell {cell} {
    set f [open build/netlist/$cell.spice]
    set text [string map {"\n+" " "} [read $f]]
    close $f
    set devices {}
    foreach line [split $text \n] {
        if {![regexp -nocase {^x(\S+)\s+(.*)$} $line -> name rest]} { continue }
        set nodes {}
        set params {}
        foreach word [regexp -all -inline {\S+} $rest] {
            if {[regexp {^(\w+)=([-0-9.e]+)$} $word -> key value]} {
                dict set params [string tolower $key] $value
            } elseif {![dict size $params]} {
                lappend nodes $word
            }
        }
        dict set devices $name [dict merge $params [dict create model [string map {sky130_fd_pr__ {}} [lindex $nodes end]] nodes [lrange $nodes 0 end-1]]]
    }
    return $devices
}

foreach cell {stage1 trim stage2 stage3 stage4} { set netlist($cell) [read_cell $cell] }
proc size {cell name key} { dict get $::netlist($cell) $name $key }
proc count {pattern} {
    set total 0
    dict for {name params} $::netlist(trim) { if {[string match $pattern $name]} { incr total [dict get $params m] } }
    return $total
}
set f [open spice/ota4.spice]
regexp -line {^XCM\s.*\sW=(\S+)\s+L=(\S+)} [read $f] -> cm_w cm_l
close $f

# Shapes, vias from the kit's own procedures (as many cuts as the box holds), ports and names
proc um {v} { format %.3fum [expr {round($v * 200.0) / 200.0}] }
proc setbox {x1 y1 x2 y2} { box values [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]] }
proc rect {layer args} { setbox {*}$args; paint $layer }
proc hwire {layer y x1 x2 {w 0.3}} { rect $layer [expr {min($x1, $x2) - $w / 2}] [expr {$y - $w / 2}] [expr {max($x1, $x2) + $w / 2}] [expr {$y + $w / 2}] }
proc vwire {layer x y1 y2 {w 0.3}} { rect $layer [expr {$x - $w / 2}] [expr {min($y1, $y2) - $w / 2}] [expr {$x + $w / 2}] [expr {max($y1, $y2) + $w / 2}] }

proc via {level x y {w 0} {h 0}} {
    set w [expr {max($w, [dict get {1 0.26 2 0.28 3 0.32 4 1.18} $level]) / 2}]
    set h [expr {max($h, [dict get {1 0.26 2 0.28 3 0.32 4 1.18} $level]) / 2}]
    setbox [expr {$x - $w}] [expr {$y - $h}] [expr {$x + $w}] [expr {$y + $h}]
    sky130::via${level}_draw
}

proc stack {x y} {
    foreach level {1 2 3} { via $level $x $y }
    rect m3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
}

proc pin {name layer x1 y1 x2 y2} { rect $layer $x1 $y1 $x2 $y2; label $name c $layer; port make }
proc bottom_pin {name x {w 0.4}} { pin $name m3 [expr {$x - $w / 2}] $::edge_bottom [expr {$x + $w / 2}] [expr {$::edge_bottom + 0.6}] }
proc name {net layer x y} { setbox $x $y $x $y; label $net c $layer }
proc place {cell x y {turn {}}} { box values 0 0 0 0; getcell $cell {*}$turn child 0 0 parent [um $x] [um $y] }

proc device {type args} {
    set key "$type $args"
    if {![info exists ::cache($key)]} { set ::cache($key) [magic::gencell_makecell sky130::sky130_fd_pr__$type {*}$args guard 0] }
    return $::cache($key)
}

# MOS fingers: (x, y) is the centre of the diffusion, which the generator does not keep
# when only one row of gate contacts is drawn
proc mos {name type w l nf x y args} {
    set options [dict merge {topc 1 botc 1} $args]
    set reach [expr {[string match p* $type] ? 0.32 : 0.275}]
    set ends [lmap side {topc botc} { expr {$w / 2.0 + ([dict get $options $side] ? $reach + 0.165 : 0.13)} }]
    place [device $type w $w l $l nf $nf {*}$args] $x [expr {$y + ([lindex $ends 0] - [lindex $ends 1]) / 2.0}]
    set ::dev($name) [dict create type $type w $w l $l nf $nf x $x y $y]
}

# Short gates in a multi-finger device are stretched apart by the kit
proc pitch {l nf} { expr {($nf > 1 ? max($l, 0.19) : $l) + 0.29} }
proc mos_width {l nf} { expr {$nf * [pitch $l $nf] + 0.29} }
proc col_x {name k} { dict with ::dev($name) {}; expr {$x + ($k - $nf / 2.0) * [pitch $l $nf]} }
proc finger_x {name i} { dict with ::dev($name) {}; expr {$x + ($i - ($nf - 1) / 2.0) * [pitch $l $nf]} }
proc gate_y {name side} {
    dict with ::dev($name) {}
    expr {$y + ($side eq "top" ? 1 : -1) * ($w / 2.0 + ([string match p* $type] ? 0.32 : 0.275))}
}

# Column k to height yt, with an m1 stub when yt lies off the diffusion
proc tap_col {name k yt {level 1}} {
    dict with ::dev($name) {}
    if {abs($yt - $y) > $w / 2.0 - 0.13} { vwire m1 [col_x $name $k] $y $yt 0.23 }
    if {$level} { via 1 [col_x $name $k] $yt }
}
proc tap_cols {name first yt} { for {set k $first} {$k <= [dict get $::dev($name) nf]} {incr k 2} { tap_col $name $k $yt } }
proc tap_gates {name side} { for {set i 0} {$i < [dict get $::dev($name) nf]} {incr i} { via 1 [finger_x $name $i] [gate_y $name $side] } }

# Guard ring from the kit's guard_ring procedure on the box's centre lines
proc ring {name kind x1 y1 x2 y2} {
    if {$kind eq "ptap"} {
        set types {plus_diff_type psd plus_contact_type psc sub_type pwell}
    } else {
        set types {plus_diff_type nsd plus_contact_type nsc sub_type nwell}
        rect nwell [expr {$x1 - 0.5}] [expr {$y1 - 0.5}] [expr {$x2 + 0.5}] [expr {$y2 + 0.5}]
    }
    set side [expr {100.0 * ($y2 - $y1 - 1.2) / ($y2 - $y1 - 0.17)}]
    cellname create $name
    pushstack $name
    tech unlock *
    box values 0 0 0 0
    sky130::guard_ring [expr {$x2 - $x1}] [expr {$y2 - $y1}] [dict merge $sky130::ruleset $types [list viagl $side viagr $side viagt 100 viagb 100]]
    property FIXED_BBOX {}
    tech revert
    popstack
    place $name [expr {($x1 + $x2) / 2}] [expr {($y1 + $y2) / 2}]
}

# Tap strip, its li and diffusion joined to a ring's sides; m1 only where asked for
proc tap_strip {kind x1 x2 y {metal 0}} {
    setbox [expr {$x1 + 0.6}] [expr {$y - 0.085}] [expr {$x2 - 0.6}] [expr {$y + 0.085}]
    if {$kind eq "ptap"} { sky130::subconn_draw } else { paint nsc }
    rect li $x1 [expr {$y - 0.085}] $x2 [expr {$y + 0.085}]
    rect [expr {$kind eq "ptap" ? "psd" : "nsd"}] $x1 [expr {$y - 0.125}] $x2 [expr {$y + 0.125}]
    if {$metal} {
        setbox [expr {$x1 + 0.7}] [expr {$y - 0.085}] [expr {$x2 - 0.7}] [expr {$y + 0.085}]
        sky130::mcon_draw horz
    }
}

# Second rings of the output devices, drawn here: the kit's n-tap ring wells its whole inside,
# and its p-tap ring round a p-device turns that device's diffusion into tap
proc tap_ring {kind x1 y1 x2 y2} {
    set well [expr {$kind eq "ntap"}]
    foreach {a b c d} [list $x1 $y1 $x2 $y1 $x1 $y2 $x2 $y2] {
        if {$well} { rect nwell [expr {$a - 0.5}] [expr {$b - 0.5}] [expr {$c + 0.5}] [expr {$d + 0.5}] }
        tap_strip $kind [expr {$a - 0.125}] [expr {$c + 0.125}] $b 1
    }
    foreach x [list $x1 $x2] {
        if {$well} { rect nwell [expr {$x - 0.5}] [expr {$y1 - 0.5}] [expr {$x + 0.5}] [expr {$y2 + 0.5}] }
        rect [expr {$well ? "nsd" : "psd"}] [expr {$x - 0.125}] $y1 [expr {$x + 0.125}] $y2
        rect li [expr {$x - 0.085}] $y1 [expr {$x + 0.085}] $y2
        setbox [expr {$x - 0.085}] [expr {$y1 + 0.6}] [expr {$x + 0.085}] [expr {$y2 - 0.6}]
        if {$well} { paint nsc } else { sky130::subconn_draw }
        setbox [expr {$x - 0.085}] [expr {$y1 + 0.7}] [expr {$x + 0.085}] [expr {$y2 - 0.7}]
        sky130::mcon_draw vert
    }
}

# Ring sides on a supply strap: a via stack every 3 um, clear of risers and source stubs
proc near {x list d} {
    foreach r $list { if {abs($r - $x) < $d} { return 1 } }
    return 0
}
proc tie {x1 x2 y} {
    for {set x [expr {$x1 + 1.0}]} {$x < $x2 - 0.8} {set x [expr {$x + 3.0}]} {
        if {![near $x $::risers 1.2] && ![near $x $::stubs 0.6]} { stack $x $y }
    }
}

# Centroid check: the groups of a matched set must share one centre, or the build stops
proc centroid {label groups} {
    set centres [dict map {group points} $groups {
        set n [expr {[llength $points] / 2}]
        list [expr {[tcl::mathop::+ {*}[lmap {x y} $points { set x }]] / $n}] [expr {[tcl::mathop::+ {*}[lmap {x y} $points { set y }]] / $n}]
    }]
    lassign [lindex $centres 1] x0 y0
    dict for {group centre} $centres {
        set off [expr {hypot([lindex $centre 0] - $x0, [lindex $centre 1] - $y0)}]
        if {$off > 0.01} { error [format "centroid check: %s off centre, %s %.2f um from %s" $label $group $off [lindex $centres 0]] }
    }
}
proc finger_points {names} {
    set points {}
    foreach name $names {
        for {set i 0} {$i < [dict get $::dev($name) nf]} {incr i} { lappend points [finger_x $name $i] [dict get $::dev($name) y] }
    }
    return $points
}

# A row of two-finger instances from x0; "d" marks a one-finger dummy
proc mos_row {prefix type w l x0 y labels} {
    set names {}
    foreach label $labels i [lsearch -all $labels *] {
        set n [expr {$label eq "d" ? 1 : 2}]
        mos ${prefix}_${i}_$label $type $w $l $n [expr {$x0 + [mos_width $l $n] / 2.0}] $y
        lappend names ${prefix}_${i}_$label
        set x0 [expr {$x0 + [mos_width $l $n] + 0.6}]
    }
    return $names
}
proc of {label names} { lsearch -all -inline -glob $names *_$label }

# Dummy: drain, source and gate joined in m1 over the diffusion, then out to the ring at xr
proc dummy_tie {name xr} {
    dict with ::dev($name) {}
    set top [expr {[gate_y $name top] + 0.115}]
    rect m1 [expr {[col_x $name 0] - 0.115}] [expr {$y + $w / 2.0 - 0.4}] [expr {[col_x $name 1] + 0.115}] $top
    hwire m1 [expr {$top - 0.15}] [col_x $name 0] $xr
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
        set row($prefix) [mos_row $prefix [size stage1 $device model] $fw [size stage1 $device l] [expr {$x0 + 1.0}] $y $plan]
        dict with ::dev([lindex $row($prefix) end]) {}
        set x2 [expr {max($x2, $x + [mos_width $l $nf] / 2.0 + 1.0)}]
    }
    centroid "stage 1 pair" [dict create M1 [finger_points [of A [concat $row(pa) $row(pb)]]] M2 [finger_points [of B [concat $row(pa) $row(pb)]]]]
    centroid "stage 1 load" [dict create M3 [finger_points [of A [concat $row(la) $row(lb)]]] M4 [finger_points [of B [concat $row(la) $row(lb)]]]]
    centroid "stage 1 tail mirror" [dict create M5 [finger_points [of T $row(tl)]] M6 [finger_points [of R $row(tl)]]]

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
            tap_cols $name 0 [expr {$y + $drain}]
            tap_cols $name 1 $y
            foreach side $sides { tap_gates $name $side }
        }
        dummy_tie [lindex $row($prefix) 0] $x0
        dummy_tie [lindex $row($prefix) end] $x2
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
    return [dict create right [expr {$x - 0.2}] o1 $spine(o1) gap [list $pring_top $nring_bottom]]
}

# Trim unit plans, bottom row first, two units an instance. N array: D is the diode on ibt,
# N the mirror into pd, 0-4 the units of dn0-dn4; P array: P is the diode on pd, 0-4 the
# units of dp0-dp4. x is a dummy, and every row has one at each end.
set trim_bits {{x 4 3 4 2 4 3 3 4 2 4 3 4 x} {x x 4 x 1 4 0 x 4 1 x 4 x x} {x 4 3 4 2 4 3 3 4 2 4 3 4 x}}
set trim_dn {{x D N D N D N N D N D N D x} {x N D N D N D D N D N D N x} {x D N D N D N N D N D N D x}}
set trim_n_rows [list {x x D N D N D N D N D N x x} {*}$trim_dn {*}$trim_bits {*}$trim_dn {x x N D N D N D N D N D x x}]
set trim_p [lrepeat 2 {x P P P P P P P P P P P P x}]
set trim_p_rows [list {*}$trim_p {*}$trim_bits [lindex $trim_p 0] {x P P P P P P x P P P P P x}]

# One array of long-L units in a tap ring, with tap strips before the rows listed in strips.
# Drains go down to up to three m2 tracks under each row, sources to a track on the row
# centre, gates to an m2 bar over the top contacts; all end on the m3 lanes on the right.
proc unit_array {prefix type rows names strips y0 lanes} {
    upvar $lanes lane
    set unit_w [size trim MUN0 w]
    set unit_l [size trim MUN0 l]
    set pair [mos_width $unit_l 2]
    set cols [expr {[llength [lindex $rows 0]] / 2}]
    set x2 [expr {$cols * $pair + ($cols - 1) * 0.6 + 1.0}]
    set kind [expr {$type eq "nfet_01v8" ? "ptap" : "ntap"}]
    set top [expr {$y0 + ([llength $rows] - 1) * 2.8 + [llength $strips] * 0.6 + $unit_w / 2.0 + ($kind eq "ptap" ? 0.275 : 0.32) + 0.9}]
    ring ${prefix}_ring $kind -1.0 [expr {$y0 - 2.4}] $x2 $top
    set shift 0
    foreach plan $rows r [lsearch -all $rows *] {
        if {$r in $strips} { tap_strip $kind -1.0 $x2 [expr {$y0 + $r * 2.8 + [incr shift] * 0.6 - 1.55}] }
        set y [expr {$y0 + $r * 2.8 + $shift * 0.6}]
        set nets {}
        foreach token $plan { if {$token ne "x" && [dict get $names $token] ni $nets} { lappend nets [dict get $names $token] } }
        foreach net $nets t [lsearch -all $nets *] { set track($net) [expr {$y - 0.6 - 0.5 * $t}] }
        for {set i 0} {$i < $cols} {incr i} {
            set name ${prefix}_${r}_$i
            mos $name $type $unit_w $unit_l 2 [expr {$i * ($pair + 0.6) + $pair / 2.0}] $y botc 0
            tap_col $name 1 $y
            set yg [gate_y $name top]
            foreach k {0 2} token [lrange $plan [expr {2 * $i}] [expr {2 * $i + 1}]] {
                set xc [col_x $name $k]
                if {$token eq "x"} {
                    # gate and drain on the source: a shorted dummy
                    tap_col $name $k $y
                    set inward [expr {$k == 0 ? 0.6 : -0.6}]
                    rect m1 [expr {$xc - $inward / 5.2}] [expr {$y + $unit_w / 2.0 - 0.2}] [expr {$xc + $inward}] [expr {$yg + 0.115}]
                } else {
                    tap_col $name $k $track([dict get $names $token])
                    via 1 [finger_x $name [expr {$k / 2}]] $yg
                    lappend slots($token) [finger_x $name [expr {$k / 2}]] $y
                }
            }
        }
        hwire m2 $y -1.0 $x2
        via 1 -1.0 $y
        via 1 $x2 $y
        set ends [list [dict get $names G] $yg [finger_x ${prefix}_${r}_0 0]]
        foreach net $nets { lappend ends $net $track($net) [col_x ${prefix}_${r}_0 0] }
        foreach {net yt xs} $ends {
            hwire m2 $yt $xs $lane($net)
            via 2 $lane($net) $yt
            lappend lane($net,y) $yt
        }
    }
    foreach bit {2 3 4} { centroid "trim bits in $prefix" [dict create 1 $slots(1) $bit $slots($bit)] }
    return [list $x2 $top $y]
}

# Bit and sign switches with their inverters, a slice a bit: N row below, P row above, gates
# facing each other across the middle; drains and sources out to tracks above and below
proc switch_slices {x0 y_n lanes} {
    upvar $lanes lane
    set y_p [expr {$y_n + 3.2}]
    foreach net {local vss nn o1 dn0 dn1 dn2 dn3 dn4} i {0 1 2 3 4 5 6 7 8} { set track(b,$net) [expr {$y_n - 0.75 - 0.5 * $i}] }
    foreach net {local vdd np o1 dp0 dp1 dp2 dp3 dp4} i {0 1 2 3 4 5 6 7 8} { set track(t,$net) [expr {$y_p + 0.95 + 0.5 * $i}] }
    set x_end [expr {$x0 + 24.0}]
    set ym [expr {$y_n + 1.45}]
    foreach j {0 1 2 3 4 5} bit {0 1 2 3 4 sign} {
        set xa [expr {$x0 + 4.0 * $j + 0.8}]
        set xb [expr {$xa + 2.0}]
        set sw [expr {$bit eq "sign" ? "" : $bit}]
        mos ninv$j nfet_01v8 [size trim MIN\[$j\] w] [size trim MIN\[$j\] l] 1 $xa $y_n botc 0
        mos nsw$j nfet_01v8 [size trim MSN$sw w] [size trim MSN$sw l] 1 $xb $y_n botc 0
        mos pinv$j pfet_01v8 [size trim MIP\[$j\] w] [size trim MIP\[$j\] l] 1 $xa $y_p topc 0
        mos psw$j pfet_01v8 [size trim MSP$sw w] [size trim MSP$sw l] 1 $xb $y_p topc 0

        # inverter, its input down to a pin, its output up an m3 riser to the switch gates
        foreach name {ninv pinv} side {b t} supply {vss vdd} {
            tap_col $name$j 0 $track($side,local)
            tap_col $name$j 1 $track($side,$supply)
            hwire m2 $track($side,local) [col_x $name$j 0] $xb
            via 2 $xb $track($side,local)
        }
        vwire m1 $xa [gate_y ninv$j top] [gate_y pinv$j bottom] 0.23
        via 1 $xa $ym
        via 2 $xa $ym
        vwire m3 $xa $ym $::edge_bottom 0.4
        bottom_pin [expr {$bit eq "sign" ? "trim_sign" : "trim$bit"}] $xa
        vwire m3 $xb $track(b,local) $track(t,local) 0.4
        if {$bit eq "sign"} {
            vwire m1 $xb [gate_y nsw$j top] [gate_y psw$j bottom] 0.23
            set yg $ym
            set ends {nn np o1 o1}
        } else {
            hwire m1 [gate_y ninv$j top] $xa $xb 0.23
            set yg [gate_y psw$j bottom]
            set ends [list dn$bit dp$bit nn np]
        }
        via 1 $xb $yg
        via 2 $xb $yg
        foreach name {nsw psw} side {b t} drain [lrange $ends 0 1] source [lrange $ends 2 3] {
            tap_col $name$j 0 $track($side,$drain)
            tap_col $name$j 1 $track($side,$source)
        }
    }

    # tracks out to the lanes and to the o1 riser on the right
    foreach side {b b t t} net {vss nn vdd np} start {-0.3 -0.3 -1.0 0.2} { hwire m2 $track($side,$net) [expr {$x0 + $start}] $x_end }
    foreach k {0 1 2 3 4} {
        foreach side {b t} unit {dn dp} name {nsw psw} {
            hwire m2 $track($side,$unit$k) $lane($unit$k) [col_x $name$k 0]
            via 2 $lane($unit$k) $track($side,$unit$k)
            lappend lane($unit$k,y) $track($side,$unit$k)
        }
    }
    set x_o1 [expr {$x_end + 0.5}]
    foreach side {b t} {
        hwire m2 $track($side,o1) [col_x nsw5 1] $x_o1
        via 2 $x_o1 $track($side,o1)
    }
    vwire m3 $x_o1 $track(b,o1) $track(t,o1) 0.4

    # a p-tap strip under the N row, an n-tap strip in the well over the P row
    foreach kind {ptap ntap} y [list [expr {$track(b,dn4) - 0.65}] [expr {$track(t,dp4) + 0.65}]] side {b t} supply {vss vdd} {
        tap_strip $kind [expr {$x0 - 1.2}] [expr {$x_end + 0.5}] $y 1
        vwire m1 [expr {$x0 - 0.3}] $y $track($side,$supply) 0.23
        via 1 [expr {$x0 - 0.3}] $track($side,$supply)
    }
    rect nwell [expr {$x0 - 1.6}] [expr {$y_p - 1.2}] [expr {$x_end + 0.9}] [expr {$track(t,dp4) + 1.15}]
    return [dict create vss $track(b,vss) vdd $track(t,vdd) o1 $x_o1 o1_y $track(t,o1) right [expr {$x_o1 + 0.6}]]
}

# Trim: N array at the bottom, P array under the vdd strap, the switches between them on the
# right of the m3 lanes, where dn and dp share a lane each, the arrays being apart
proc draw_trim {} {
    global trim_n_rows trim_p_rows
    foreach {rows token pattern} [list $trim_n_rows D MTD $trim_n_rows N MTN $trim_p_rows P MTP \
            {*}[concat {*}[lmap bit {0 1 2 3 4} { list $trim_n_rows $bit MUN$bit* $trim_p_rows $bit MUP$bit* }]]] {
        if {[llength [lsearch -all [concat {*}$rows] $token]] != [count $pattern]} { error "trim: the plan's $token units differ from $pattern" }
    }
    set x [expr {7 * [mos_width [size trim MUN0 l] 2] + 6 * 0.6 + 2.4}]
    foreach net {pd ibt 0 1 2 3 4} {
        foreach name [expr {[string is integer $net] ? [list dn$net dp$net] : $net}] { set lane($name) $x }
        set x [expr {$x + 0.8}]
    }
    lassign [unit_array tn nfet_01v8 $trim_n_rows {G ibt D ibt N pd 0 dn0 1 dn1 2 dn2 3 dn3 4 dn4} {4 7} 2.4 lane] n_x2 n_top n_last
    lassign [unit_array tp pfet_01v8_lvt $trim_p_rows {G pd P pd 0 dp0 1 dp1 2 dp2 3 dp3 4 dp4} {2 5} [expr {$n_top + 4.4}] lane] p_x2 top
    set switches [switch_slices [expr {$x + 1.0}] [expr {$n_last + 1.25}] lane]
    hwire m2 [dict get $switches vss] $n_x2 [expr {$x + 0.7}]

    # the switches' vdd track up to the strap
    via 2 [expr {$x + 0.1}] [dict get $switches vdd]
    vwire m3 [expr {$x + 0.1}] [dict get $switches vdd] $top 0.4
    via 3 [expr {$x + 0.1}] $top
    foreach net {dn0 dn1 dn2 dn3 dn4 dp0 dp1 dp2 dp3 dp4} {
        set ys [lsort -real $lane($net,y)]
        vwire m3 $lane($net) [lindex $ys 0] [lindex $ys end] 0.4
    }
    vwire m3 $lane(pd) 0 $top 0.4
    name pd m3 $lane(pd) $n_top
    vwire m3 $lane(ibt) $::edge_bottom $n_top 0.4
    bottom_pin ibt $lane(ibt)
    tie -1.0 $n_x2 0
    tie -1.0 $p_x2 $top
    return [dict merge $switches [dict create top $top]]
}

# Stages 2 and 3: N devices in a p-tap ring at the bottom, P devices in an n-tap ring above,
# gates facing the channel between the rings, where every net has its own m2 track. Sources
# run to the outer ring sides in m1; drains and gates rise to their tracks on m3, the N row's
# on even and the P row's on odd multiples of 0.7 um, so the two rows' risers never meet.
proc riser_x {x phase} { expr {ceil(($x - $phase) / 1.4 - 1e-6) * 1.4 + $phase} }

proc row_device {cell name x y0 side phase} {
    set nf [size $cell $name nf]
    set fw [expr {[size $cell $name w] / double($nf)}]
    set l [size $cell $name l]
    set s [expr {$side eq "top" ? 1 : -1}]
    lassign [size $cell $name nodes] drain gate
    set y [expr {$y0 + $s * $fw / 2.0}]
    mos $name [size $cell $name model] $fw $l $nf [expr {$x + [mos_width $l $nf] / 2.0}] $y [expr {$side eq "top" ? "botc" : "topc"}] 0
    set xd [riser_x [expr {$x + [mos_width $l $nf] + 0.6}] $phase]
    set xg [expr {$xd + 1.4}]

    # drain vias near the gate side keep the risers short
    set yd [expr {$fw > 1.5 ? $y + $s * ($fw / 2.0 - 0.45) : $y}]
    for {set k 0} {$k <= $nf} {incr k 2} { via 1 [col_x $name $k] $yd }
    for {set k 1} {$k <= $nf} {incr k 2} {
        tap_col $name $k $::ring_side($side) 0
        lappend ::stubs [col_x $name $k]
    }
    hwire m2 $yd [col_x $name 0] $xd
    via 2 $xd $yd
    set yg [gate_y $name $side]
    hwire m1 $yg [finger_x $name 0] $xg 0.23
    via 1 $xg $yg
    via 2 $xg $yg
    lappend ::terms($drain) $xd $yd
    lappend ::terms($gate) $xg $yg
    lappend ::risers $xd $xg
    return [expr {$xg + 0.9}]
}

# A MIM capacitor beside the N row: the bottom plate down to the vss strap, the top plate on
# m4 to a riser at xt, either over its top edge or, with xt on its left, beside it. The riser
# keeps the 1.34 um from the plate that the kit asks of unrelated m3.
proc row_mim {cell name xt side} {
    lassign [size $cell $name nodes] top_net
    set w [size $cell $name w]
    set l [size $cell $name l]
    set yc [expr {1.8 + $l / 2.0 + 0.2}]
    if {$side eq "left"} {
        set xc [expr {$xt + 2.3 + $w / 2.0}]
        set yv $yc
        hwire m4 $yc $xt [expr {$xc - 0.73}] 0.6
    } else {
        set xc [expr {$xt + 0.73}]
        set yv [expr {$yc + $l / 2.0 + 1.7}]
        vwire m4 $xt $yc $yv 0.6
    }
    place [device cap_mim_m3_1 w $w l $l] $xc $yc
    vwire m3 $xc -0.2 [expr {$yc - $l / 2.0}] 1.0
    via 3 $xc -0.2 0.8 0.8
    via 3 $xt $yv
    lappend ::terms($top_net) $xt $yv
    lappend ::risers $xt
    return [expr {$xc + $w / 2.0 + 2.5}]
}

proc draw_stages {x0 top y_o1} {
    global terms
    set x_zg [expr {$x0 + 0.7}]
    set x_z [expr {$x0 + 2.1}]
    lappend ::risers $x_zg $x_z

    # N row between its capacitors: CZ on the left under the zg riser, C3 on the right
    set ::ring_side(top) 0
    set n_left [expr {[row_mim stage2 CZ $x_zg left] - 1.0}]
    set x [expr {$n_left + 1.0}]
    set n_top 0
    foreach name {MZ MB M3B M3C} cell {stage2 stage2 stage3 stage3} {
        set x [row_device $cell $name $x 1.3 top $x0]
        set n_top [expr {max($n_top, [gate_y $name top] + 1.0)}]
    }
    set n_right [expr {$x - 0.2}]
    ring s23_nring ptap $n_left 0 $n_right $n_top
    set x_ibr [riser_x [expr {$n_right + 0.6}] $x0]
    set right [row_mim stage3 C3 [riser_x [expr {$x_ibr + 2.5}] $x0] up]
    lappend ::risers $x_ibr

    # MN next to C3, so that o3 stays short, in a p-tap ring and an n-well ring
    set x1 [expr {$right + 2.8}]
    set mn [output_device MN n $x1 0 $top]
    lassign [dict get $mn box] - - x2 y2
    ring mn_ring ptap $x1 0 $x2 $y2
    tap_ring ntap [expr {$x1 - 1.8}] -1.8 [expr {$x2 + 1.8}] [expr {$y2 + 1.8}]
    tie $x1 $x2 0
    lappend terms(o3) {*}[dict get $mn gate]
    set right [expr {$x2 + 2.3}]

    # channel, then the P row above it with its diffusions aligned on the gate side
    set order {o3 zg n3 ibr z o2}
    foreach net $order i [lsearch -all $order *] { set track($net) [expr {$n_top + 1.2 + 0.8 * $i}] }
    set p_bottom [expr {$track(o2) + 1.2}]
    set ::ring_side(bottom) $top
    set x [expr {$x0 + 4.5}]
    foreach name {MA MO M3A MRP M3P} cell {stage2 stage2 stage3 stage3 stage3} {
        set x [row_device $cell $name $x [expr {$p_bottom + 1.3 + [size $cell $name w] / double([size $cell $name nf])}] bottom [expr {$x0 + 0.7}]]
    }
    set p_right [expr {max($x - 0.2, $right)}]
    ring s23_pring ntap $x0 $p_bottom $p_right $top
    set right [expr {max($right, $p_right)}]

    # MN's n-well ring up to the P ring's vdd
    vwire m1 [expr {$x2 + 1.0}] [expr {$y2 + 1.8}] $p_bottom 0.23

    # Rz along the top as the schematic has it, one stripe, with a dummy stripe on each side
    set rz_y [expr {$top + 4.0}]
    set half [expr {[size stage2 RZ l] / 2.0 + 1.0}]
    place [device res_high_po_0p35 w [size stage2 RZ w] l [size stage2 RZ l]] [expr {$x_zg + $half}] $rz_y 90
    foreach dy {-1.2 1.2} { hwire poly [expr {$rz_y + $dy}] [expr {$x_zg - 1.08}] [expr {$x_zg + 2 * $half + 1.08}] 0.35 }
    foreach x [list $x_zg [expr {$x_zg + 2 * $half}]] { via 1 $x $rz_y }
    hwire m2 $rz_y $x_z [expr {$x_zg + 2 * $half}]
    foreach net {zg z} x [list $x_zg $x_z] {
        via 2 $x $rz_y
        lappend terms($net) $x $rz_y
    }

    # MA's gate straight up to the o1 run; tracks and risers, ibr down to its pin
    lassign $terms(o1) x y
    vwire m3 $x $y $y_o1
    via 3 $x $y_o1
    lappend terms(ibr) $x_ibr $::edge_bottom
    foreach net $order {
        set xs {}
        foreach {x y} $terms($net) {
            vwire m3 $x $y $track($net)
            via 2 $x $track($net)
            lappend xs $x
        }
        set xs [lsort -real $xs]
        hwire m2 $track($net) [lindex $xs 0] [lindex $xs end]
        name $net m2 [expr {[lindex $xs 0] + 0.4}] $track($net)
    }
    bottom_pin ibr $x_ibr 0.3
    tie $n_left $n_right 0
    tie $x0 $p_right $top
    return [dict create right $right mn $mn]
}

# Output devices, MN (type n, gates up) and Mf (type p, gates down). Drains fill the half of
# every finger next to the gates and sources the other half, each with a via array into an m3
# band. The source band goes up to the device's own m4 strap, which meets the core's strap
# only at the supply pin.
proc output_device {name type x1 y1 top} {
    set nf [size stage4 $name nf]
    set fw [expr {[size stage4 $name w] / double($nf)}]
    set l [size stage4 $name l]
    set inner [expr {$fw / 2.0 - 0.6}]
    set x [expr {$x1 + 2.0 + [mos_width $l $nf] / 2.0}]
    if {$type eq "n"} {
        set y [expr {$y1 + 2.2 + $fw / 2.0}]
        mos $name [size stage4 $name model] $fw $l $nf $x $y
        set s 1
    } else {
        set y [expr {$top - 1.6 - $fw / 2.0}]
        mos $name [size stage4 $name model] $fw $l $nf $x $y topc 0
        set s -1
    }
    for {set k 0} {$k <= $nf} {incr k} {
        set yv [expr {$y + ($k % 2 ? -$s : $s) * ($fw / 4.0)}]
        via 1 [col_x $name $k] $yv 0.26 $inner
        via 2 [col_x $name $k] $yv 0.28 [expr {$inner - 0.1}]
    }
    set xa [expr {[col_x $name 0] - 0.1}]
    set xb [expr {[col_x $name $nf] + 0.2}]
    set drain [list [expr {$y + $s * 0.2}] [expr {$y + $s * ($fw / 2.0 - 0.05)}]]
    set source [list [expr {$y - $s * 0.3}] [expr {$y - $s * ($fw / 2.0 - 0.05)}]]
    rect m3 $xa [lindex $source 0] $xb [lindex $source 1]
    via 3 [expr {($xa + $xb) / 2}] [expr {$y - $s * ($fw / 4.0 + 0.1)}] [expr {$xb - $xa - 0.2}] [expr {$fw / 2.0 - 0.6}]

    # gates: the kit contacts short fingers on alternate sides, joined here round the left
    set xg [expr {[col_x $name 0] - 0.9}]
    set yg [gate_y $name [expr {$type eq "n" ? "top" : "bottom"}]]
    hwire m1 $yg $xg [finger_x $name [expr {$nf - 1}]] 0.23
    if {$l < 0.26 && $nf > 1} {
        set yf [gate_y $name bottom]
        hwire m1 $yf $xg [finger_x $name [expr {$nf - 2}]] 0.23
        vwire m1 $xg $yf $yg 0.23
    }
    via 1 $xg $yg
    via 2 $xg $yg
    if {$type eq "n"} {
        set y2 [expr {$y + $fw / 2.0 + 1.6}]
    } else {
        set y1 [expr {$y - $fw / 2.0 - 2.0}]
        set y2 $top
    }
    set x2 [expr {$xb + 1.3}]
    return [dict create box [list $x1 $y1 $x2 $y2] drain $drain source $source left $xa gate [list $xg $yg]]
}

proc draw_stage4 {x0 top y_o1 mn} {
    set x1 [expr {$x0 + 4.2}]
    set mf [output_device MF p $x1 0 $top]
    lassign [dict get $mf box] - y1 x2
    if {$y_o1 > $y1 - 3.0} { error "stage 4: the o1 run at $y_o1 runs into Mf" }

    # Mf's rings: the n-tap ring on the vdd strap, the p-tap ring down to vss on m2, which
    # crosses MN's out band
    ring mf_ring ntap $x1 $y1 $x2 $top
    tap_ring ptap [expr {$x1 - 1.8}] [expr {$y1 - 1.8}] [expr {$x2 + 1.8}] [expr {$top + 1.8}]
    set b [expr {$x0 + 1.2}]
    hwire m2 $y1 $b [expr {$x1 - 1.8}]
    via 1 [expr {$x1 - 1.8}] $y1
    vwire m2 $b $y1 0
    via 2 $b 0
    via 3 $b 0
    rect m3 [expr {$b - 0.25}] -0.25 [expr {$b + 0.25}] 0.25
    tie $x1 $x2 $top
    lassign [dict get $mf gate] xg yg
    vwire m3 $xg $yg $y_o1
    via 3 $xg $y_o1

    # out trunk and the supply pins beside it
    set xt [expr {$x2 + 3.0}]
    set xp [expr {$xt + 5.0}]
    foreach device [list $mn $mf] {
        lassign [dict get $device drain] ya yb
        rect m3 [dict get $device left] $ya [expr {$xt + 1.0}] $yb
        lassign [dict get $device source] ya yb
        rect m4 [dict get $device left] $ya [expr {$xp + 1.0}] $yb
    }
    # past MN's rings its out band and its strap widen into the free space above them
    set past [expr {[lindex [dict get $mn box] 2] + 0.5}]
    rect m3 $past [lindex [dict get $mn drain] 0] [expr {$xt + 1.0}] [expr {[lindex [dict get $mn drain] 0] + 2.8}]
    rect m4 $past [lindex [dict get $mn source] 1] [expr {$xp + 1.0}] [expr {[lindex [dict get $mn source] 1] + 4.75}]
    set t1 [lindex [lsort -real [dict get $mn drain]] 0]
    set t2 [lindex [lsort -real [dict get $mf drain]] end]
    rect m3 $xt $t1 [expr {$xt + 4.0}] $t2
    pin vss m4 $xp -1.5 [expr {$xp + 4.0}] [lindex [lsort -real [dict get $mn source]] end]
    pin vdd m4 $xp [lindex [lsort -real [dict get $mf source]] 0] [expr {$xp + 4.0}] [expr {$top + 2.5}]
    set ym [expr {($t1 + $t2) / 2.0}]
    pin out m3 $xt [expr {$ym - 1.0}] [expr {$xt + 4.0}] [expr {$ym + 1.0}]
    return [dict create trunk [list $xt $ym] right [expr {$xp + 4.0}] pin [expr {$xp + 2.0}]]
}

# Miller capacitor: the units' bottom plates make one m3 sheet (out) under the top plates,
# which an m5 strap joins (o1); o1 arrives on m4 at the left column
proc draw_cm {x0 yc y_o1 trunk} {
    global cm_w cm_l cm_nx cm_ny
    set dx [expr {$cm_w + 3.06}]
    set dy [expr {$cm_l + 1.6}]
    set width [expr {$cm_nx * ($cm_w + 1.86) + ($cm_nx - 1) * 1.2}]
    set height [expr {$cm_ny * ($cm_l + 0.4) + ($cm_ny - 1) * 1.2}]
    set xc [expr {$x0 + $width / 2.0}]
    place [device cap_mim_m3_1 w $cm_w l $cm_l nx $cm_nx ny $cm_ny] $xc $yc
    rect m3 $x0 [expr {$yc - $height / 2}] [expr {$x0 + $width}] [expr {$yc + $height / 2}]
    set xs {}
    set ys {}
    for {set i 0} {$i < $cm_nx} {incr i} { lappend xs [expr {$xc + ($i - ($cm_nx - 1) / 2.0) * $dx - 0.73}] }
    for {set j 0} {$j < $cm_ny} {incr j} { lappend ys [expr {$yc + ($j - ($cm_ny - 1) / 2.0) * $dy}] }
    if {[tcl::mathfunc::min {*}[lmap y $ys {expr {abs($y - $y_o1)}}]] > $cm_l / 2.0 - 1.0} { error "Cm: the o1 run misses the top plates" }
    foreach x $xs {
        foreach y $ys { via 4 $x $y 3.0 3.0 }
    }
    rect m5 [expr {[lindex $xs 0] - 1.8}] [expr {[lindex $ys 0] - 1.8}] [expr {[lindex $xs end] + 1.8}] [expr {[lindex $ys end] + 1.8}]
    lassign $trunk xt ym
    hwire m3 $ym $xt $x0 2.0
    return [list [expr {[lindex $xs 0] - $cm_w / 2.0 + 1.0}] [expr {$x0 + $width}] [expr {$yc + $height / 2}]]
}

# Floorplan, left to right: trim, stage 1, stages 2 and 3, stage 4 with the pins, Cm.
# The vss strap runs along the bottom and the vdd strap along the top; o1 crosses on m4.
set edge_bottom -3.0
set risers {}
set stubs {}

# Magic ends with status 0 after a script error, so the script catches its own
if {[catch {
    drc off
    cellname create ota4
    load ota4
    set trim [draw_trim]
    set top [dict get $trim top]
    set stage1 [draw_stage1 [expr {[dict get $trim right] + 3.0}] $top]
    set y_o1 [expr {[lindex [dict get $stage1 gap] 0] + 2.5}]
    set stages [draw_stages [expr {[dict get $stage1 right] + 2.0}] $top $y_o1]
    set stage4 [draw_stage4 [expr {[dict get $stages right] + 2.0}] $top $y_o1 [dict get $stages mn]]
    set cm [draw_cm [expr {[dict get $stage4 right] + 2.0}] [expr {$top / 2.0}] $y_o1 [dict get $stage4 trunk]]

    # o1 run
    set x [dict get $trim o1]
    vwire m3 $x [dict get $trim o1_y] $y_o1 0.4
    via 3 $x $y_o1
    via 3 [dict get $stage1 o1] $y_o1
    hwire m4 $y_o1 $x [lindex $cm 0] 0.6
    name o1 m4 [expr {$x + 1.0}] $y_o1

    # supply straps
    set x [dict get $stage4 pin]
    rect m4 -1.5 -1.5 $x 1.0
    rect m4 -1.5 [expr {$top - 1.0}] $x [expr {$top + 2.5}]
    puts [format "ota4: %.1f um x %.1f um, o1 run at %.2f um" [expr {[lindex $cm 1] + 1.5}] [expr {$top + 8.0}] $y_o1]
    file mkdir build/layout
    gds write build/layout/ota4.gds
} problem]} {
    puts stderr "ota4.tcl: $problem"
    exit 1
}
quit -noprompt
