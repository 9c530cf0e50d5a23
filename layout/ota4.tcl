# ota4 core, drawn with Magic's sky130 device generators at the schematic's sizes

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

proc size {cell name key} { dict get $::netlist($cell) $name $key }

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
proc tie {x1 x2 y} {
    for {set x [expr {$x1 + 1.0}]} {$x < $x2 - 0.8} {set x [expr {$x + 3.0}]} {
        set clear 1
        foreach r $::risers { if {abs($r - $x) < 1.2} { set clear 0 } }
        foreach r $::stubs { if {abs($r - $x) < 0.6} { set clear 0 } }
        if {!$clear} { continue }
        foreach level {1 2 3} { via $level $x $y }
        rect m3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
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

# Miller capacitor: the units' bottom plates make one m3 sheet (out) under the top plates,
# which an m5 strap joins (o1); o1 arrives on m4 at the left column
proc draw_cm {x0 yc y_o1 trunk} {
    set f [open spice/ota4.spice]
    regexp -line {^XCM\s.*\sW=(\S+)\s+L=(\S+)} [read $f] -> w l
    close $f
    set nx 3
    set ny 2
    set dx [expr {$w + 3.06}]
    set dy [expr {$l + 1.6}]
    set width [expr {$nx * ($w + 1.86) + ($nx - 1) * 1.2}]
    set height [expr {$ny * ($l + 0.4) + ($ny - 1) * 1.2}]
    set xc [expr {$x0 + $width / 2.0}]
    place [device cap_mim_m3_1 w $w l $l nx $nx ny $ny] $xc $yc
    rect m3 $x0 [expr {$yc - $height / 2}] [expr {$x0 + $width}] [expr {$yc + $height / 2}]
    set xs [lmap i [lsearch -all [lrepeat $nx 0] *] { expr {$xc + ($i - ($nx - 1) / 2.0) * $dx - 0.73} }]
    set ys [lmap j [lsearch -all [lrepeat $ny 0] *] { expr {$yc + ($j - ($ny - 1) / 2.0) * $dy} }]
    if {[tcl::mathfunc::min {*}[lmap y $ys {expr {abs($y - $y_o1)}}]] > $l / 2.0 - 1.0} { error "Cm: the o1 run misses the top plates" }
    foreach x $xs {
        foreach y $ys { via 4 $x $y 3.0 3.0 }
    }
    rect m5 [expr {[lindex $xs 0] - 1.8}] [expr {[lindex $ys 0] - 1.8}] [expr {[lindex $xs end] + 1.8}] [expr {[lindex $ys end] + 1.8}]
    lassign $trunk xt ym
    hwire m3 $ym $xt $x0 2.0
    return [dict create o1 [expr {[lindex $xs 0] - $w / 2.0 + 1.0}] right [expr {$x0 + $width}]]
}

# Floorplan, left to right: trim, stage 1, stages 2 and 3, stage 4 with the pins, Cm.
# The vss strap runs along the bottom and the vdd strap along the top, and o1 crosses on m4.
set edge_bottom -3.0
set risers {}
set stubs {}

# Magic ends with status 0 after a script error, so the script catches its own
if {[catch {
    foreach cell {stage1 trim stage2 stage3 stage4} { set netlist($cell) [read_cell $cell] }
    foreach block {trim stage1 stage23 stage4} { source layout/$block.tcl }

    drc off
    cellname create ota4
    load ota4
    set trim [draw_trim]
    set top [dict get $trim top]
    set stage1 [draw_stage1 [expr {[dict get $trim right] + 3.0}] $top]
    set y_o1 [expr {[dict get $stage1 gap] + 2.5}]
    set stages [draw_stages [expr {[dict get $stage1 right] + 2.0}] $top $y_o1]
    set stage4 [draw_stage4 [expr {[dict get $stages right] + 2.0}] $top $y_o1 [dict get $stages mn]]
    set cm [draw_cm [expr {[dict get $stage4 right] + 2.0}] [expr {$top / 2.0}] $y_o1 [dict get $stage4 trunk]]

    # o1 run
    set x [dict get $trim o1]
    vwire m3 $x [dict get $trim o1_y] $y_o1 0.4
    via 3 $x $y_o1
    via 3 [dict get $stage1 o1] $y_o1
    hwire m4 $y_o1 $x [dict get $cm o1] 0.6
    name o1 m4 [expr {$x + 1.0}] $y_o1

    # supply straps
    set x [dict get $stage4 pin]
    rect m4 -1.5 -1.5 $x 1.0
    rect m4 -1.5 [expr {$top - 1.0}] $x [expr {$top + 2.5}]
    puts [format "ota4: %.1f um x %.1f um, o1 run at %.2f um" [expr {[dict get $cm right] + 1.5}] [expr {$top + 8.0}] $y_o1]
    file mkdir build/layout
    gds write build/layout/ota4.part.gds
} problem]} {
    puts stderr "ota4.tcl: $problem"
    exit 1
}
quit -noprompt
