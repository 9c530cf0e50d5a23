# Stages 2 and 3 with CZ, C3, Rz and MN

# Risers of the N row sit on even multiples of 0.7 um from x0 and those of the P row on odd
# ones, so the two rows' risers never meet
proc riser_x {x phase} { expr {ceil(($x - $phase) / 1.4 - 1e-6) * 1.4 + $phase} }

proc row_device {cell name x y0 side phase y_source} {
    set nf [size $cell $name nf]
    set fw [expr {[size $cell $name w] / double($nf)}]
    set l [size $cell $name l]
    set s [expr {$side eq "top" ? 1 : -1}]
    lassign [size $cell $name nodes] drain gate
    set y [expr {$y0 + $s * $fw / 2.0}]
    set width [mos_width $l $nf]
    mos $name [size $cell $name model] $fw $l $nf [expr {$x + $width / 2.0}] $y [expr {$side eq "top" ? "botc" : "topc"}] 0
    set xd [riser_x [expr {$x + $width + 0.6}] $phase]
    set xg [expr {$xd + 1.4}]

    # drain vias near the gate side keep the risers short
    set yd [expr {$fw > 1.5 ? $y + $s * ($fw / 2.0 - 0.45) : $y}]
    for {set k 0} {$k <= $nf} {incr k 2} { via 1 [col_x $name $k] $yd }
    for {set k 1} {$k <= $nf} {incr k 2} {
        tap_col $name $k $y_source 0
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

# N devices in a p-tap ring at the bottom, P devices in an n-tap ring above, gates facing the
# channel between the rings, where every net has its own m2 track. Sources run to the outer
# ring sides in m1, and drains and gates rise to their tracks on m3.
proc draw_stages {x0 top y_o1} {
    global terms
    set x_zg [expr {$x0 + 0.7}]
    set x_z [expr {$x0 + 2.1}]
    lappend ::risers $x_zg $x_z

    # N row between its capacitors: CZ on the left under the zg riser, C3 on the right
    set n_left [expr {[row_mim stage2 CZ $x_zg left] - 1.0}]
    set x [expr {$n_left + 1.0}]
    set n_top 0
    foreach name {MZ MB M3B M3C} cell {stage2 stage2 stage3 stage3} {
        set x [row_device $cell $name $x 1.3 top $x0 0]
        set n_top [expr {max($n_top, [gate_y $name top] + 1.0)}]
    }
    set n_right [expr {$x - 0.2}]
    ring s23_nring ptap $n_left 0 $n_right $n_top
    set x_ibr [riser_x [expr {$n_right + 0.6}] $x0]
    set right [row_mim stage3 C3 [riser_x [expr {$x_ibr + 2.5}] $x0] up]
    lappend ::risers $x_ibr

    # MN next to C3, so that o3 stays short, in a p-tap ring and an n-well ring
    set x1 [expr {$right + 2.8}]
    set mn [output_device MN $x1 $top]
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
    set x [expr {$x0 + 4.5}]
    foreach name {MA MO M3A MRP M3P} cell {stage2 stage2 stage3 stage3 stage3} {
        set x [row_device $cell $name $x [expr {$p_bottom + 1.3 + [size $cell $name w] / double([size $cell $name nf])}] bottom [expr {$x0 + 0.7}] $top]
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
