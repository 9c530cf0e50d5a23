# Stage 4, the output devices

# Output devices, MN (gates up) and Mf (gates down). Drains fill the half of
# every finger next to the gates and sources the other half, each with a via array into an m3
# band. The source band goes up to the device's own m4 strap, which meets the core's strap
# only at the supply pin.
proc output_device {name x1 top} {
    set model [size stage4 $name model]
    set nf [size stage4 $name nf]
    set fw [expr {[size stage4 $name w] / double($nf)}]
    set l [size stage4 $name l]
    set inner [expr {$fw / 2.0 - 0.6}]
    set x [expr {$x1 + 2.0 + [mos_width $l $nf] / 2.0}]
    set s [expr {[string match n* $model] ? 1 : -1}]
    if {$s > 0} {
        set y [expr {2.2 + $fw / 2.0}]
        mos $name $model $fw $l $nf $x $y
        set y1 0
        set y2 [expr {$y + $fw / 2.0 + 1.6}]
    } else {
        set y [expr {$top - 1.6 - $fw / 2.0}]
        mos $name $model $fw $l $nf $x $y topc 0
        set y1 [expr {$y - $fw / 2.0 - 2.0}]
        set y2 $top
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
    set yg [gate_y $name [expr {$s > 0 ? "top" : "bottom"}]]
    hwire m1 $yg $xg [finger_x $name [expr {$nf - 1}]] 0.23
    if {$l < 0.26 && $nf > 1} {
        set yf [gate_y $name bottom]
        hwire m1 $yf $xg [finger_x $name [expr {$nf - 2}]] 0.23
        vwire m1 $xg $yf $yg 0.23
    }
    via 1 $xg $yg
    via 2 $xg $yg
    set x2 [expr {$xb + 1.3}]
    return [dict create box [list $x1 $y1 $x2 $y2] drain $drain source $source left $xa gate [list $xg $yg]]
}

proc draw_stage4 {x0 top y_o1 mn} {
    set x1 [expr {$x0 + 4.2}]
    set mf [output_device MF $x1 $top]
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
