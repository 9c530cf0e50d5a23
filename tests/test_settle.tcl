# test_settle.tcl - scripts/settle.tcl on waveforms of known settling time.
#
# Each waveform is written as the settle bench writes it: the input steps by dv at t1 and
# returns at t2 with 10 ns edges, the output follows each edge from its 50 % time with a
# unit step response y, on non-uniform time steps.

source [file join [file dirname [info script]] harness.tcl]

set settle [file join $root scripts settle.tcl]
set tclsh [info nameofexecutable]

set t1 1e-6
set t2 16e-6
set tend 31e-6
set rise 10e-9
set te1 [expr {$t1 + $rise / 2}]
set te2 [expr {$t2 + $rise / 2}]
set w1 [expr {($te2 - 0.1e-6 - $te1) * 1e6}]   ;# the windows of the edges (us)
set w2 [expr {($tend - $te2) * 1e6}]
set ln1000 [expr {log(1000.0)}]

# Time points: 0 and 1 ps, then the steps over and over, and the input's corners as
# ngspice's breakpoints.
proc grid {steps} {
    global t1 t2 tend rise
    set ts [list 0.0 1e-12 $t1 [expr {$t1 + $rise}] $t2 [expr {$t2 + $rise}] $tend]
    set t 1e-12
    for {set i 0} {$t < $tend} {incr i} {
        lappend ts $t
        set t [expr {$t + [lindex $steps [expr {$i % [llength $steps]}]]}]
    }
    return [lsort -real -unique $ts]
}
set grid [grid {2e-9 7e-9 4e-9 10e-9 3e-9 9e-9 5e-9}]

# The bench's input at time t.
proc input {v0 dv t} {
    global t1 t2 rise
    if {$t <= $t1 || $t >= $t2 + $rise} { return $v0 }
    if {$t < $t1 + $rise} { return [expr {$v0 + $dv * ($t - $t1) / $rise}] }
    if {$t <= $t2} { return [expr {$v0 + $dv}] }
    return [expr {$v0 + $dv * (1.0 - ($t - $t2) / $rise)}]
}

# Rows {t v(inp) v(out)} at the times of grid: the output steps by dv with y1 at the first
# edge, back with y2 at the second.
proc wave {v0 dv y1 y2 {grid ""}} {
    global te1 te2
    if {$grid eq ""} { set grid $::grid }
    lmap t $grid {
        set out $v0
        if {$t > $te1} { set out [expr {$out + $dv * [{*}$y1 [expr {$t - $te1}]]}] }
        if {$t > $te2} { set out [expr {$out - $dv * [{*}$y2 [expr {$t - $te2}]]}] }
        list $t [input $v0 $dv $t] $out
    }
}

proc near {x ref {rel 0.01}} {
    expr {[string is double -strict $x] && abs($x - $ref) <= $rel * abs($ref)}
}

# Runs settle.tcl on a file; returns its figures ("none" for one it does not print), with
# its exit status as rc and its stderr as err.
proc settle {args} {
    set r [run $::tclsh $::settle {*}$args]
    set f [dict create ts_us none ts_step_us none ts_return_us none band_uv none]
    dict set f rc [dict get $r rc]
    dict set f err [dict get $r err]
    return [dict merge $f [figures [dict get $r out]]]
}

# ---- Second order, zeta 0.5, ts near 2 us, rising and falling --------------------------------

set zeta 0.5
set fn 1.0e6
set y [second_order $zeta $fn]
set exact [exact_ts $y [envelope_ts $zeta $fn]]
check second_order_reference {$exact > 1.8 && $exact < 2.2} "exact ts $exact us"

foreach {case v0 dv} {rising 0.7 0.01 falling 1.1 -0.01} {
    set f [settle [write so_$case.dat [wave $v0 $dv $y $y]]]
    check so_${case}_runs {[dict get $f rc] == 0 && [dict get $f err] eq ""} [dict get $f err]
    check so_${case}_ts {[near [dict get $f ts_us] $exact]} "ts_us [dict get $f ts_us], exact $exact"
    check so_${case}_step {[near [dict get $f ts_step_us] $exact]} "[dict get $f ts_step_us] vs $exact"
    check so_${case}_return {[near [dict get $f ts_return_us] $exact]} \
        "[dict get $f ts_return_us] vs $exact"
    check so_${case}_band {[near [dict get $f band_uv] 10.0 1e-6]} "band [dict get $f band_uv] uV"
}

# ---- First order: ts = tau ln(1000) --------------------------------------------------------

set tau 0.3e-6
set exact1 [expr {$tau * $ln1000 * 1e6}]
set f [settle [write fo.dat [wave 0.7 0.01 [first_order $tau] [first_order $tau]]]]
check first_order_step {[near [dict get $f ts_step_us] $exact1]} "[dict get $f ts_step_us] vs $exact1"
check first_order_return {[near [dict get $f ts_return_us] $exact1]} \
    "[dict get $f ts_return_us] vs $exact1"

# Coarse steps, 37 to 53 ns: the crossing into the band is interpolated between samples.
set f [settle [write fo_coarse.dat [wave 0.7 0.01 [first_order $tau] [first_order $tau] \
    [grid {37e-9 53e-9 41e-9}]]]]
check first_order_coarse_step {[near [dict get $f ts_step_us] $exact1 0.002]} \
    "[dict get $f ts_step_us] vs $exact1"
check first_order_coarse_return {[near [dict get $f ts_return_us] $exact1 0.002]} \
    "[dict get $f ts_return_us] vs $exact1"

# ---- Unequal edges: the worse one is ts_us, each edge is reported as itself ------------------

set slow [first_order 0.5e-6]
set slow_ts [expr {0.5 * $ln1000}]
set fast_zeta 0.5
set fast_fn 2.2e6
set fast [second_order $fast_zeta $fast_fn]
set fast_ts [exact_ts $fast [envelope_ts $fast_zeta $fast_fn]]
foreach {case v0 dv y1 y2 step_ts return_ts} [list \
        slow_fast 0.7 0.01 $slow $fast $slow_ts $fast_ts \
        fast_slow 1.1 -0.01 $fast $slow $fast_ts $slow_ts] {
    set f [settle [write $case.dat [wave $v0 $dv $y1 $y2]]]
    check ${case}_ts {[near [dict get $f ts_us] $slow_ts]} "ts_us [dict get $f ts_us], slow $slow_ts"
    check ${case}_step {[near [dict get $f ts_step_us] $step_ts]} \
        "ts_step_us [dict get $f ts_step_us], expected $step_ts"
    check ${case}_return {[near [dict get $f ts_return_us] $return_ts]} \
        "ts_return_us [dict get $f ts_return_us], expected $return_ts"
}

# ---- Never settles within its window: ts is the window length, with a note ------------------

set crawl [first_order 5e-6]
set f [settle [write crawl.dat [wave 0.7 0.01 $crawl $crawl]]]
check crawl_runs {[dict get $f rc] == 0} [dict get $f err]
check crawl_step {[near [dict get $f ts_step_us] $w1 1e-5]} "[dict get $f ts_step_us] vs window $w1"
check crawl_return {[near [dict get $f ts_return_us] $w2 1e-5]} "[dict get $f ts_return_us] vs window $w2"
check crawl_ts {[near [dict get $f ts_us] [expr {max($w1, $w2)}] 1e-5]} "ts_us [dict get $f ts_us]"
check crawl_notes {[string match "*note: edge 1 not at rest*note: edge 2 not at rest*" \
    [dict get $f err]]} [dict get $f err]

# ---- No FILE: $SIGNOFF_DIR/settle.dat --------------------------------------------------------

set rows [wave 0.7 0.01 $y $y]
file mkdir [file join [tmpdir] signoff]
file rename [write settle.dat $rows] [file join [tmpdir] signoff settle.dat]
set env(SIGNOFF_DIR) [file join [tmpdir] signoff]
set f [settle]
check signoff_dir_default {[near [dict get $f ts_us] $exact]} "[dict get $f err]"
unset env(SIGNOFF_DIR)
check_fails no_file_no_signoff_dir { run_ok $tclsh $settle }

# ---- Faulty files: exit non-zero, print no ts_us -------------------------------------------

# A row's fields with v(inp) replaced.
proc with_input {row v} { lreplace $row 1 1 $v }

set faults [dict create \
    truncated [write truncated.dat [lmap r $rows {
        if {[lindex $r 0] > $te2 + 7.5e-6} break; set r }]] \
    garbled [write garbled.dat [lreplace $rows 2000 2000 [lreplace [lindex $rows 2000] 2 2 0.70x]]] \
    short_row [write short_row.dat [lreplace $rows 3000 3000 [lrange [lindex $rows 3000] 0 1]]] \
    missing_column [write missing_column.dat $rows {time v(inp) v(o1)}] \
    missing_file [file join [tmpdir] no_such.dat] \
    time_backwards [write backwards.dat [lreplace $rows 1000 1001 [lindex $rows 1001] [lindex $rows 1000]]] \
    few_rows [write few_rows.dat [lmap t [list 0.0 0.5e-6 $t1 [expr {$t1 + $rise}] 8e-6 $t2 \
        [expr {$t2 + $rise}] 24e-6 $tend] { list $t [input 0.7 0.01 $t] [input 0.7 0.01 $t] }]] \
    one_edge [write one_edge.dat [lmap r $rows {
        if {[lindex $r 0] > $t2} { with_input $r 0.71 } else { set r } }]] \
    four_edges [write four_edges.dat [lmap r $rows {
        set t [lindex $r 0]
        if {$t > 25e-6 && $t < 26e-6} { with_input $r 0.71 } else { set r } }]]]
dict for {name path} $faults {
    check_fails $name { run_ok $tclsh $settle $path }
    set f [settle $path]
    check ${name}_no_figure {[dict get $f ts_us] eq "none" && [dict get $f err] ne ""} \
        "stdout has ts_us or stderr is empty"
}

finish
