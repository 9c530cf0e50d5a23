# ota4 core, drawn with Magic's sky130 device generators; sizes come from build/netlist

# Cm units in columns and rows
set cm_nx 3
set cm_ny 2

# Schematic sizes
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
        dict set params model [string map {sky130_fd_pr__ {}} [lindex $nodes end]]
        dict set params nodes [lrange $nodes 0 end-1]
        dict set devices $name $params
    }
    return $devices
}

foreach cell {stage1 trim stage2 stage3 stage4} {
    set netlist($cell) [read_cell $cell]
}

proc size {cell name key} {
    return [dict get $::netlist($cell) $name $key]
}

proc count {cell pattern} {
    set total 0
    dict for {name params} $::netlist($cell) {
        if {[string match $pattern $name]} { incr total [dict get $params m] }
    }
    return $total
}

set f [open spice/ota4.spice]
regexp -line {^XCM\s.*\sW=(\S+)\s+L=(\S+)} [read $f] -> cm_w cm_l
close $f

# Shapes
proc um {v} { format %.3fum [expr {round($v * 200.0) / 200.0}] }

proc rect {layer x1 y1 x2 y2} {
    box values [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

proc hwire {layer y x1 x2 {w 0.3}} {
    rect $layer [expr {min($x1, $x2) - $w / 2}] [expr {$y - $w / 2}] [expr {max($x1, $x2) + $w / 2}] [expr {$y + $w / 2}]
}

proc vwire {layer x y1 y2 {w 0.3}} {
    rect $layer [expr {$x - $w / 2}] [expr {min($y1, $y2) - $w / 2}] [expr {$x + $w / 2}] [expr {max($y1, $y2) + $w / 2}]
}

# Vias from the kit's own procedures, which draw as many cuts as the box holds
proc via {level x y {w 0} {h 0}} {
    set least [dict get {1 0.26 2 0.28 3 0.32 4 1.18} $level]
    set w [expr {max($w, $least) / 2}]
    set h [expr {max($h, $least) / 2}]
    box values [um [expr {$x - $w}]] [um [expr {$y - $h}]] [um [expr {$x + $w}]] [um [expr {$y + $h}]]
    sky130::via${level}_draw
}

proc stack {x y} {
    foreach level {1 2 3} { via $level $x $y }
    rect m3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
}

proc pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make
}

# Net name without a port, for the coupling report
proc name {net layer x y} {
    box values [um $x] [um $y] [um $x] [um $y]
    label $net c $layer
}

proc place {cell x y {turn {}}} {
    box values 0 0 0 0
    getcell $cell {*}$turn child 0 0 parent [um $x] [um $y]
}

proc device {type args} {
    global cache
    set key "$type $args"
    if {![info exists cache($key)]} {
        set cache($key) [magic::gencell_makecell sky130::sky130_fd_pr__$type {*}$args guard 0]
    }
    return $cache($key)
}

# MOS fingers: (x, y) is the centre of the diffusion, which the generator does not keep
# when only one row of gate contacts is drawn
proc mos {name type w l nf x y args} {
    global dev
    set options [dict merge {topc 1 botc 1} $args]
    set reach [expr {[string match p* $type] ? 0.32 : 0.275}]
    set ends {}
    foreach side {topc botc} {
        lappend ends [expr {$w / 2.0 + ([dict get $options $side] ? $reach + 0.165 : 0.13)}]
    }
    place [device $type w $w l $l nf $nf {*}$args] $x [expr {$y + ([lindex $ends 0] - [lindex $ends 1]) / 2.0}]
    set dev($name) [dict create type $type w $w l $l nf $nf x $x y $y]
}

# Short gates in a multi-finger device are stretched apart by the kit
proc pitch {l nf} { expr {($nf > 1 ? max($l, 0.19) : $l) + 0.29} }
proc mos_width {l nf} { expr {$nf * [pitch $l $nf] + 0.29} }

proc col_x {name k} {
    dict with ::dev($name) {}
    return [expr {$x + ($k - $nf / 2.0) * [pitch $l $nf]}]
}

proc finger_x {name i} {
    dict with ::dev($name) {}
    return [expr {$x + ($i - ($nf - 1) / 2.0) * [pitch $l $nf]}]
}

proc gate_y {name side} {
    dict with ::dev($name) {}
    set reach [expr {$w / 2.0 + ([string match p* $type] ? 0.32 : 0.275)}]
    return [expr {$side eq "top" ? $y + $reach : $y - $reach}]
}

# Column k to height yt, with an m1 stub when yt lies off the diffusion
proc tap_col {name k yt {level 1}} {
    dict with ::dev($name) {}
    set xc [col_x $name $k]
    if {abs($yt - $y) > $w / 2.0 - 0.13} { vwire m1 $xc $y $yt 0.23 }
    if {$level} { via 1 $xc $yt }
}

proc tap_cols {name first yt} {
    for {set k $first} {$k <= [dict get $::dev($name) nf]} {incr k 2} { tap_col $name $k $yt }
}

proc tap_gates {name side} {
    for {set i 0} {$i < [dict get $::dev($name) nf]} {incr i} { via 1 [finger_x $name $i] [gate_y $name $side] }
}

# Guard ring from the kit's guard_ring procedure on the box's centre lines
proc ring {name kind x1 y1 x2 y2 {fill 1}} {
    if {$kind eq "ptap"} {
        set types {plus_diff_type psd plus_contact_type psc sub_type pwell}
    } else {
        set types {plus_diff_type nsd plus_contact_type nsc sub_type nwell}
        if {$fill} { rect nwell [expr {$x1 - 0.5}] [expr {$y1 - 0.5}] [expr {$x2 + 0.5}] [expr {$y2 + 0.5}] }
    }
    set w [expr {$x2 - $x1}]
    set h [expr {$y2 - $y1}]
    set side [expr {100.0 * ($h - 1.2) / ($h - 0.17)}]
    cellname create $name
    pushstack $name
    tech unlock *
    box values 0 0 0 0
    sky130::guard_ring $w $h [dict merge $sky130::ruleset $types [list viagl $side viagr $side viagt 100 viagb 100]]
    property FIXED_BBOX {}
    tech revert
    popstack
    place $name [expr {($x1 + $x2) / 2}] [expr {($y1 + $y2) / 2}]
}

# N-tap ring in an n-well ring, drawn here because the kit's ring wells its whole inside
proc well_ring {x1 y1 x2 y2} {
    foreach {a b c d} [list $x1 $y1 $x2 $y1 $x1 $y2 $x2 $y2] {
        rect nwell [expr {$a - 0.5}] [expr {$b - 0.5}] [expr {$c + 0.5}] [expr {$d + 0.5}]
        tap_strip ntap [expr {$a - 0.125}] [expr {$c + 0.125}] $b 1
    }
    foreach x [list $x1 $x2] {
        rect nwell [expr {$x - 0.5}] [expr {$y1 - 0.5}] [expr {$x + 0.5}] [expr {$y2 + 0.5}]
        rect nsd [expr {$x - 0.125}] $y1 [expr {$x + 0.125}] $y2
        rect li [expr {$x - 0.085}] $y1 [expr {$x + 0.085}] $y2
        box values [um [expr {$x - 0.085}]] [um [expr {$y1 + 0.6}]] [um [expr {$x + 0.085}]] [um [expr {$y2 - 0.6}]]
        paint nsc
        box values [um [expr {$x - 0.085}]] [um [expr {$y1 + 0.7}]] [um [expr {$x + 0.085}]] [um [expr {$y2 - 0.7}]]
        sky130::mcon_draw vert
    }
}

# Ring sides on a supply strap: a via stack every few microns, clear of signal risers
proc tie {x1 x2 y} {
    for {set x [expr {$x1 + 1.0}]} {$x < $x2 - 0.8} {set x [expr {$x + 3.0}]} {
        set clear 1
        foreach r $::risers { if {abs($r - $x) < 1.2} { set clear 0 } }
        foreach r $::stubs { if {abs($r - $x) < 0.6} { set clear 0 } }
        if {$clear} { stack $x $y }
    }
}

# Centroid check: every group of a matched set must share one centre
proc centroid {label groups} {
    set centres {}
    dict for {group points} $groups {
        set sx 0
        set sy 0
        foreach {x y} $points {
            set sx [expr {$sx + $x}]
            set sy [expr {$sy + $y}]
        }
        set n [expr {[llength $points] / 2}]
        lappend centres $group [expr {$sx / $n}] [expr {$sy / $n}]
    }
    lassign $centres name0 x0 y0
    foreach {group x y} $centres {
        set off [expr {hypot($x - $x0, $y - $y0)}]
        if {$off > 0.01} {
            error [format "centroid check: %s off centre, %s %.2f um from %s" $label $group $off $name0]
        }
    }
}

proc finger_points {names} {
    set points {}
    foreach name $names {
        for {set i 0} {$i < [dict get $::dev($name) nf]} {incr i} {
            lappend points [finger_x $name $i] [dict get $::dev($name) y]
        }
    }
    return $points
}

# A row of two-finger instances from x0; "d" marks a one-finger dummy
proc mos_row {prefix type w l x0 y labels} {
    set names {}
    set x $x0
    foreach label $labels i [lsearch -all $labels *] {
        set n [expr {$label eq "d" ? 1 : 2}]
        mos ${prefix}_${i}_$label $type $w $l $n [expr {$x + [mos_width $l $n] / 2.0}] $y
        lappend names ${prefix}_${i}_$label
        set x [expr {$x + [mos_width $l $n] + 0.6}]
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

# Tap strip, its li and diffusion joined to a ring's sides; m1 only where asked for
proc tap_strip {kind x1 x2 y {metal 0}} {
    box values [um [expr {$x1 + 0.6}]] [um [expr {$y - 0.085}]] [um [expr {$x2 - 0.6}]] [um [expr {$y + 0.085}]]
    if {$kind eq "ptap"} { sky130::subconn_draw } else { paint nsc }
    rect li $x1 [expr {$y - 0.085}] $x2 [expr {$y + 0.085}]
    rect [expr {$kind eq "ptap" ? "psd" : "nsd"}] $x1 [expr {$y - 0.125}] $x2 [expr {$y + 0.125}]
    if {$metal} {
        box values [um [expr {$x1 + 0.7}]] [um [expr {$y - 0.085}]] [um [expr {$x2 - 0.7}]] [um [expr {$y + 0.085}]]
        sky130::mcon_draw horz
    }
}

# Stage 1: tail and pair rows in a p-tap ring with tap strips between the rows, the load rows
# in an n-tap ring under the vdd strap, m3 spines on the right
proc draw_stage1 {x0 top} {
    foreach {a b} {M1 M2 M3 M4 M5 M6} {
        foreach key {w l model} {
            if {[size stage1 $a $key] ne [size stage1 $b $key]} { error "stage 1: $a and $b differ in $key" }
        }
    }
    set pair_fw [expr {[size stage1 M1 w] / 8.0}]
    set load_fw [expr {[size stage1 M3 w] / 8.0}]
    set tail_fw [expr {[size stage1 M5 w] / 4.0}]
    set xl [expr {$x0 + 1.0}]

    # rows
    set y_pair1 [expr {1.3 + $pair_fw / 2.0}]
    set y_tail [expr {$y_pair1 + ($pair_fw + $tail_fw) / 2.0 + 3.4}]
    set y_pair2 [expr {$y_tail + ($tail_fw + $pair_fw) / 2.0 + 3.4}]
    set y_load2 [expr {$top - 1.3 - $load_fw / 2.0}]
    set y_load1 [expr {$y_load2 - $load_fw - 1.8}]
    set tail [mos_row tail [size stage1 M5 model] $tail_fw [size stage1 M5 l] $xl $y_tail {d R T T R d}]
    set pair1 [mos_row pa [size stage1 M1 model] $pair_fw [size stage1 M1 l] $xl $y_pair1 {d A B B A d}]
    set pair2 [mos_row pb [size stage1 M1 model] $pair_fw [size stage1 M1 l] $xl $y_pair2 {d B A A B d}]
    set load1 [mos_row la [size stage1 M3 model] $load_fw [size stage1 M3 l] $xl $y_load1 {d A B B A d}]
    set load2 [mos_row lb [size stage1 M3 model] $load_fw [size stage1 M3 l] $xl $y_load2 {d B A A B d}]
    centroid "stage 1 pair" [dict create M1 [finger_points [of A [concat $pair1 $pair2]]] M2 [finger_points [of B [concat $pair1 $pair2]]]]
    centroid "stage 1 load" [dict create M3 [finger_points [of A [concat $load1 $load2]]] M4 [finger_points [of B [concat $load1 $load2]]]]
    centroid "stage 1 tail mirror" [dict create M5 [finger_points [of T $tail]] M6 [finger_points [of R $tail]]]

    # rings and tap strips
    set x2 $x0
    foreach row [list $tail $pair1 $load1] {
        dict with ::dev([lindex $row end]) {}
        set x2 [expr {max($x2, $x + [mos_width $l $nf] / 2.0 + 1.0)}]
    }
    set pring_top [expr {$y_pair2 + $pair_fw / 2.0 + 1.3}]
    set nring_bottom [expr {$y_load1 - $load_fw / 2.0 - 1.3}]
    ring s1_pring ptap $x0 0 $x2 $pring_top
    ring s1_nring ntap $x0 $nring_bottom $x2 $top
    tap_strip ptap $x0 $x2 [expr {$y_pair1 + $pair_fw / 2.0 + 1.7}]
    tap_strip ptap $x0 $x2 [expr {$y_tail + $tail_fw / 2.0 + 1.7}]

    # spines: inp and inn each between two vss shields, so o1, d1 and ib1 reach both alike
    set x [expr {$x2 + 1.2}]
    set shields {}
    foreach net {o1 d1 ib1 tail vss inp vss inn vss} {
        if {$net eq "vss"} { lappend shields $x } else { set spine($net) $x }
        set x [expr {$x + 0.8}]
    }

    # pair rows: A is M1 (o1, inp), B is M2 (d1, inn); o1 faces the tail row in both
    foreach row [list $pair1 $pair2] flip {1 -1} {
        set y [dict get $::dev([lindex $row 0]) y]
        set track(o1) [expr {$y + 1.2 * $flip}]
        set track(d1) [expr {$y - 1.2 * $flip}]
        set track(tail) $y
        set track(inp) [gate_y [lindex $row 1] top]
        set track(inn) [gate_y [lindex $row 1] bottom]
        foreach name [of A $row] { tap_cols $name 0 $track(o1); tap_cols $name 1 $y; tap_gates $name top }
        foreach name [of B $row] { tap_cols $name 0 $track(d1); tap_cols $name 1 $y; tap_gates $name bottom }
        dummy_tie [lindex $row 0] $x0
        dummy_tie [lindex $row end] $x2
        foreach net {o1 d1 tail inp inn} {
            hwire m2 $track($net) $xl $spine($net)
            via 2 $spine($net) $track($net)
            lappend reach($net) $track($net)
        }
    }

    # tail row between the pair rows: R is M6 (ib1 diode), T is M5; ib1 on both gate sides
    set y $y_tail
    foreach name $tail {
        if {[string match *_d $name]} { continue }
        tap_cols $name 0 [expr {[string match *_R $name] ? $y + 1.2 : $y - 1.2}]
        tap_cols $name 1 $y
        tap_gates $name top
        tap_gates $name bottom
    }
    dummy_tie [lindex $tail 0] $x0
    dummy_tie [lindex $tail end] $x2
    foreach net {ib1 ib1 ib1 tail} yt [list [gate_y [lindex $tail 1] top] [gate_y [lindex $tail 1] bottom] [expr {$y + 1.2}] [expr {$y - 1.2}]] {
        hwire m2 $yt $xl $spine($net)
        via 2 $spine($net) $yt
        lappend reach($net) $yt
    }
    hwire m2 $y $x0 $x2
    via 1 $x0 $y
    via 1 $x2 $y

    # load rows: A is M3 (d1 diode), B is M4 (o1)
    foreach row [list $load1 $load2] {
        set y [dict get $::dev([lindex $row 0]) y]
        foreach name [of A $row] { tap_cols $name 0 [expr {$y + 0.6}]; tap_cols $name 1 $y; tap_gates $name top }
        foreach name [of B $row] { tap_cols $name 0 [expr {$y - 0.6}]; tap_cols $name 1 $y; tap_gates $name top }
        dummy_tie [lindex $row 0] $x0
        dummy_tie [lindex $row end] $x2
        foreach net {d1 d1 o1} yt [list [gate_y [lindex $row 1] top] [expr {$y + 0.6}] [expr {$y - 0.6}]] {
            hwire m2 $yt $xl $spine($net)
            via 2 $spine($net) $yt
            lappend reach($net) $yt
        }
        hwire m2 $y $x0 $x2
        via 1 $x0 $y
        via 1 $x2 $y
    }

    # spines, shields and pins
    foreach net {o1 d1 tail} {
        set ys [lsort -real $reach($net)]
        vwire m3 $spine($net) [lindex $ys 0] [lindex $ys end] 0.4
    }
    name d1 m3 $spine(d1) [lindex [lsort -real $reach(d1)] end]
    foreach net {ib1 inp inn} {
        vwire m3 $spine($net) $::edge_bottom [lindex [lsort -real $reach($net)] end] 0.4
        pin $net m3 [expr {$spine($net) - 0.2}] $::edge_bottom [expr {$spine($net) + 0.2}] [expr {$::edge_bottom + 0.6}]
    }
    foreach x $shields {
        vwire m3 $x 0 $pring_top 0.4
        via 3 $x 0
    }
    tie $x0 $x2 0
    tie $x0 $x2 $top
    return [dict create right [expr {$x + 0.6}] o1 $spine(o1) gap [list $pring_top $nring_bottom]]
}

# Trim unit plans, bottom row first, two units an instance. N array: D is the diode on ibt,
# N the mirror into pd, 0-4 the units of dn0-dn4; P array: P is the diode on pd, 0-4 the
# units of dp0-dp4. x is a dummy: every row has one at each end.
set trim_bits {
    {x 4 3 4 2 4 3 3 4 2 4 3 4 x}
    {x x 4 x 1 4 0 x 4 1 x 4 x x}
    {x 4 3 4 2 4 3 3 4 2 4 3 4 x}
}
set trim_n_rows [list \
    {x x D N D N D N D N D N x x} \
    {x D N D N D N N D N D N D x} \
    {x N D N D N D D N D N D N x} \
    {x D N D N D N N D N D N D x} \
    {*}$trim_bits \
    {x D N D N D N N D N D N D x} \
    {x N D N D N D D N D N D N x} \
    {x D N D N D N N D N D N D x} \
    {x x N D N D N D N D N D x x}]
set trim_p_rows [list \
    {x P P P P P P P P P P P P x} \
    {x P P P P P P P P P P P P x} \
    {*}$trim_bits \
    {x P P P P P P P P P P P P x} \
    {x P P P P P P x P P P P P x}]
set trim_row_pitch 2.8

proc plan_count {rows token} {
    set n 0
    foreach row $rows { incr n [llength [lsearch -all $row $token]] }
    return $n
}

# One array of long-L units in a tap ring, with tap strips before the rows in strips. Drains
# go down to up to three m2 tracks under each row, sources to a track on the row centre,
# gates to an m2 bar over the top contacts; all of them end on the m3 lanes on the right.
proc unit_array {prefix type rows names strips y0 lanes} {
    global trim_row_pitch
    upvar $lanes lane
    set unit_w [size trim MUN0 w]
    set unit_l [size trim MUN0 l]
    set pair [mos_width $unit_l 2]
    set cols [expr {[llength [lindex $rows 0]] / 2}]
    set x2 [expr {$cols * $pair + ($cols - 1) * 0.6 + 1.0}]
    set top_reach [expr {$unit_w / 2.0 + ([string match p* $type] ? 0.32 : 0.275)}]
    set last [expr {$y0 + ([llength $rows] - 1) * $trim_row_pitch + [llength $strips] * 0.6}]
    ring ${prefix}_ring [expr {$type eq "nfet_01v8" ? "ptap" : "ntap"}] -1.0 [expr {$y0 - 2.4}] $x2 [expr {$last + $top_reach + 0.9}]

    set r 0
    set shift 0
    foreach plan $rows {
        if {$r in $strips} {
            incr shift
            set ys [expr {$y0 + $r * $trim_row_pitch + $shift * 0.6 - 1.55}]
            tap_strip [expr {$type eq "nfet_01v8" ? "ptap" : "ntap"}] -1.0 $x2 $ys
        }
        set y [expr {$y0 + $r * $trim_row_pitch + $shift * 0.6}]
        set nets {}
        foreach token $plan {
            if {$token ne "x" && [dict get $names $token] ni $nets} { lappend nets [dict get $names $token] }
        }
        foreach net $nets t [lsearch -all $nets *] { set track($net) [expr {$y - 0.6 - 0.5 * $t}] }

        for {set i 0} {$i < $cols} {incr i} {
            set name ${prefix}_${r}_$i
            mos $name $type $unit_w $unit_l 2 [expr {$i * ($pair + 0.6) + $pair / 2.0}] $y botc 0
            tap_col $name 1 $y
            set yg [gate_y $name top]
            foreach k {0 2} token [lrange $plan [expr {2 * $i}] [expr {2 * $i + 1}]] {
                if {$token eq "x"} {
                    # gate and drain on the source: a shorted dummy
                    tap_col $name $k $y
                    set xc [col_x $name $k]
                    set inward [expr {$k == 0 ? 0.6 : -0.6}]
                    rect m1 [expr {$xc - $inward / 5.2}] [expr {$y + $unit_w / 2.0 - 0.2}] [expr {$xc + $inward}] [expr {$yg + 0.115}]
                } else {
                    tap_col $name $k $track([dict get $names $token])
                    via 1 [finger_x $name [expr {$k / 2}]] $yg
                    lappend ::slots($prefix,$token) [finger_x $name [expr {$k / 2}]] $y
                }
            }
        }

        hwire m2 $y -1.0 $x2
        via 1 -1.0 $y
        via 1 $x2 $y
        set gate [dict get $names G]
        hwire m2 $yg [finger_x ${prefix}_${r}_0 0] $lane($gate)
        via 2 $lane($gate) $yg
        lappend lane($gate,y) $yg
        foreach net $nets {
            hwire m2 $track($net) [col_x ${prefix}_${r}_0 0] $lane($net)
            via 2 $lane($net) $track($net)
            lappend lane($net,y) $track($net)
        }
        incr r
    }
    for {set bit 1} {$bit <= 4} {incr bit} {
        centroid "trim bits in $prefix" [dict create 1 $::slots($prefix,1) $bit $::slots($prefix,$bit)]
    }
    return [list -1.0 [expr {$y0 - 2.4}] $x2 [expr {$last + $top_reach + 0.9}] $y]
}

# Bit and sign switches with their inverters, a slice a bit: N row below, P row above, gates
# facing each other across the middle; drains and sources out to tracks above and below
proc switch_slices {x0 y_n lanes} {
    upvar $lanes lane
    set y_p [expr {$y_n + 3.2}]
    foreach side {b t} nets {{local vss nn o1 dn0 dn1 dn2 dn3 dn4} {local vdd np o1 dp0 dp1 dp2 dp3 dp4}} {
        foreach net $nets i [lsearch -all $nets *] {
            set track($side,$net) [expr {$side eq "b" ? $y_n - 0.75 - 0.5 * $i : $y_p + 0.95 + 0.5 * $i}]
        }
    }
    set x_end [expr {$x0 + 6 * 4.0}]
    set ys_b [expr {$track(b,dn4) - 0.65}]
    set ys_t [expr {$track(t,dp4) + 0.65}]
    set ym [expr {$y_n + 1.45}]

    foreach j {0 1 2 3 4 5} bit {0 1 2 3 4 sign} {
        set xa [expr {$x0 + 4.0 * $j + 0.8}]
        set xb [expr {$xa + 2.0}]
        set in [expr {$bit eq "sign" ? "trim_sign" : "trim$bit"}]
        set sw [expr {$bit eq "sign" ? "" : $bit}]
        mos ninv$j nfet_01v8 [size trim MIN\[$j\] w] [size trim MIN\[$j\] l] 1 $xa $y_n botc 0
        mos nsw$j nfet_01v8 [size trim MSN$sw w] [size trim MSN$sw l] 1 $xb $y_n botc 0
        mos pinv$j pfet_01v8 [size trim MIP\[$j\] w] [size trim MIP\[$j\] l] 1 $xa $y_p topc 0
        mos psw$j pfet_01v8 [size trim MSP$sw w] [size trim MSP$sw l] 1 $xb $y_p topc 0

        # inverter, its input down to a pin
        tap_col ninv$j 0 $track(b,local)
        tap_col ninv$j 1 $track(b,vss)
        tap_col pinv$j 0 $track(t,local)
        tap_col pinv$j 1 $track(t,vdd)
        vwire m1 $xa [gate_y ninv$j top] [gate_y pinv$j bottom] 0.23
        via 1 $xa $ym
        via 2 $xa $ym
        vwire m3 $xa $ym $::edge_bottom 0.4
        pin $in m3 [expr {$xa - 0.2}] $::edge_bottom [expr {$xa + 0.2}] [expr {$::edge_bottom + 0.6}]

        # inverted input to the switch gates on an m3 riser
        hwire m2 $track(b,local) [col_x ninv$j 0] $xb
        hwire m2 $track(t,local) [col_x pinv$j 0] $xb
        via 2 $xb $track(b,local)
        via 2 $xb $track(t,local)
        vwire m3 $xb $track(b,local) $track(t,local) 0.4
        if {$bit eq "sign"} {
            vwire m1 $xb [gate_y nsw$j top] [gate_y psw$j bottom] 0.23
            via 1 $xb $ym
            via 2 $xb $ym
            foreach name {nsw psw} side {b t} drain {nn np} {
                tap_col $name$j 0 $track($side,$drain)
                tap_col $name$j 1 $track($side,o1)
            }
        } else {
            hwire m1 [gate_y ninv$j top] $xa $xb 0.23
            via 1 $xb [gate_y psw$j bottom]
            via 2 $xb [gate_y psw$j bottom]
            foreach name {nsw psw} side {b t} unit {dn dp} common {nn np} {
                tap_col $name$j 0 $track($side,$unit$bit)
                tap_col $name$j 1 $track($side,$common)
            }
        }
    }

    # tracks out to the lanes and to the o1 riser on the right
    foreach net {vss nn} { hwire m2 $track(b,$net) [expr {$x0 - 0.3}] $x_end }
    hwire m2 $track(t,vdd) [expr {$x0 - 1.0}] $x_end
    hwire m2 $track(t,np) [expr {$x0 + 0.2}] $x_end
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

    # taps: a p-tap strip under the N row, an n-tap strip in the well over the P row
    tap_strip ptap [expr {$x0 - 1.2}] [expr {$x_end + 0.5}] $ys_b 1
    tap_strip ntap [expr {$x0 - 1.2}] [expr {$x_end + 0.5}] $ys_t 1
    rect nwell [expr {$x0 - 1.6}] [expr {$y_p - 1.2}] [expr {$x_end + 0.9}] [expr {$ys_t + 0.5}]
    vwire m1 [expr {$x0 - 0.3}] $ys_b $track(b,vss) 0.23
    via 1 [expr {$x0 - 0.3}] $track(b,vss)
    vwire m1 [expr {$x0 - 0.3}] $ys_t $track(t,vdd) 0.23
    via 1 [expr {$x0 - 0.3}] $track(t,vdd)
    return [dict create vss $track(b,vss) vdd $track(t,vdd) o1 $x_o1 o1_y $track(t,o1) right [expr {$x_o1 + 0.6}]]
}

# Trim: N array at the bottom, P array under the vdd strap, the switches between them on the
# right of the lanes
proc draw_trim {} {
    global trim_n_rows trim_p_rows trim_row_pitch
    foreach {rows token cell pattern} [list $trim_n_rows D trim MTD $trim_n_rows N trim MTN $trim_p_rows P trim MTP] {
        if {[plan_count $rows $token] != [count $cell $pattern]} { error "trim: $token units drawn differ from $pattern" }
    }
    foreach bit {0 1 2 3 4} {
        foreach rows [list $trim_n_rows $trim_p_rows] unit {MUN MUP} {
            if {[plan_count $rows $bit] != [count trim $unit$bit*]} { error "trim: units of bit $bit differ from $unit$bit" }
        }
    }

    # m3 lanes right of the arrays; dn and dp share a lane, the arrays being apart
    set x [expr {7 * [mos_width [size trim MUN0 l] 2] + 6 * 0.6 + 2.4}]
    foreach net {pd ibt 0 1 2 3 4} {
        if {[string is integer $net]} {
            set lane(dn$net) $x
            set lane(dp$net) $x
        } else {
            set lane($net) $x
        }
        set x [expr {$x + 0.8}]
    }
    set lanes_x2 $x

    set n_box [unit_array tn nfet_01v8 $trim_n_rows {G ibt D ibt N pd 0 dn0 1 dn1 2 dn2 3 dn3 4 dn4} {4 7} 2.4 lane]
    set y_n [expr {[lindex $n_box 4] + 1.25}]
    set p_box [unit_array tp pfet_01v8_lvt $trim_p_rows {G pd P pd 0 dp0 1 dp1 2 dp2 3 dp3 4 dp4} {2 5} [expr {[lindex $n_box 3] + 4.4}] lane]
    set top [lindex $p_box 3]
    set switches [switch_slices [expr {$lanes_x2 + 1.0}] $y_n lane]
    hwire m2 [dict get $switches vss] [lindex $n_box 2] [expr {$lanes_x2 + 0.7}]

    # the switches' vdd track up to the strap
    set x [expr {$lanes_x2 + 0.1}]
    via 2 $x [dict get $switches vdd]
    vwire m3 $x [dict get $switches vdd] $top 0.4
    via 3 $x $top

    foreach net {dn0 dn1 dn2 dn3 dn4 dp0 dp1 dp2 dp3 dp4} {
        set ys [lsort -real $lane($net,y)]
        vwire m3 $lane($net) [lindex $ys 0] [lindex $ys end] 0.4
    }
    vwire m3 $lane(pd) [lindex $n_box 1] [lindex $p_box 3] 0.4
    name pd m3 $lane(pd) [lindex $n_box 3]
    vwire m3 $lane(ibt) $::edge_bottom [lindex $n_box 3] 0.4
    pin ibt m3 [expr {$lane(ibt) - 0.2}] $::edge_bottom [expr {$lane(ibt) + 0.2}] [expr {$::edge_bottom + 0.6}]
    tie -1.0 [lindex $n_box 2] 0
    tie -1.0 [lindex $p_box 2] $top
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
    lassign [size $cell $name nodes] drain gate
    set y [expr {$y0 + ($side eq "top" ? 1 : -1) * $fw / 2.0}]
    set width [mos_width $l $nf]
    mos $name [size $cell $name model] $fw $l $nf [expr {$x + $width / 2.0}] $y [expr {$side eq "top" ? "botc" : "topc"}] 0
    set xd [riser_x [expr {$x + $width + 0.6}] $phase]
    set xg [expr {$xd + 1.4}]
    set yd [expr {$fw > 1.5 ? $y + ($side eq "top" ? 1 : -1) * ($fw / 2.0 - 0.45) : $y}]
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

# A MIM capacitor beside the N row: the bottom plate down to the vss strap, the top plate out
# on m4 to a riser at xt, either over its top edge or, with xt on its left, beside it. The
# riser keeps the 1.34 um from the plate that the kit asks of unrelated m3.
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
    set ::phase_n $x0
    set phase_p [expr {$x0 + 0.7}]
    set x_zg [expr {$x0 + 0.7}]
    set x_z [expr {$x0 + 2.1}]
    lappend ::risers $x_zg $x_z

    # N row between its capacitors: CZ on the left under the zg riser, C3 on the right
    set ::ring_side(top) 0
    set n_left [expr {[row_mim stage2 CZ $x_zg left] - 1.0}]
    set x [expr {$n_left + 1.0}]
    set n_top 0
    foreach name {MZ MB M3B M3C} cell {stage2 stage2 stage3 stage3} {
        set x [row_device $cell $name $x 1.3 top $::phase_n]
        set n_top [expr {max($n_top, [gate_y $name top] + 1.0)}]
    }
    set n_right [expr {$x - 0.2}]
    ring s23_nring ptap $n_left 0 $n_right $n_top
    set x_ibr [riser_x [expr {$n_right + 0.6}] $::phase_n]
    set right [row_mim stage3 C3 [riser_x [expr {$x_ibr + 2.5}] $::phase_n] up]
    lappend ::risers $x_ibr
    set base [expr {$n_top + 1.2}]

    # channel, then the P row above it with its diffusions aligned on the gate side
    set order {o3 zg n3 ibr z o2}
    foreach net $order i [lsearch -all $order *] { set track($net) [expr {$base + 0.8 * $i}] }
    set p_bottom [expr {$track(o2) + 1.2}]
    set ::ring_side(bottom) $top
    set x [expr {$x0 + 4.5}]
    foreach name {MA MO M3A MRP M3P} cell {stage2 stage2 stage3 stage3 stage3} {
        set y0 [expr {$p_bottom + 1.3 + [size $cell $name w] / double([size $cell $name nf])}]
        set x [row_device $cell $name $x $y0 bottom $phase_p]
    }
    set p_right [expr {max($x - 0.2, $n_right)}]
    ring s23_pring ntap $x0 $p_bottom $p_right $top
    set right [expr {max($right, $p_right)}]

    # Rz along the top, as one stripe with a dummy on each side
    set rz_y [expr {$top + 4.0}]
    set rz_x [expr {$x_zg + [size stage2 RZ l] / 2.0 + 1.0}]
    place [device res_high_po_0p35 w [size stage2 RZ w] l [size stage2 RZ l]] $rz_x $rz_y 90
    set half [expr {[size stage2 RZ l] / 2.0 + 1.0}]
    foreach dy {-1.2 1.2} { hwire poly [expr {$rz_y + $dy}] [expr {$rz_x - $half - 1.08}] [expr {$rz_x + $half + 1.08}] 0.35 }
    foreach x [list $x_zg [expr {$rz_x + $half}]] { via 1 $x $rz_y }
    hwire m2 $rz_y $x_z [expr {$rz_x + $half}]
    lappend terms(zg) $x_zg $rz_y
    lappend terms(z) $x_z $rz_y
    via 2 $x_zg $rz_y
    via 2 $x_z $rz_y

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
        hwire m2 $track($net) [lindex $xs 0] [expr {$net eq "o3" ? $right + 1.0 : [lindex $xs end]}]
        name $net m2 [lindex $xs 0] $track($net)
    }
    pin ibr m3 [expr {$x_ibr - 0.15}] $::edge_bottom [expr {$x_ibr + 0.15}] [expr {$::edge_bottom + 0.6}]
    tie $n_left $n_right 0
    tie $x0 $p_right $top
    return [dict create right $right o3 $track(o3)]
}

# Stage 4: MN at the bottom and Mf at the top, each in a double ring. Drains fill the half of
# every finger that faces the out trunk on the right and sources the other half, each with a
# via array into an m3 band; the source bands go up to the device's own m4 strap, which
# meets the core's strap only at the supply pin.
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

proc draw_stage4 {x0 top y_o1 y_o3} {
    set a [expr {$x0 + 0.4}]
    set b [expr {$x0 + 1.2}]
    set x1 [expr {$x0 + 4.2}]
    set mn [output_device MN n $x1 0 $top]
    set mf [output_device MF p $x1 0 $top]
    lassign [dict get $mn box] - - mn_x2 mn_y2
    lassign [dict get $mf box] - mf_y1 mf_x2
    if {$y_o1 < $mn_y2 + 3.0 || $y_o1 > $mf_y1 - 3.0} { error "stage 4: the o1 run at $y_o1 misses the gap between MN and Mf" }

    # rings: p-tap and n-well round MN, n-tap and p-tap round Mf
    set x2 [expr {max($mn_x2, $mf_x2)}]
    ring mn_ring ptap $x1 0 $x2 $mn_y2
    well_ring [expr {$x1 - 1.8}] -1.8 [expr {$x2 + 1.8}] [expr {$mn_y2 + 1.8}]
    ring mf_ring ntap $x1 $mf_y1 $x2 $top
    ring mf_tap ptap [expr {$x1 - 1.8}] [expr {$mf_y1 - 1.8}] [expr {$x2 + 1.8}] [expr {$top + 1.8}]
    foreach strap [list $a $b] ring [list $mn_y2 $mf_y1] end [list $top 0] {
        set yr $ring
        hwire m2 $yr $strap [expr {$x1 - 1.8}]
        via 1 [expr {$x1 - 1.8}] $yr
        via 2 $strap $yr
        vwire m3 $strap $yr $end 0.4
        via 3 $strap $end
    }
    tie $x1 $x2 0
    tie $x1 $x2 $top

    # gates: o3 down to MN, o1 up to Mf
    lassign [dict get $mn gate] xg yg
    hwire m2 $y_o3 [expr {$x0 - 1.0}] $xg
    via 2 $xg $y_o3
    vwire m3 $xg $yg $y_o3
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
    set stage4 [draw_stage4 [expr {[dict get $stages right] + 2.0}] $top $y_o1 [dict get $stages o3]]
    set cm [draw_cm [expr {[dict get $stage4 right] + 2.0}] [expr {$top / 2.0}] $y_o1 [dict get $stage4 trunk]]

    # o1 run
    set x [dict get $trim o1]
    vwire m3 $x [dict get $trim o1_y] $y_o1 0.4
    via 3 $x $y_o1
    via 3 [dict get $stage1 o1] $y_o1
    hwire m4 $y_o1 $x [lindex $cm 0] 0.6
    name o1 m4 $x $y_o1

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
