# ota4 core layout, drawn with Magic's sky130 device generators and explicit wires
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/ota4.tcl

# Sizes (um)
set pair_w 60
set pair_l 2
set load_w 16
set load_l 2
set tail_w 32
set tail_l 2
set unit_w 0.5
set unit_l 8
set cm_w 27
set cm_l 27
set cm_nx 3
set cm_ny 2

# Stages 2 to 4 as in their schematics: {name type w l nf drain gate source};
# resistors {name res w l stripes a b}; capacitors {name mim w l 1 top bottom}
set stages_n {
    {MZ nfet_01v8 4 0.5 1 z zg vss}
    {MB nfet_01v8 4 0.5 1 o2 z vss}
    {M3B nfet_01v8 2.25 1.5 1 n3 n3 vss}
    {M3C nfet_01v8 2.25 1.5 1 o3 n3 vss}
    {RZ res 0.35 10 7 zg z}
    {CZ mim 7 7 1 zg vss}
    {C3 mim 2 2 1 o3 vss}
}
set stages_p {
    {MA pfet_01v8_lvt 20 1 8 z o1 vdd}
    {MO pfet_01v8_lvt 4 0.5 1 o2 o2 vdd}
    {M3A pfet_01v8_lvt 6 0.5 1 n3 o2 vdd}
    {MRP pfet_01v8_lvt 2 4 1 ibr ibr vdd}
    {M3P pfet_01v8_lvt 12 4 1 o3 ibr vdd}
}
set output_n {
    {MN nfet_01v8 12 0.15 4 out o3 vss}
}
set output_p {
    {MF pfet_01v8_lvt 80 0.5 8 out o1 vdd}
}

# Grid and shapes
proc grid {v} {
    return [expr {round($v * 200.0) / 200.0}]
}

proc um {v} {
    return "[format %.3f [grid $v]]um"
}

proc setbox {x1 y1 x2 y2} {
    box values [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
}

proc rect {layer x1 y1 x2 y2} {
    setbox $x1 $y1 $x2 $y2
    paint $layer
}

proc hwire {layer y x1 x2 {w 0.3}} {
    set h [expr {$w / 2.0}]
    rect $layer [expr {min($x1, $x2) - $h}] [expr {$y - $h}] [expr {max($x1, $x2) + $h}] [expr {$y + $h}]
}

proc vwire {layer x y1 y2 {w 0.3}} {
    set h [expr {$w / 2.0}]
    rect $layer [expr {$x - $h}] [expr {min($y1, $y2) - $h}] [expr {$x + $h}] [expr {max($y1, $y2) + $h}]
}

# Vias from the kit's own drawing procedures, centred on (x, y)
proc via {level x y {w 0} {h 0}} {
    set least [dict get {1 0.26 2 0.28 3 0.32} $level]
    set w [expr {max($w, $least)}]
    set h [expr {max($h, $least)}]
    setbox [expr {$x - $w / 2}] [expr {$y - $h / 2}] [expr {$x + $w / 2}] [expr {$y + $h / 2}]
    sky130::via${level}_draw
}

proc pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make
}

# Labels inside a block, only for checking that block alone
set block_pins 0
proc block_pin {args} {
    if {$::block_pins} {
        pin {*}$args
    }
}

# Devices: one generated cell per parameter set, placed by its centre
proc device {type args} {
    global devcache
    set key "$type $args"
    if {![info exists devcache($key)]} {
        set devcache($key) [magic::gencell_makecell sky130::sky130_fd_pr__$type {*}$args guard 0]
    }
    return $devcache($key)
}

proc place {cell x y} {
    box values 0 0 0 0
    getcell $cell child 0 0 parent [um $x] [um $y]
}

# Finger geometry of a placed MOS instance, kept by name
# (x, y) is the centre of the diffusion. The generator centres its bounding box instead,
# which differs from it when only one gate contact is drawn.
proc mos {name type w l nf x y args} {
    global dev
    set options [dict merge {topc 1 botc 1} $args]
    set reach [expr {[string match p* $type] ? 0.32 : 0.275}]
    set ends {}
    foreach side {topc botc} {
        lappend ends [expr {$w / 2.0 + ([dict get $options $side] ? $reach + 0.165 : 0.13)}]
    }
    set shift [expr {([lindex $ends 0] - [lindex $ends 1]) / 2.0}]
    place [device $type w $w l $l nf $nf {*}$args] $x [expr {$y + $shift}]
    set dev($name) [dict create type $type w $w l $l nf $nf x $x y $y]
}

# Finger pitch; the kit stretches it for gates under 0.185 um when there are several fingers
proc pitch {l nf} {
    return [expr {($nf > 1 ? max($l, 0.185) : $l) + 0.29}]
}

proc mos_width {l nf} {
    return [expr {$nf * [pitch $l $nf] + 0.29}]
}

proc col_x {name k} {
    global dev
    dict with dev($name) {}
    return [expr {$x + ($k - $nf / 2.0) * [pitch $l $nf]}]
}

proc finger_x {name i} {
    global dev
    dict with dev($name) {}
    return [expr {$x + ($i - ($nf - 1) / 2.0) * [pitch $l $nf]}]
}

proc gate_y {name side} {
    global dev
    dict with dev($name) {}
    set reach [expr {$w / 2.0 + ([string match p* $type] ? 0.32 : 0.275)}]
    return [expr {$side eq "top" ? $y + $reach : $y - $reach}]
}

# Column k (m1) to an m2 track at yt, with an m1 stub when the track lies off the diffusion
proc tap_col {name k yt} {
    global dev
    dict with dev($name) {}
    set xc [col_x $name $k]
    set inner [expr {$w / 2.0 - 0.13}]
    if {abs($yt - $y) > $inner} {
        vwire m1 $xc $y $yt 0.23
    }
    via 1 $xc $yt
}

proc tap_drains {name yt} {
    global dev
    for {set k 0} {$k <= [dict get $dev($name) nf]} {incr k 2} {
        tap_col $name $k $yt
    }
}

proc tap_sources {name yt} {
    global dev
    for {set k 1} {$k <= [dict get $dev($name) nf]} {incr k 2} {
        tap_col $name $k $yt
    }
}

proc tap_gates {name side} {
    global dev
    for {set i 0} {$i < [dict get $dev($name) nf]} {incr i} {
        via 1 [finger_x $name $i] [gate_y $name $side]
    }
}

# Dummy: drain, source and gate joined in m1 above the diffusion, then run out to xr
proc dummy_tie {name xr} {
    global dev
    dict with dev($name) {}
    set x1 [expr {[col_x $name 0] - 0.115}]
    set x2 [expr {[col_x $name 1] + 0.115}]
    set top [expr {[gate_y $name top] + 0.115}]
    rect m1 $x1 [expr {$y + $w / 2.0 - 0.4}] $x2 $top
    hwire m1 [expr {$top - 0.15}] $x1 $xr 0.3
}

# A row of instances from the left edge x0, centred on y; "d" marks a dummy
proc mos_row {prefix type w l nf x0 y labels {gap 0.6}} {
    set names {}
    set x $x0
    set i 0
    foreach label $labels {
        set n [expr {$label eq "d" ? 1 : $nf}]
        set width [mos_width $l $n]
        set name ${prefix}_${i}_$label
        mos $name $type $w $l $n [expr {$x + $width / 2.0}] $y
        lappend names $name
        set x [expr {$x + $width + $gap}]
        incr i
    }
    return $names
}

proc row_width {l nf labels {gap 0.6}} {
    set total [expr {-$gap}]
    foreach label $labels {
        set n [expr {$label eq "d" ? 1 : $nf}]
        set total [expr {$total + [mos_width $l $n] + $gap}]
    }
    return $total
}

proc label_of {name} {
    return [lindex [split $name _] end]
}

# Guard ring from the kit's guard_ring procedure, centred on (x, y), metal on every side
proc ring {name kind x y w h} {
    if {$kind eq "ptap"} {
        set types {plus_diff_type psd plus_contact_type psc sub_type pwell}
    } else {
        set types {plus_diff_type nsd plus_contact_type nsc sub_type nwell}
    }
    # side vias stop short of the corners, where the kit's strips would meet
    set side [expr {100.0 * ($h - 1.2) / ($h - 0.17)}]
    set params [dict merge $sky130::ruleset $types [list viagl $side viagr $side viagt 100 viagb 100]]
    cellname create $name
    pushstack $name
    tech unlock *
    box values 0 0 0 0
    sky130::guard_ring $w $h $params
    property FIXED_BBOX {}
    tech revert
    popstack
    place $name $x $y
}

# Block cells
proc block {name} {
    cellname create $name
    load $name
    box values 0 0 0 0
}

# Stage 1: lvt pair and tail in a p-tap ring, lvt load in an n-tap ring
proc draw_stage1 {} {
    global pair_w pair_l load_w load_l tail_w tail_l
    block ota4_stage1

    set pair_row1 {d A B B A d}
    set pair_row2 {d B A A B d}
    set tail_row {d R T T R d}
    set pair_fw [expr {$pair_w / 8.0}]
    set tail_fw [expr {$tail_w / 4.0}]
    set load_fw [expr {$load_w / 8.0}]
    set width [row_width $pair_l 2 $pair_row1]

    # rows, bottom to top
    set y_tail 0
    set y_pair1 [expr {$y_tail + $tail_fw / 2.0 + $pair_fw / 2.0 + 1.9}]
    set y_pair2 [expr {$y_pair1 + $pair_fw + 1.6}]
    set rows [list \
        [mos_row tail nfet_01v8 $tail_fw $tail_l 2 0 $y_tail $tail_row] \
        [mos_row pa nfet_01v8_lvt $pair_fw $pair_l 2 0 $y_pair1 $pair_row1] \
        [mos_row pb nfet_01v8_lvt $pair_fw $pair_l 2 0 $y_pair2 $pair_row2]]

    # p-tap ring round pair and tail
    set ring_x1 -1.0
    set ring_x2 [expr {$width + 1.0}]
    set ring_y1 [expr {$y_tail - $tail_fw / 2.0 - 1.3}]
    set ring_y2 [expr {$y_pair2 + $pair_fw / 2.0 + 1.3}]
    ring ota4_ring_pair ptap [expr {($ring_x1 + $ring_x2) / 2}] [expr {($ring_y1 + $ring_y2) / 2}] \
        [expr {$ring_x2 - $ring_x1}] [expr {$ring_y2 - $ring_y1}]

    # m3 spines right of the ring
    set spine_x [expr {$ring_x2 + 1.2}]
    foreach net {vss tail ib1 inp inn d1 o1} {
        set spine($net) $spine_x
        set spine_x [expr {$spine_x + 0.8}]
    }

    # pair rows: A = M1 (o1, inp), B = M2 (d1, inn), sources on tail
    foreach row [lrange $rows 1 2] {
        set y [dict get $::dev([lindex $row 0]) y]
        set track(o1) [expr {$y + 1.2}]
        set track(tail) $y
        set track(d1) [expr {$y - 1.2}]
        set track(inp) [gate_y [lindex $row 0] top]
        set track(inn) [gate_y [lindex $row 0] bottom]
        foreach name $row {
            switch [label_of $name] {
                A { tap_drains $name $track(o1); tap_sources $name $track(tail); tap_gates $name top }
                B { tap_drains $name $track(d1); tap_sources $name $track(tail); tap_gates $name bottom }
            }
        }
        dummy_tie [lindex $row 0] $ring_x1
        dummy_tie [lindex $row end] $ring_x2
        foreach net {o1 tail d1 inp inn} {
            hwire m2 $track($net) 0 $spine($net)
            via 2 $spine($net) $track($net)
        }
    }

    # tail row: R = M6 (ib1 diode), T = M5 (tail)
    set row [lindex $rows 0]
    set track(ib1) [expr {$y_tail + 1.2}]
    set track(vss) $y_tail
    set track(tail) [expr {$y_tail - 1.2}]
    set gates [gate_y [lindex $row 0] top]
    foreach name $row {
        switch [label_of $name] {
            R { tap_drains $name $track(ib1); tap_sources $name $track(vss); tap_gates $name top }
            T { tap_drains $name $track(tail); tap_sources $name $track(vss); tap_gates $name top }
        }
    }
    dummy_tie [lindex $row 0] $ring_x1
    dummy_tie [lindex $row end] $ring_x2
    hwire m2 $gates 0 $spine(ib1)
    via 2 $spine(ib1) $gates
    foreach net {ib1 tail} {
        hwire m2 $track($net) 0 $spine($net)
        via 2 $spine($net) $track($net)
    }
    hwire m2 $track(vss) $ring_x1 $ring_x2
    via 1 $ring_x1 $track(vss)
    via 1 $ring_x2 $track(vss)

    # load rows in their own n-tap ring: A = M3 (d1 diode), B = M4 (o1)
    set y_load1 [expr {$ring_y2 + 3.0 + $load_fw / 2.0}]
    set y_load2 [expr {$y_load1 + $load_fw + 1.8}]
    set loads [list \
        [mos_row la pfet_01v8_lvt $load_fw $load_l 2 0 $y_load1 $pair_row1] \
        [mos_row lb pfet_01v8_lvt $load_fw $load_l 2 0 $y_load2 $pair_row2]]
    set nring_y1 [expr {$y_load1 - $load_fw / 2.0 - 1.3}]
    set nring_y2 [expr {$y_load2 + $load_fw / 2.0 + 1.3}]
    ring ota4_ring_load ntap [expr {($ring_x1 + $ring_x2) / 2}] [expr {($nring_y1 + $nring_y2) / 2}] \
        [expr {$ring_x2 - $ring_x1}] [expr {$nring_y2 - $nring_y1}]
    foreach row $loads {
        set y [dict get $::dev([lindex $row 0]) y]
        set track(d1) [expr {$y + 0.6}]
        set track(vdd) $y
        set track(o1) [expr {$y - 0.6}]
        set gates [gate_y [lindex $row 0] top]
        foreach name $row {
            switch [label_of $name] {
                A { tap_drains $name $track(d1); tap_sources $name $track(vdd); tap_gates $name top }
                B { tap_drains $name $track(o1); tap_sources $name $track(vdd); tap_gates $name top }
            }
        }
        dummy_tie [lindex $row 0] $ring_x1
        dummy_tie [lindex $row end] $ring_x2
        hwire m2 $gates [col_x [lindex $row 1] 0] $spine(d1)
        via 2 $spine(d1) $gates
        foreach net {d1 o1} {
            hwire m2 $track($net) 0 $spine($net)
            via 2 $spine($net) $track($net)
        }
        hwire m2 $track(vdd) $ring_x1 $ring_x2
        via 1 $ring_x1 $track(vdd)
        via 1 $ring_x2 $track(vdd)
    }

    foreach net {tail ib1 inp inn} {
        vwire m3 $spine($net) $ring_y1 $ring_y2 0.4
    }
    foreach net {d1 o1} {
        vwire m3 $spine($net) $ring_y1 $nring_y2 0.4
    }

    foreach net {ib1 inp inn} {
        block_pin $net m3 [expr {$spine($net) - 0.2}] [expr {$ring_y2 - 0.5}] [expr {$spine($net) + 0.2}] [expr {$ring_y2 + 0.2}]
    }
    foreach net {d1 o1} {
        block_pin $net m3 [expr {$spine($net) - 0.2}] [expr {$nring_y2 - 0.5}] [expr {$spine($net) + 0.2}] [expr {$nring_y2 + 0.2}]
    }
    block_pin vss m1 [expr {$ring_x1 - 0.115}] [expr {$ring_y1 + 1}] [expr {$ring_x1 + 0.115}] [expr {$ring_y1 + 1.5}]
    block_pin vdd m1 [expr {$ring_x1 - 0.115}] [expr {$nring_y1 + 1}] [expr {$ring_x1 + 0.115}] [expr {$nring_y1 + 1.5}]
    return [dict create pring [list $ring_x1 $ring_y1 $ring_x2 $ring_y2] nring [list $ring_x1 $nring_y1 $ring_x2 $nring_y2] \
        spines [array get spine] top [expr {$nring_y2 + 0.2}] right [expr {$spine(o1) + 0.2}] \
        gap [expr {($ring_y2 + $nring_y1) / 2.0}]]
}

# Trim unit plans, bottom row first, twelve units a row (two per instance, sharing the source).
# N array: D = diode on ibt, N = mirror into pd, 0-4 = units of dn0-dn4, x = spare.
# P array: P = diode on pd, 0-4 = units of dp0-dp4, x = spare.
set trim_n_rows {
    {x D N D N D N D N D N x}
    {N D N D N D N D N D N D}
    {D N D N D N D N D N D N}
    {N D N D N D N D N D N D}
    {4 3 4 2 4 3 3 4 2 4 3 4}
    {x 4 4 1 4 0 x 4 1 4 4 x}
    {4 3 4 2 x 3 3 x 2 4 3 4}
    {D N D N D N D N D N D N}
    {N D N D N D N D N D N D}
    {D N D N D N D N D N D N}
    {x N D N D N D N D N D x}
}
set trim_p_rows {
    {x P P P P P P P P P P P}
    {P P P P P P P P P P P P}
    {4 3 4 2 4 3 3 4 2 4 3 4}
    {x 4 4 1 4 0 x 4 1 4 4 x}
    {4 3 4 2 x 3 3 x 2 4 3 4}
    {P P P P P P P P P P P P}
    {P P P P P P P P P P P P}
}
set trim_row_pitch 2.8

# One array of long-L units in a tap ring. Drains go down to up to three m2 tracks under
# each row, sources to a track over the row centre, gates to an m1 bar over the top contacts;
# everything leaves on the right to the m3 lanes in lane(net).
proc unit_array {prefix type rows names source gate y0 lanes} {
    global unit_w unit_l trim_row_pitch
    upvar $lanes lane
    set gap 0.6
    set pair [mos_width $unit_l 2]
    set width [expr {6 * $pair + 5 * $gap}]
    set ring_x1 -1.0
    set ring_x2 [expr {$width + 1.0}]
    set top_reach [expr {$unit_w / 2.0 + ([string match p* $type] ? 0.32 : 0.275)}]
    # a tap strip across the middle keeps every diffusion within the latch-up distance
    set rows_n [llength $rows]
    set middle [expr {$rows_n / 2}]
    set strip_gap 0.6
    set ring_y1 [expr {$y0 - 2.4}]
    set ring_y2 [expr {$y0 + ($rows_n - 1) * $trim_row_pitch + $strip_gap + $top_reach + 0.9}]
    ring ${prefix}_ring [expr {$type eq "nfet_01v8" ? "ptap" : "ntap"}] \
        [expr {($ring_x1 + $ring_x2) / 2}] [expr {($ring_y1 + $ring_y2) / 2}] \
        [expr {$ring_x2 - $ring_x1}] [expr {$ring_y2 - $ring_y1}]

    set r 0
    foreach plan $rows {
        set y [expr {$y0 + $r * $trim_row_pitch + ($r >= $middle ? $strip_gap : 0)}]
        if {$r == $middle} {
            set ys [expr {$y - 1.55}]
            set tap [expr {$type eq "nfet_01v8" ? "psd" : "nsd"}]
            setbox [expr {$ring_x1 + 0.6}] [expr {$ys - 0.085}] [expr {$ring_x2 - 0.6}] [expr {$ys + 0.085}]
            if {$tap eq "psd"} {
                sky130::subconn_draw
            } else {
                paint nsc
            }
            rect li $ring_x1 [expr {$ys - 0.085}] $ring_x2 [expr {$ys + 0.085}]
            rect $tap $ring_x1 [expr {$ys - 0.085}] $ring_x2 [expr {$ys + 0.085}]
        }
        set nets {}
        foreach token $plan {
            if {$token ne "x" && [lsearch $nets [dict get $names $token]] < 0} {
                lappend nets [dict get $names $token]
            }
        }
        set t 1
        foreach net $nets {
            set track($net) [expr {$y - 0.1 - 0.5 * $t}]
            incr t
        }

        set x 0
        for {set i 0} {$i < 6} {incr i} {
            set name ${prefix}_${r}_$i
            mos $name $type $unit_w $unit_l 2 [expr {$x + $pair / 2.0}] $y botc 0
            tap_sources $name $y
            foreach k {0 2} token [lrange $plan [expr {2 * $i}] [expr {2 * $i + 1}]] {
                set yg [gate_y $name top]
                if {$token eq "x"} {
                    # spare: gate and drain on the source, so it is a shorted dummy
                    tap_col $name $k $y
                    set xc [col_x $name $k]
                    set inward [expr {$k == 0 ? 0.6 : -0.6}]
                    rect m1 [expr {$xc - $inward / 5.2}] [expr {$y + $unit_w / 2.0 - 0.2}] \
                        [expr {$xc + $inward}] [expr {$yg + 0.115}]
                } else {
                    tap_col $name $k $track([dict get $names $token])
                    via 1 [finger_x $name [expr {$k / 2}]] $yg
                }
            }
            set x [expr {$x + $pair + $gap}]
        }

        # source track to the ring, gate bar and drain tracks to the lanes
        hwire m2 $y $ring_x1 $ring_x2
        via 1 $ring_x1 $y
        via 1 $ring_x2 $y
        set yg [gate_y ${prefix}_${r}_0 top]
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
    return [list $ring_x1 $ring_y1 $ring_x2 $ring_y2 $y]
}

# Tap strip from the kit's contact procedures: diffusion, contacts, li and m1 along y
proc tap_strip {kind x1 x2 y} {
    setbox $x1 [expr {$y - 0.085}] $x2 [expr {$y + 0.085}]
    if {$kind eq "ptap"} {
        sky130::subconn_draw
    } else {
        paint nsc
        rect li $x1 [expr {$y - 0.085}] $x2 [expr {$y + 0.085}]
        rect nsd $x1 [expr {$y - 0.125}] $x2 [expr {$y + 0.125}]
    }
    setbox [expr {$x1 + 0.1}] [expr {$y - 0.085}] [expr {$x2 - 0.1}] [expr {$y + 0.085}]
    sky130::mcon_draw horz
}

# Sign and bit switches with their inverters, one slice a bit: N row below, P row above,
# gates facing each other across the middle, drains and sources out to the channels.
proc switch_slices {x0 y_n lanes} {
    upvar $lanes lane
    set y_p [expr {$y_n + 3.2}]
    set bottom {local vss nn o1 dn0 dn1 dn2 dn3 dn4}
    set top {local vdd np o1 dp0 dp1 dp2 dp3 dp4}
    set i 0
    foreach net $bottom {
        set track(b,$net) [expr {$y_n - 0.75 - 0.5 * $i}]
        incr i
    }
    set i 0
    foreach net $top {
        set track(t,$net) [expr {$y_p + 0.95 + 0.5 * $i}]
        incr i
    }
    set x_end [expr {$x0 + 6 * 4.0}]
    set ys_b [expr {$track(b,dn4) - 0.65}]
    set ys_t [expr {$track(t,dp4) + 0.65}]

    foreach j {0 1 2 3 4 5} bit {0 1 2 3 4 sign} {
        set xa [expr {$x0 + 4.0 * $j + 0.8}]
        set xb [expr {$xa + 2.0}]
        set in [expr {$bit eq "sign" ? "trim_sign" : "trim$bit"}]
        mos ninv$j nfet_01v8 0.5 0.15 1 $xa $y_n botc 0
        mos nsw$j nfet_01v8 0.5 0.15 1 $xb $y_n botc 0
        mos pinv$j pfet_01v8 1 0.15 1 $xa $y_p topc 0
        mos psw$j pfet_01v8 1 0.15 1 $xb $y_p topc 0

        # inverter
        tap_col ninv$j 0 $track(b,local)
        tap_col ninv$j 1 $track(b,vss)
        tap_col pinv$j 0 $track(t,local)
        tap_col pinv$j 1 $track(t,vdd)
        vwire m1 $xa [gate_y ninv$j top] [gate_y pinv$j bottom] 0.23
        set ym [expr {$y_n + 1.45}]
        via 1 $xa $ym
        via 2 $xa $ym
        vwire m3 $xa $ym $ys_b 0.4
        dict set inputs $in $xa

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
            tap_col nsw$j 0 $track(b,nn)
            tap_col nsw$j 1 $track(b,o1)
            tap_col psw$j 0 $track(t,np)
            tap_col psw$j 1 $track(t,o1)
        } else {
            hwire m1 [gate_y ninv$j top] $xa $xb 0.23
            via 1 $xb [gate_y psw$j bottom]
            via 2 $xb [gate_y psw$j bottom]
            tap_col nsw$j 0 $track(b,dn$bit)
            tap_col nsw$j 1 $track(b,nn)
            tap_col psw$j 0 $track(t,dp$bit)
            tap_col psw$j 1 $track(t,np)
        }
    }

    # channel tracks: dn and dp out to their lanes, o1 to its riser on the right
    foreach net {vss nn} {
        hwire m2 $track(b,$net) [expr {$x0 - 0.3}] $x_end
    }
    foreach net {vdd np} {
        hwire m2 $track(t,$net) [expr {$x0 - 0.3}] $x_end
    }
    foreach k {0 1 2 3 4} {
        hwire m2 $track(b,dn$k) $lane(dn$k) [col_x nsw$k 0]
        via 2 $lane(dn$k) $track(b,dn$k)
        lappend lane(dn$k,y) $track(b,dn$k)
        hwire m2 $track(t,dp$k) $lane(dp$k) [col_x psw$k 0]
        via 2 $lane(dp$k) $track(t,dp$k)
        lappend lane(dp$k,y) $track(t,dp$k)
    }
    set x_o1 [expr {$x_end + 0.5}]
    foreach side {b t} {
        hwire m2 $track($side,o1) [col_x nsw5 1] $x_o1
        via 2 $x_o1 $track($side,o1)
    }
    vwire m3 $x_o1 $track(b,o1) $track(t,o1) 0.4

    # taps: a p-tap strip under the N row, an n-tap strip in the well over the P row
    tap_strip ptap [expr {$x0 - 0.6}] $x_end $ys_b
    tap_strip ntap [expr {$x0 - 0.6}] $x_end $ys_t
    rect nwell [expr {$x0 - 1.0}] [expr {$y_p - 1.2}] [expr {$x_end + 0.4}] [expr {$ys_t + 0.5}]
    vwire m1 [expr {$x0 - 0.3}] $ys_b $track(b,vss) 0.23
    via 1 [expr {$x0 - 0.3}] $track(b,vss)
    vwire m1 [expr {$x0 - 0.3}] $ys_t $track(t,vdd) 0.23
    via 1 [expr {$x0 - 0.3}] $track(t,vdd)

    return [dict create vss $track(b,vss) vdd $track(t,vdd) o1 $x_o1 o1_y $track(t,o1) bottom $ys_b top $ys_t \
        inputs $inputs right $x_o1]
}

proc draw_trim {} {
    global trim_n_rows trim_p_rows trim_row_pitch
    block ota4_trim

    # m3 lanes right of the arrays: pd and ibt run through, dn and dp share a lane each
    set x [expr {6 * [mos_width 8 2] + 5 * 0.6 + 2.4}]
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

    set n_names {D ibt N pd 0 dn0 1 dn1 2 dn2 3 dn3 4 dn4}
    set p_names {P pd 0 dp0 1 dp1 2 dp2 3 dp3 4 dp4}
    # the switch supply tracks line up with the source tracks of the nearest rows
    set n_box [unit_array tn nfet_01v8 $trim_n_rows $n_names vss ibt 0 lane]
    set y_n [expr {[lindex $n_box 4] + 1.25}]
    set p_box [unit_array tp pfet_01v8_lvt $trim_p_rows $p_names vdd pd [expr {$y_n + 4.65}] lane]
    set switches [switch_slices [expr {$lanes_x2 + 1.0}] $y_n lane]
    foreach {net box} [list vss $n_box vdd $p_box] {
        hwire m2 [dict get $switches $net] [lindex $box 2] [expr {$lanes_x2 + 0.7}]
    }

    foreach net {dn0 dn1 dn2 dn3 dn4 dp0 dp1 dp2 dp3 dp4} {
        set ys [lsort -real $lane($net,y)]
        vwire m3 $lane($net) [lindex $ys 0] [lindex $ys end] 0.4
    }
    foreach net {pd ibt} {
        vwire m3 $lane($net) [lindex $n_box 1] [lindex $p_box 3] 0.4
    }

    set x_o1 [dict get $switches o1]
    set y_o1 [dict get $switches o1_y]
    block_pin ibt m3 [expr {$lane(ibt) - 0.2}] [lindex $p_box 3] [expr {$lane(ibt) + 0.2}] [expr {[lindex $p_box 3] + 0.5}]
    block_pin o1 m3 [expr {$x_o1 - 0.2}] $y_o1 [expr {$x_o1 + 0.2}] [expr {$y_o1 + 0.5}]
    block_pin vss m1 -1.115 [expr {[lindex $n_box 1] + 1}] -0.885 [expr {[lindex $n_box 1] + 1.5}]
    block_pin vdd m1 -1.115 [expr {[lindex $p_box 1] + 1}] -0.885 [expr {[lindex $p_box 1] + 1.5}]
    return [dict merge $switches [dict create nring $n_box pring $p_box ibt $lane(ibt)]]
}

# Stages 2 to 4: every device in its own slot of a tap-ringed row. Its drains and sources
# meet on m2 bars and its gate on an m1 bar, each ending on an m3 riser right of the device;
# the risers run to one m2 track a net in the channel between the N and P rows. Risers sit on
# a 1.4 um grid, the P row's shifted by half a step, so the rows' risers never meet in the channel.
set riser_pitch 1.4
set riser_phase 0

proc riser_x {x} {
    global riser_pitch riser_phase
    return [expr {ceil(($x - $riser_phase) / $riser_pitch - 1e-6) * $riser_pitch + $riser_phase}]
}

proc bar_device {name type w l nf x y side} {
    global riser_pitch
    set wf [expr {double($w) / $nf}]
    set s [expr {$side eq "top" ? 1 : -1}]
    set both [expr {$l < 0.26 && $nf > 1}]
    set inner [expr {$wf >= 1.0}]
    if {$both && !$inner} {
        error "$name: short fingers under 1 um need their own plan"
    }
    if {$both} {
        set options {}
    } elseif {$side eq "top"} {
        set options {botc 0}
    } else {
        set options {topc 0}
    }
    mos $name $type $wf $l $nf $x $y {*}$options
    set right [expr {[col_x $name $nf] + 0.145}]
    set riser(d) [riser_x [expr {$right + 0.6}]]
    set riser(s) [expr {$riser(d) + $riser_pitch}]
    set riser(g) [expr {$riser(s) + $riser_pitch}]

    # drains and sources
    if {$inner} {
        set bar(d) [expr {$y + 0.3 * $s}]
        set bar(s) [expr {$y - 0.3 * $s}]
    } else {
        set bar(d) [expr {$y - $s * ($wf / 2.0 + 0.55)}]
        set bar(s) $y
    }
    for {set k 0} {$k <= $nf} {incr k} {
        tap_col $name $k $bar([expr {$k % 2 ? "s" : "d"}])
    }
    foreach t {d s} {
        hwire m2 $bar($t) [col_x $name 0] $riser($t)
        via 2 $riser($t) $bar($t)
    }

    # gate, with the far-side contacts joined round the left end when the kit draws both
    set yg [gate_y $name $side]
    hwire m1 $yg [finger_x $name 0] $riser(g) 0.23
    if {$both} {
        set yf [gate_y $name [expr {$side eq "top" ? "bottom" : "top"}]]
        set xl [expr {[col_x $name 0] - 0.5}]
        hwire m1 $yf $xl [finger_x $name [expr {$nf - 1}]] 0.23
        vwire m1 $xl $yf $yg 0.23
        hwire m1 $yg $xl [finger_x $name 0] 0.23
    }
    via 1 $riser(g) $yg
    via 2 $riser(g) $yg
    set bar(g) $yg
    set far [expr {$wf / 2.0 + ($inner ? 0.3 : 0.9)}]
    if {$both} {
        set far [expr {$wf / 2.0 + 0.7}]
    }
    return [dict create right [expr {$riser(g) + 0.9}] riser [array get riser] bar [array get bar] \
        near [expr {$wf / 2.0 + 0.7}] far $far]
}

# A resistor of nx straight high-po stripes in series, its two ends at the stripes' far side
proc bar_resistor {name w l nx x y side} {
    global riser_pitch
    set s [expr {$side eq "top" ? 1 : -1}]
    set pitch 0.83
    set x0 [expr {$x + 0.3}]
    set xc [expr {$x0 + ($nx - 1) * $pitch / 2.0}]
    place [device res_high_po_0p35 w $w l $l nx $nx] $xc $y
    set head [expr {$l / 2.0 + 1.1}]
    set y_near [expr {$y + $s * $head}]
    set y_far [expr {$y - $s * $head}]
    for {set i 0} {$i < $nx - 1} {incr i} {
        set xi [expr {$x0 + $i * $pitch}]
        set yh [expr {$i % 2 ? $y_near : $y_far}]
        rect m1 [expr {$xi - 0.12}] [expr {$yh - 0.4}] [expr {$xi + $pitch + 0.12}] [expr {$yh + 0.4}]
    }
    set ends [list $x0 [expr {$x0 + ($nx - 1) * $pitch}]]
    # both ends on one side: their m2 leads are kept apart along the heads
    if {$nx % 2} {
        set ye [list $y_near $y_far]
    } else {
        set ye [list [expr {$y_near + 0.45}] [expr {$y_near - 0.45}]]
    }
    set right [expr {[lindex $ends 1] + 0.5}]
    set riser(d) [riser_x [expr {$right + 0.6}]]
    set riser(s) [expr {$riser(d) + $riser_pitch}]
    foreach t {d s} xe $ends yt $ye {
        via 1 $xe $yt
        hwire m2 $yt $xe $riser($t)
        via 2 $riser($t) $yt
        set bar($t) $yt
    }
    set reach [expr {$head + 1.6}]
    return [dict create right [expr {$riser(s) + 0.9}] riser [array get riser] bar [array get bar] \
        near $reach far $reach]
}

# A MIM capacitor in a row slot: the bottom plate (m3) leaves at its right edge, the top plate
# (m4) over its channel-side edge, clear of the kit's bottom-plate contact on the right.
proc bar_mim {name w l x y side} {
    set s [expr {$side eq "top" ? 1 : -1}]
    set xc [expr {$x + $w / 2.0 + 1.6}]
    place [device cap_mim_m3_1 w $w l $l] [expr {$xc + 0.73}] $y
    set right [expr {$xc + $w / 2.0 + 1.66}]
    set riser(s) [riser_x [expr {$right + 0.6}]]
    set riser(d) [riser_x [expr {$riser(s) + 0.1}]]
    hwire m3 $y [expr {$right - 0.5}] $riser(s) 0.6
    set yt [expr {$y + $s * ($l / 2.0 + 1.0)}]
    vwire m4 $xc $y $yt 0.6
    hwire m4 $yt $xc $riser(d) 0.6
    via 3 $riser(d) $yt
    set bar(s) $y
    set bar(d) $yt
    set reach [expr {$l / 2.0 + 1.6}]
    return [dict create right [expr {$riser(d) + 0.9}] riser [array get riser] bar [array get bar] \
        near $reach far $reach]
}

# One row: devices are {name type w l nf drain gate source}, resistors {name res w l nx a b},
# capacitors {name mim w l 1 top bottom}.
# Returns the ring box and every terminal as {net x y}.
proc bar_row {prefix kind devices x0 y side supply} {
    set ::riser_phase [expr {$kind eq "ptap" ? 0 : $::riser_pitch / 2.0}]
    set x $x0
    set terms {}
    set near 0
    set far 0
    foreach d $devices {
        lassign $d name type w l nf
        if {$type eq "res"} {
            set info [bar_resistor ${prefix}_$name $w $l $nf $x $y $side]
            set nets [list d [lindex $d 5] s [lindex $d 6]]
        } elseif {$type eq "mim"} {
            set info [bar_mim ${prefix}_$name $w $l $x $y $side]
            set nets [list d [lindex $d 5] s [lindex $d 6]]
        } else {
            set width [mos_width $l $nf]
            set info [bar_device ${prefix}_$name $type $w $l $nf [expr {$x + $width / 2.0}] $y $side]
            set nets [list d [lindex $d 5] g [lindex $d 6] s [lindex $d 7]]
        }
        dict for {t net} $nets {
            lappend terms [list $net [dict get $info riser $t] [dict get $info bar $t]]
        }
        set near [expr {max($near, [dict get $info near])}]
        set far [expr {max($far, [dict get $info far])}]
        set x [expr {[dict get $info right] + 0.3}]
    }
    set x1 [expr {$x0 - 1.0}]
    set x2 [expr {$x - 0.4}]
    if {$side eq "top"} {
        set y1 [expr {$y - $far - 0.5}]
        set y2 [expr {$y + $near + 0.5}]
    } else {
        set y1 [expr {$y - $near - 0.5}]
        set y2 [expr {$y + $far + 0.5}]
    }
    ring ${prefix}_ring $kind [expr {($x1 + $x2) / 2}] [expr {($y1 + $y2) / 2}] [expr {$x2 - $x1}] [expr {$y2 - $y1}]

    # supply risers end on the ring side that faces the channel
    set edge [expr {$side eq "top" ? $y2 : $y1}]
    set kept {}
    foreach term $terms {
        lassign $term net xr yr
        if {$net eq $supply} {
            vwire m3 $xr $yr $edge 0.3
            via 2 $xr $edge
            via 1 $xr $edge
        } else {
            lappend kept $term
        }
    }
    return [dict create box [list $x1 $y1 $x2 $y2] terms $kept]
}

# The channel: an m2 track a net, and every riser brought to its track
proc channel {terms y0 order {reach {}}} {
    set i 0
    foreach net $order {
        set track($net) [expr {$y0 + 0.8 * $i}]
        set xs($net) {}
        incr i
    }
    foreach term $terms {
        lassign $term net xr yr
        vwire m3 $xr $yr $track($net) 0.3
        via 2 $xr $track($net)
        lappend xs($net) $xr
    }
    foreach net $order {
        set ends [concat $xs($net) [expr {[dict exists $reach $net] ? [dict get $reach $net] : {}}]]
        set ends [lsort -real $ends]
        hwire m2 $track($net) [lindex $ends 0] [lindex $ends end]
    }
    return [array get track]
}

# Stages 2 to 4: N rows below the channel, P rows above, the output devices in rings of
# their own beside the others. The channel tracks of o1, out and ibr reach the left edge.
proc draw_stages {} {
    global stages_n stages_p output_n output_p
    block ota4_stages
    set order {o1 out ibr z zg o2 n3 o3}

    set n [bar_row sn ptap $stages_n 0 0 top vss]
    set x [expr {[lindex [dict get $n box] 2] + 1.6}]
    set mn [bar_row sm ptap $output_n $x 0 top vss]
    set n_top [expr {max([lindex [dict get $n box] 3], [lindex [dict get $mn box] 3])}]
    set ch_y [expr {$n_top + 1.2}]
    set ch_top [expr {$ch_y + 0.8 * ([llength $order] - 1)}]

    # P rows sit so that their ring bottoms clear the channel
    set probe_p 0
    foreach d [concat $stages_p $output_p] {
        lassign $d name type w l nf
        set probe_p [expr {max($probe_p, double($w) / $nf / 2.0 + 0.32 + 1.2)}]
    }
    set y_p [expr {$ch_top + 1.2 + $probe_p}]
    set p [bar_row sp ntap $stages_p 0 $y_p bottom vdd]
    set x [expr {[lindex [dict get $p box] 2] + 3.0}]
    set mf [bar_row sf ntap $output_p $x $y_p bottom vdd]

    set terms [concat [dict get $n terms] [dict get $mn terms] [dict get $p terms] [dict get $mf terms]]
    set tracks [channel $terms $ch_y $order {o1 -2.0 out -3.0 ibr -4.0}]
    set boxes [list [dict get $n box] [dict get $mn box] [dict get $p box] [dict get $mf box]]
    return [dict create tracks $tracks boxes $boxes]
}

# Miller capacitor: MIM units with their bottom plates (o1) joined in one m3 sheet and
# their top plates (out) strapped on m5. Returns the sheet and strap corners.
proc draw_cm {} {
    global cm_w cm_l cm_nx cm_ny
    block ota4_cm
    place [device cap_mim_m3_1 w $cm_w l $cm_l nx $cm_nx ny $cm_ny] 0 0
    set dx [expr {$cm_w + 3.06}]
    set dy [expr {$cm_l + 1.6}]
    set width [expr {$cm_nx * ($cm_w + 1.86) + ($cm_nx - 1) * 1.2}]
    set height [expr {$cm_ny * ($cm_l + 0.4) + ($cm_ny - 1) * 1.2}]
    rect m3 [expr {-$width / 2}] [expr {-$height / 2}] [expr {$width / 2}] [expr {$height / 2}]

    # the plate of each unit sits left of its cell centre, beside its bottom-plate contact
    set xs {}
    set ys {}
    for {set i 0} {$i < $cm_nx} {incr i} {
        lappend xs [expr {($i - ($cm_nx - 1) / 2.0) * $dx - 0.73}]
    }
    for {set j 0} {$j < $cm_ny} {incr j} {
        lappend ys [expr {($j - ($cm_ny - 1) / 2.0) * $dy}]
    }
    foreach x $xs {
        foreach y $ys {
            setbox [expr {$x - 1.5}] [expr {$y - 1.5}] [expr {$x + 1.5}] [expr {$y + 1.5}]
            sky130::via4_draw
        }
    }
    rect m5 [expr {[lindex $xs 0] - 1.8}] [expr {[lindex $ys 0] - 1.8}] \
        [expr {[lindex $xs end] + 1.8}] [expr {[lindex $ys end] + 1.8}]
    return [list [expr {-$width / 2}] [expr {-$height / 2}] [expr {$width / 2}] [expr {$height / 2}]]
}

# Top cell: Cm over the trim arrays, stage 1 right of the switches
proc offset {box dx dy} {
    lassign $box x1 y1 x2 y2
    return [list [expr {$x1 + $dx}] [expr {$y1 + $dy}] [expr {$x2 + $dx}] [expr {$y2 + $dy}]]
}

proc draw_top {trim stage1 cm stages} {
    block ota4
    set nring [dict get $trim nring]
    set pring [dict get $trim pring]
    set bottom [lindex $nring 1]
    set top [lindex $pring 3]

    place ota4_trim 0 0
    set cm_x [expr {([lindex $nring 0] + [lindex $nring 2]) / 2.0}]
    set cm_y [expr {([lindex $nring 1] + [lindex $pring 3]) / 2.0}]
    place ota4_cm $cm_x $cm_y
    set s1_x [expr {[dict get $trim right] + 3.0 - [lindex [dict get $stage1 pring] 0]}]
    set s1_y [expr {$bottom - [lindex [dict get $stage1 pring] 1]}]
    place ota4_stage1 $s1_x $s1_y
    set s1_pring [offset [dict get $stage1 pring] $s1_x $s1_y]
    set s1_nring [offset [dict get $stage1 nring] $s1_x $s1_y]
    set spine [dict get $stage1 spines]

    # stages 2 to 4 right of stage 1, their lowest ring on the common bottom line
    set boxes [dict get $stages boxes]
    set low [lindex [lsort -real [lmap b $boxes {lindex $b 1}]] 0]
    set st_x [expr {[dict get $stage1 right] + $s1_x + 5.5}]
    set st_y [expr {$bottom - $low}]
    place ota4_stages $st_x $st_y
    set boxes [lmap b $boxes {offset $b $st_x $st_y}]
    set st_right [lindex [lsort -real [lmap b $boxes {lindex $b 2}]] end]
    set st_top [lindex [lsort -real [lmap b $boxes {lindex $b 3}]] end]
    set track [dict get $stages tracks]
    dict for {net y} $track {
        dict set track $net [expr {$y + $st_y}]
    }

    set edge_b [expr {$bottom - 1.5}]
    set edge_t [expr {max($top, $st_top) + 1.5}]
    set edge_r [expr {$st_right + 1.0}]

    # o1: Cm bottom-plate contacts, trim switches and stage 1 on one m4 run, which crosses
    # stage 1 between its rings to keep clear of the input pair
    set cm_box [offset $cm $cm_x $cm_y]
    set y_o1 [expr {[dict get $stage1 gap] + $s1_y}]
    set row [expr {round(($y_o1 - $cm_y) / ($::cm_l + 1.6) + ($::cm_ny - 1) / 2.0)}]
    set row_y [expr {$cm_y + ($row - ($::cm_ny - 1) / 2.0) * ($::cm_l + 1.6)}]
    if {$row < 0 || $row >= $::cm_ny || abs($y_o1 - $row_y) > $::cm_l / 2.0 - 1.0} {
        error "the o1 run at y = $y_o1 misses the bottom-plate contacts of Cm"
    }
    set x_sw [dict get $trim o1]
    set x_s1 [expr {[dict get $spine o1] + $s1_x}]
    set x_st [expr {$st_x - 2.0}]
    hwire m4 $y_o1 [expr {[lindex $cm_box 2] - 0.5}] $x_st 0.6
    vwire m3 $x_sw [dict get $trim o1_y] $y_o1 0.4
    via 3 $x_sw $y_o1
    via 3 $x_s1 $y_o1
    via 2 $x_st [dict get $track o1]
    vwire m3 $x_st [dict get $track o1] $y_o1 0.4
    via 3 $x_st $y_o1

    # out: the stages' out track up to m5 and over to the top plates of Cm
    set x_out [expr {$st_x - 3.0}]
    via 2 $x_out [dict get $track out]
    vwire m3 $x_out [dict get $track out] $cm_y 0.4
    via 3 $x_out $cm_y
    setbox [expr {$x_out - 0.9}] [expr {$cm_y - 0.9}] [expr {$x_out + 0.9}] [expr {$cm_y + 0.9}]
    paint m4
    setbox [expr {$x_out - 0.7}] [expr {$cm_y - 0.7}] [expr {$x_out + 0.7}] [expr {$cm_y + 0.7}]
    sky130::via4_draw
    hwire m5 $cm_y $cm_x $x_out 1.6

    # vss along the bottom ring sides, vdd over the top
    hwire m1 $bottom [lindex $nring 0] $st_right 0.5
    set x_vdd [expr {[lindex $s1_nring 0] + 2.0}]
    set y_vdd [expr {$edge_t - 0.9}]
    hwire m2 $y_vdd [lindex $pring 0] $st_right 0.6
    foreach x [list [expr {[lindex $pring 0] + 1.0}] [expr {[lindex $pring 2] - 1.0}]] {
        vwire m2 $x $y_vdd $top 0.6
        via 1 $x $top
    }
    vwire m2 $x_vdd $y_vdd [lindex $s1_nring 3] 0.6
    via 1 $x_vdd [lindex $s1_nring 3]
    foreach b $boxes net {vss vss vdd vdd} {
        lassign $b x1 y1 x2 y2
        if {$net eq "vdd"} {
            vwire m2 [expr {$x2 - 1.0}] $y2 $y_vdd 0.6
            via 1 [expr {$x2 - 1.0}] $y2
        } else {
            vwire m1 [expr {$x1 + 1.0}] $bottom $y1 0.5
        }
    }

    # ports
    foreach {name x} [dict get $trim inputs] {
        vwire m3 $x $edge_b [dict get $trim bottom] 0.4
        pin $name m3 [expr {$x - 0.2}] $edge_b [expr {$x + 0.2}] [expr {$edge_b + 0.6}]
    }
    set x [dict get $trim ibt]
    vwire m3 $x $edge_b $bottom 0.4
    pin ibt m3 [expr {$x - 0.2}] $edge_b [expr {$x + 0.2}] [expr {$edge_b + 0.6}]
    foreach net {inp inn ib1} {
        set x [expr {[dict get $spine $net] + $s1_x}]
        vwire m3 $x [lindex $s1_pring 3] $edge_t 0.4
        pin $net m3 [expr {$x - 0.2}] [expr {$edge_t - 0.6}] [expr {$x + 0.2}] $edge_t
    }
    pin vss m1 [lindex $nring 0] [expr {$bottom - 0.25}] [expr {[lindex $nring 0] + 2.0}] [expr {$bottom + 0.25}]
    pin vdd m2 [lindex $pring 0] [expr {$y_vdd - 0.3}] [expr {[lindex $pring 0] + 2.0}] [expr {$y_vdd + 0.3}]
    set x [expr {$st_x - 4.0}]
    via 2 $x [dict get $track ibr]
    vwire m3 $x [dict get $track ibr] $edge_t 0.4
    pin ibr m3 [expr {$x - 0.2}] [expr {$edge_t - 0.6}] [expr {$x + 0.2}] $edge_t
    set x [expr {[lindex $cm_box 0] + 2.0}]
    pin out m5 [expr {$cm_x - 1.0}] [expr {$cm_y - 1.0}] [expr {$cm_x + 1.0}] [expr {$cm_y + 1.0}]
    return [list [lindex $nring 0] $edge_b $edge_r $edge_t]
}

# Magic ends with status 0 after a script error, so the script catches its own
if {[catch {
    drc off
    set trim [draw_trim]
    set stage1 [draw_stage1]
    set cm [draw_cm]
    set stages [draw_stages]
    set outline [draw_top $trim $stage1 $cm $stages]
    puts "ota4 outline [lmap v $outline {format %.2f $v}] um"
    file mkdir build/layout
    gds write build/layout/ota4.gds
} problem]} {
    puts stderr "ota4.tcl: $problem"
    exit 1
}
quit -noprompt
