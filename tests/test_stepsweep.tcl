# test_stepsweep.tcl - scripts/stepsweep.tcl on waveforms of known overshoot and settling time
#
# The waveforms are laid out as the bench writes them, and the output answers each input edge
# from its 50 % time with that edge's own unit step response.

source [file join [file dirname [info script]] harness.tcl]

set stepsweep [file join $root scripts stepsweep.tcl]
set tclsh [info nameofexecutable]

set sizes {10 20 50 100}
set t0 1e-6
set window 10e-6
set rise 10e-9
set tend [expr {$t0 + 8 * $window + 0.2e-6}]
set ln1000 [expr {log(1000.0)}]

# Windows of the edges (us): the last runs to the end of the file
set windows {}
for {set k 0} {$k < 8} {incr k} {
    if {$k < 7} { lappend windows [expr {($window - 0.1e-6) * 1e6}] } else {
        lappend windows [expr {($tend - $t0 - 7 * $window - $rise / 2) * 1e6}]
    }
}

# Peak overshoot of an underdamped second order (%)
proc second_order_overshoot {zeta} {
    expr {100 * exp(-acos(-1) * $zeta / sqrt(1.0 - $zeta ** 2))}
}

# Time points: 0 and 1 ps, then the steps over and over, and the input's corners as
# ngspice's breakpoints
proc grid {steps} {
    global t0 window rise tend
    set ts [list 0.0 1e-12 $tend]
    for {set k 0} {$k < 8} {incr k} {
        set tk [expr {$t0 + $k * $window}]
        lappend ts $tk [expr {$tk + $rise}]
    }
    set t 1e-12
    for {set i 0} {$t < $tend} {incr i} {
        lappend ts $t
        set t [expr {$t + [lindex $steps [expr {$i % [llength $steps]}]]}]
    }
    return [lsort -real -unique $ts]
}
set grid [grid {2e-9 7e-9 4e-9 10e-9 3e-9 9e-9 5e-9}]

# The input's nine levels: v0, then each size (mV) away from it in direction dir and back
proc levels {v0 dir {steps ""}} {
    if {$steps eq ""} { set steps $::sizes }
    set out [list $v0]
    foreach n $steps { lappend out [expr {$v0 + $dir * $n * 1e-3}] $v0 }
    return $out
}

# The bench's input at time t
proc input {levels t} {
    global t0 window rise
    set k [expr {int(floor(($t - $t0) / $window))}]
    if {$k < 0} { return [lindex $levels 0] }
    set k [expr {min($k, 7)}]
    set tk [expr {$t0 + $k * $window}]
    set before [lindex $levels $k]
    set after [lindex $levels $k+1]
    if {$t >= $tk + $rise} { return $after }
    expr {$before + ($after - $before) * ($t - $tk) / $rise}
}

# The response of each of the eight edges: rise for a rising edge, fall for a falling one
proc by_direction {dir rise fall} {
    set out {}
    for {set k 0} {$k < 8} {incr k} {
        lappend out [expr {($k % 2 == 0) == ($dir > 0) ? $rise : $fall}]
    }
    return $out
}

# Rows {t v(inp) v(out)} at the times of grid, edge k answered by response k
proc wave {levels responses {grid ""}} {
    global t0 window rise
    if {$grid eq ""} { set grid $::grid }
    lmap t $grid {
        set out [lindex $levels 0]
        for {set k 0} {$k < 8} {incr k} {
            set te [expr {$t0 + $k * $window + $rise / 2}]
            if {$t <= $te} break
            set dv [expr {[lindex $levels $k+1] - [lindex $levels $k]}]
            set out [expr {$out + $dv * [{*}[lindex $responses $k] [expr {$t - $te}]]}]
        }
        list $t [input $levels $t] $out
    }
}

proc near {x ref {rel 0.01}} {
    expr {[string is double -strict $x] && abs($x - $ref) <= $rel * abs($ref)}
}

# Every figure's name, worst first
set names {overshoot_pct ts_us}
foreach n $sizes {
    lappend names overshoot_${n}mv_pct ts_${n}mv_us
    foreach which {rise fall} { lappend names overshoot_${n}mv_${which}_pct ts_${n}mv_${which}_us }
}

# Runs stepsweep.tcl on a file; returns its figures ("none" for one it does not print), with
# its exit status as rc and its stderr as err.
proc stepsweep {args} {
    set r [run $::tclsh $::stepsweep {*}$args]
    set f [dict create]
    foreach name $::names { dict set f $name none }
    dict set f rc [dict get $r rc]
    dict set f err [dict get $r err]
    return [dict merge $f [figures [dict get $r out]]]
}

# Checks every edge's figures against the expected {overshoot_pct ts_us} of each "size,rise"
# and "size,fall", and each size's and the whole sweep's worst.
proc check_edges {case f expected {rel 0.01}} {
    set worst_os 0.0
    set worst_ts 0.0
    foreach n $::sizes {
        set os_n 0.0
        set ts_n 0.0
        foreach which {rise fall} {
            lassign [dict get $expected $n,$which] os ts
            set name_os overshoot_${n}mv_${which}_pct
            set name_ts ts_${n}mv_${which}_us
            check ${case}_${name_os} {[near_or_zero [dict get $f $name_os] $os $rel]} \
                "[dict get $f $name_os] vs $os"
            check ${case}_${name_ts} {[near [dict get $f $name_ts] $ts $rel]} \
                "[dict get $f $name_ts] vs $ts"
            set os_n [expr {max($os_n, $os)}]
            set ts_n [expr {max($ts_n, $ts)}]
        }
        check ${case}_overshoot_${n}mv {[near_or_zero [dict get $f overshoot_${n}mv_pct] $os_n $rel]} \
            "[dict get $f overshoot_${n}mv_pct] vs $os_n"
        check ${case}_ts_${n}mv {[near [dict get $f ts_${n}mv_us] $ts_n $rel]} \
            "[dict get $f ts_${n}mv_us] vs $ts_n"
        set worst_os [expr {max($worst_os, $os_n)}]
        set worst_ts [expr {max($worst_ts, $ts_n)}]
    }
    check ${case}_overshoot {[near_or_zero [dict get $f overshoot_pct] $worst_os $rel]} \
        "overshoot_pct [dict get $f overshoot_pct] vs $worst_os"
    check ${case}_ts {[near [dict get $f ts_us] $worst_ts $rel]} "ts_us [dict get $f ts_us] vs $worst_ts"
}

# An expected overshoot of 0 must be printed as exactly 0
proc near_or_zero {x ref rel} {
    if {$ref == 0} { return [expr {[string is double -strict $x] && $x == 0}] }
    near $x $ref $rel
}

# The same {overshoot ts} for every edge
proc every_edge {os ts} {
    set d {}
    foreach n $::sizes { dict set d $n,rise [list $os $ts]; dict set d $n,fall [list $os $ts] }
    return $d
}

# ---- Second order, zeta 0.5, overshoot 16.3 %, ts near 2 us, at both levels -----------------

set zeta 0.5
set fn 1.0e6
set y [second_order $zeta $fn]
set os [second_order_overshoot $zeta]
set exact [exact_ts $y [envelope_ts $zeta $fn]]
check second_order_reference {$exact > 1.8 && $exact < 2.2 && abs($os - 16.30) < 0.01} \
    "exact ts $exact us, overshoot $os %"

foreach {case v0 dir} {so_low 0.7 1 so_high 1.1 -1} {
    set f [stepsweep [write $case.dat [wave [levels $v0 $dir] [by_direction $dir $y $y]]]]
    check ${case}_runs {[dict get $f rc] == 0 && [dict get $f err] eq ""} [dict get $f err]
    check_edges $case $f [every_edge $os $exact]
}

# ---- Rising and falling edges apart, one first-order edge among them ------------------------

# Rising edges ring (zeta 0.3), falling ones hardly (zeta 0.7, 1.5 MHz), and the 100 mV rise
# is first order with no overshoot: each figure must come from its own edge.
set ring [second_order 0.3 1.0e6]
set ring_os [second_order_overshoot 0.3]
set ring_ts [exact_ts $ring [envelope_ts 0.3 1.0e6]]
set damped [second_order 0.7 1.5e6]
set damped_os [second_order_overshoot 0.7]
set damped_ts [exact_ts $damped [envelope_ts 0.7 1.5e6]]
set tau 0.5e-6
set pole_ts [expr {$tau * $ln1000 * 1e6}]

foreach {case v0 dir last_rise} {mixed_low 0.7 1 6 mixed_high 1.1 -1 7} {
    set responses [by_direction $dir $ring $damped]
    lset responses $last_rise [first_order $tau]
    set expected [dict create]
    foreach n $sizes {
        dict set expected $n,rise [list $ring_os $ring_ts]
        dict set expected $n,fall [list $damped_os $damped_ts]
    }
    dict set expected 100,rise [list 0 $pole_ts]
    set f [stepsweep [write $case.dat [wave [levels $v0 $dir] $responses]]]
    check ${case}_runs {[dict get $f rc] == 0 && [dict get $f err] eq ""} [dict get $f err]
    check_edges $case $f $expected
}

# ---- First order: no overshoot, ts = tau ln(1000) -----------------------------------------

set tau 0.3e-6
set exact1 [expr {$tau * $ln1000 * 1e6}]
set pole [first_order $tau]
set f [stepsweep [write fo.dat [wave [levels 0.7 1] [by_direction 1 $pole $pole]]]]
check_edges first_order $f [every_edge 0 $exact1]

# Coarse steps, 37 to 53 ns: the crossing into the band is interpolated between samples.
set f [stepsweep [write fo_coarse.dat [wave [levels 1.1 -1] [by_direction -1 $pole $pole] \
    [grid {37e-9 53e-9 41e-9}]]]]
check_edges first_order_coarse $f [every_edge 0 $exact1] 0.002

# ---- Never settles within its window: ts is the window length, with a note -----------------

set crawl [first_order 5e-6]
set f [stepsweep [write crawl.dat [wave [levels 0.7 1] [by_direction 1 $crawl $crawl]]]]
check crawl_runs {[dict get $f rc] == 0} [dict get $f err]
set k 0
foreach n $sizes {
    foreach which {rise fall} {
        set name ts_${n}mv_${which}_us
        check crawl_$name {[near [dict get $f $name] [lindex $windows $k] 1e-5]} \
            "[dict get $f $name] vs window [lindex $windows $k]"
        incr k
    }
}
check crawl_ts {[near [dict get $f ts_us] [lindex $windows end] 1e-5]} "ts_us [dict get $f ts_us]"
check crawl_notes {[regexp -all {note: the \d+ mV (rising|falling) edge is not at rest} \
    [dict get $f err]] == 8} [dict get $f err]

# ---- No FILE: $SIGNOFF_DIR/stepsweep.dat -------------------------------------------------------

set rows [wave [levels 0.7 1] [by_direction 1 $y $y]]
file mkdir [file join [tmpdir] signoff]
file rename [write stepsweep.dat $rows] [file join [tmpdir] signoff stepsweep.dat]
set env(SIGNOFF_DIR) [file join [tmpdir] signoff]
set f [stepsweep]
check signoff_dir_default {[near [dict get $f ts_us] $exact]} [dict get $f err]
unset env(SIGNOFF_DIR)
check_fails no_file_no_signoff_dir { run_ok $tclsh $stepsweep }

# ---- Faulty files: exit non-zero, print no figure ------------------------------------------

# The rows up to time tcut
proc cut {rows tcut} {
    lmap r $rows { if {[lindex $r 0] > $tcut} break; set r }
}
# A row's fields with v(inp) replaced
proc with_input {row v} { lreplace $row 1 1 $v }

set last_edge [expr {$t0 + 7 * $window + $rise / 2}]
set faults [dict create \
    truncated [write truncated.dat [cut $rows [expr {$last_edge + 7.5e-6}]]] \
    ends_on_step [write ends_on_step.dat [cut $rows [expr {$t0 + 6.5 * $window}]]] \
    three_steps [write three_steps.dat [cut $rows [expr {$t0 + 6 * $window - 0.5e-6}]]] \
    garbled [write garbled.dat [lreplace $rows 2000 2000 [lreplace [lindex $rows 2000] 2 2 0.70x]]] \
    short_row [write short_row.dat [lreplace $rows 3000 3000 [lrange [lindex $rows 3000] 0 1]]] \
    missing_column [write missing_column.dat $rows {time v(inp) v(o1)}] \
    missing_file [file join [tmpdir] no_such.dat] \
    time_backwards [write backwards.dat [lreplace $rows 1000 1001 [lindex $rows 1001] [lindex $rows 1000]]] \
    few_rows [write few_rows.dat [lmap t [list 0.0 $t0 [expr {$t0 + $rise}] 40e-6 $tend] {
        list $t [input [levels 0.7 1] $t] 0.7 }]] \
    flat_input [write flat_input.dat [lmap r $rows { with_input $r 0.7 }]] \
    extra_edge [write extra_edge.dat [lmap r $rows {
        set t [lindex $r 0]
        if {$t > 16e-6 && $t < 17e-6} { with_input $r 0.71 } else { set r } }]] \
    odd_size [write odd_size.dat [wave [levels 0.7 1 {10 30 50 100}] [by_direction 1 $y $y]]] \
    size_twice [write size_twice.dat [wave [levels 0.7 1 {10 50 50 100}] [by_direction 1 $y $y]]]]
dict for {name path} $faults {
    check_fails $name { run_ok $tclsh $stepsweep $path }
    set f [stepsweep $path]
    check ${name}_no_figure {[dict get $f overshoot_pct] eq "none" && [dict get $f ts_us] eq "none"
        && [dict get $f err] ne ""} "stdout has figures or stderr is empty"
}

finish
