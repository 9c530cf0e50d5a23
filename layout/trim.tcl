# Trim arrays and switches

# One array of long-L units in a tap ring, with tap strips before the rows listed in strips.
# Drains go down to up to three m2 tracks under each row, sources to a track on the row
# centre, gates to an m2 bar over the top contacts, and all end on the m3 lanes on the right.
proc unit_array {prefix unit rows names strips y0 lanes} {
    upvar $lanes lane
    set type [size trim $unit model]
    set unit_w [size trim $unit w]
    set unit_l [size trim $unit l]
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
        foreach name {ninv nsw pinv psw} device [list MIN\[$j\] MSN$sw MIP\[$j\] MSP$sw] x [list $xa $xb $xa $xb] {
            set upper [string match p* $name]
            mos $name$j [size trim $device model] [size trim $device w] [size trim $device l] 1 $x [expr {$upper ? $y_p : $y_n}] [expr {$upper ? "topc" : "botc"}] 0
        }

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
    # Trim unit plans, bottom row first, two units an instance. N array: D is the diode on ibt,
    # N the mirror into pd, 0-4 the units of dn0-dn4; P array: P is the diode on pd, 0-4 the
    # units of dp0-dp4. x is a dummy, and every row has one at each end.
    set bits {{x 4 3 4 2 4 3 3 4 2 4 3 4 x} {x x 4 x 1 4 0 x 4 1 x 4 x x} {x 4 3 4 2 4 3 3 4 2 4 3 4 x}}
    set mirror {{x D N D N D N N D N D N D x} {x N D N D N D D N D N D N x} {x D N D N D N N D N D N D x}}
    set n_rows [list {x x D N D N D N D N D N x x} {*}$mirror {*}$bits {*}$mirror {x x N D N D N D N D N D x x}]
    set diodes {x P P P P P P P P P P P P x}
    set p_rows [list $diodes $diodes {*}$bits $diodes {x P P P P P P x P P P P P x}]

    # unit counts against the netlist
    foreach {rows token pattern} [list $n_rows D MTD $n_rows N MTN $p_rows P MTP \
            {*}[concat {*}[lmap bit {0 1 2 3 4} { list $n_rows $bit MUN$bit* $p_rows $bit MUP$bit* }]]] {
        set units 0
        dict for {name params} $::netlist(trim) { if {[string match $pattern $name]} { incr units [dict get $params m] } }
        if {[llength [lsearch -all [concat {*}$rows] $token]] != $units} { error "trim: the plan's $token units differ from $pattern" }
    }

    set x [expr {7 * [mos_width [size trim MUN0 l] 2] + 6 * 0.6 + 2.4}]
    foreach net {pd ibt 0 1 2 3 4} {
        foreach name [expr {[string is integer $net] ? [list dn$net dp$net] : $net}] { set lane($name) $x }
        set x [expr {$x + 0.8}]
    }
    lassign [unit_array tn MUN0 $n_rows {G ibt D ibt N pd 0 dn0 1 dn1 2 dn2 3 dn3 4 dn4} {4 7} 2.4 lane] n_x2 n_top n_last
    lassign [unit_array tp MUP0 $p_rows {G pd P pd 0 dp0 1 dp1 2 dp2 3 dp3 4 dp4} {2 5} [expr {$n_top + 4.4}] lane] p_x2 top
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
