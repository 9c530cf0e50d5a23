# test_ripple.tcl - scripts/ripple.tcl on large steps of known ripple, settling and error

source [file join [file dirname [info script]] harness.tcl]

set ripple [file join $root scripts ripple.tcl]
set tclsh [info nameofexecutable]

set t1 5e-6
set t2 35e-6
set tend 65e-6
set rise 10e-9
set te1 [expr {$t1 + $rise / 2}]
set te2 [expr {$t2 + $rise / 2}]
set band 1e-3
set w1 [expr {($te2 - 0.1e-6 - $te1) * 1e6}]
set w2 [expr {($tend - $te2) * 1e6}]

# Time points: the input's corners as ngspice's breakpoints, then the steps over and over.
# Each is rounded as the file will print it, so that a step landing on a corner is one row.
proc grid {steps} {
    global t1 t2 tend rise
    set ts [list 0.0 $t1 [expr {$t1 + $rise}] $t2 [expr {$t2 + $rise}] $tend]
    set t 0.0
    for {set i 0} {$t < $tend} {incr i} {
        lappend ts $t
        set t [expr {$t + [lindex $steps [expr {$i % [llength $steps]}]]}]
    }
    lsort -real -unique [lmap t $ts { format %.10e $t }]
}
set fine [grid {2e-9 1.3e-9 1.7e-9 0.9e-9 1.9e-9}]
set coarse [grid {10e-9 7e-9 4e-9 9e-9 5e-9}]

proc input {v0 v1 t} {
    global t1 t2 rise
    if {$t <= $t1 || $t >= $t2 + $rise} { return $v0 }
    if {$t < $t1 + $rise} { return [expr {$v0 + ($v1 - $v0) * ($t - $t1) / $rise}] }
    if {$t <= $t2} { return $v1 }
    expr {$v1 + ($v0 - $v1) * ($t - $t2) / $rise}
}

# A level as a dict: response y from the edge's 50 % time, error e (V) against the input,
# and a sine of amplitude a (V) and frequency f on top
proc level {tau e a {f 1e6}} {
    dict create y [first_order $tau] e $e a $a f $f
}

# Rows {t v(inp) v(out)}: the input goes v0 -> v1 -> v0, the output follows the first edge
# with level l1 and the return with l2. Before the first edge it rests at l2's level.
proc wave {v0 v1 l1 l2 grid} {
    global te1 te2
    set pi [expr {acos(-1.0)}]
    set start [expr {$v0 + [dict get $l2 e]}]
    set top [expr {$v1 + [dict get $l1 e]}]
    lmap t $grid {
        set out $start
        if {$t > $te1} {
            set out [expr {$out + ($top - $start) * [{*}[dict get $l1 y] [expr {$t - $te1}]]}]
        }
        if {$t > $te2} {
            set out [expr {$out + ($start - $top) * [{*}[dict get $l2 y] [expr {$t - $te2}]]}]
        }
        set l [expr {$t > $te2 ? $l2 : $l1}]
        set out [expr {$out + [dict get $l a] * sin(2 * $pi * [dict get $l f] * $t)}]
        list $t [input $v0 $v1 $t] $out
    }
}

set names {ripple_uv ripple_rise_uv ripple_fall_uv ts_big_us ts_rise_us ts_fall_us
    err_big_mv err_rise_mv err_fall_mv}

# Runs ripple.tcl; returns its figures ("none" for one it does not print), with its exit
# status as rc and its stderr as err
proc ripple {args} {
    set r [run $::tclsh $::ripple {*}$args]
    set f {}
    foreach name $::names { dict set f $name none }
    dict set f rc [dict get $r rc]
    dict set f err [dict get $r err]
    dict merge $f [figures [dict get $r out]]
}

proc near {x ref rel} {
    expr {[string is double -strict $x] && abs($x - $ref) <= $rel * abs($ref)}
}

# First-order settling into the band: tau ln(step / band), in us
proc exact_ts {tau step} {
    expr {$tau * log(abs($step) / $::band) * 1e6}
}

# ---- A flat line with a 20 MHz sine on each level ---------------------------------------

set l1 [level 0.2e-6 0.0 25e-6 20e6]
set l2 [level 0.2e-6 0.0 40e-6 20e6]
set f [ripple [write sine.dat [wave 0.7 1.1 $l1 $l2 $fine]]]
check sine_runs {[dict get $f rc] == 0 && [dict get $f err] eq ""} [dict get $f err]
check sine_rise {[near [dict get $f ripple_rise_uv] 50.0 0.02]} "ripple_rise_uv [dict get $f ripple_rise_uv]"
check sine_fall {[near [dict get $f ripple_fall_uv] 80.0 0.02]} "ripple_fall_uv [dict get $f ripple_fall_uv]"
check sine_worst {[near [dict get $f ripple_uv] 80.0 0.02]} "ripple_uv [dict get $f ripple_uv]"
check sine_no_error {[dict get $f err_big_mv] < 1e-3} "err_big_mv [dict get $f err_big_mv]"

# With no sine the resting line reads flat
set quiet [level 0.2e-6 0.0 0.0]
set f [ripple [write flat.dat [wave 0.7 1.1 $quiet $quiet $fine]]]
check flat_ripple {[dict get $f ripple_uv] < 1e-3} "ripple_uv [dict get $f ripple_uv]"

# ---- Exponential settling: ts = tau ln(400 mV / 1 mV) -------------------------------------

foreach tau {1e-6 2e-6} {
    set l [level $tau 0.0 0.0]
    set exact [exact_ts $tau 0.4]
    set f [ripple [write exp_$tau.dat [wave 0.7 1.1 $l $l $coarse]]]
    set case exp_[expr {round($tau * 1e6)}]us
    foreach name {ts_rise_us ts_fall_us ts_big_us} {
        check ${case}_$name {[near [dict get $f $name] $exact 0.02]} "$name [dict get $f $name], exact $exact"
    }
}

# ---- Unequal edges: each figure takes its own worse edge, in either order -----------------

# One edge is slow, rings more and rests off by 0.3 mV; the other is fast, quiet and close.
set slow [level 1.5e-6 0.3e-3 40e-6]
set fast [level 0.5e-6 -0.1e-3 10e-6]
foreach {case v0 v1 l1 l2 worse} [list \
        rise_worse 0.7 1.1 $slow $fast rise \
        fall_worse 0.7 1.1 $fast $slow fall \
        fall_first 1.1 0.7 $slow $fast fall] {
    set f [ripple [write $case.dat [wave $v0 $v1 $l1 $l2 $coarse]]]
    check ${case}_runs {[dict get $f rc] == 0} [dict get $f err]
    set other [expr {$worse eq "rise" ? "fall" : "rise"}]
    # the first edge moves between l2's and l1's levels, the return back
    set step1 [expr {$v1 + [dict get $l1 e] - $v0 - [dict get $l2 e]}]
    set want(ripple_$worse) 80.0
    set want(ripple_$other) 20.0
    set want(ts_$worse) [exact_ts [lindex [dict get $slow y] end] $step1]
    set want(ts_$other) [exact_ts [lindex [dict get $fast y] end] $step1]
    set want(err_$worse) 0.3
    set want(err_$other) 0.1
    foreach {name key rel} {
        ripple_uv ripple_$worse 0.01  ripple_rise_uv ripple_rise 0.01  ripple_fall_uv ripple_fall 0.01
        ts_big_us ts_$worse 0.02  ts_rise_us ts_rise 0.02  ts_fall_us ts_fall 0.02
        err_big_mv err_$worse 0.01  err_rise_mv err_rise 0.01  err_fall_mv err_fall 0.01
    } {
        set key [subst $key]
        check ${case}_$name {[near [dict get $f $name] $want($key) $rel]} \
            "$name [dict get $f $name], expected $want($key)"
    }
}

# ---- A level that never settles: ts is its window, with a note ---------------------------

set crawl [level 8e-6 0.0 0.0]
set f [ripple [write crawl.dat [wave 0.7 1.1 $crawl $crawl $coarse]]]
check crawl_runs {[dict get $f rc] == 0} [dict get $f err]
check crawl_rise {[near [dict get $f ts_rise_us] $w1 1e-6]} "ts_rise_us [dict get $f ts_rise_us], window $w1"
check crawl_fall {[near [dict get $f ts_fall_us] $w2 1e-6]} "ts_fall_us [dict get $f ts_fall_us], window $w2"
check crawl_notes {[string match "*note: the rise edge*note: the fall edge*" [dict get $f err]]} \
    [dict get $f err]

# ---- No FILE: $SIGNOFF_DIR/bigstep.dat ---------------------------------------------------

set rows [wave 0.7 1.1 $slow $fast $coarse]
file mkdir [file join [tmpdir] signoff]
file rename [write bigstep.dat $rows] [file join [tmpdir] signoff bigstep.dat]
set env(SIGNOFF_DIR) [file join [tmpdir] signoff]
set f [ripple]
check signoff_dir_default {[near [dict get $f err_rise_mv] 0.3 0.01]} [dict get $f err]
unset env(SIGNOFF_DIR)
check_fails no_file_no_signoff_dir { run_ok $tclsh $ripple }

# ---- Faulty files: exit non-zero, print no figure ---------------------------------------

set cut [lmap r $rows { if {[lindex $r 0] > 45e-6} break; set r }]
set half_line [write half_line.dat $rows]
set text [slurp $half_line]
spit $half_line [string range $text 0 [expr {[string length $text] * 6 / 10}]]
set empty [file join [tmpdir] empty.dat]
spit $empty ""
set faults [dict create \
    truncated [write truncated.dat $cut] \
    half_line $half_line \
    garbled [write garbled.dat [lreplace $rows 3000 3000 [lreplace [lindex $rows 3000] 2 2 0.70x]]] \
    short_row [write short_row.dat [lreplace $rows 4000 4000 [lrange [lindex $rows 4000] 0 1]]] \
    missing_column [write missing_column.dat $rows {time v(inp) v(o1)}] \
    missing_file [file join [tmpdir] no_such.dat] \
    empty $empty \
    time_backwards [write backwards.dat [lreplace $rows 1000 1001 [lindex $rows 1001] [lindex $rows 1000]]] \
    few_rows [write few_rows.dat [lrange $rows 0 50]] \
    one_edge [write one_edge.dat [lmap r $rows {
        if {[lindex $r 0] > $t2} { lreplace $r 1 1 1.1 } else { set r } }]] \
    no_edge [write no_edge.dat [lmap r $rows { lreplace $r 1 1 0.7 }]]]
dict for {name path} $faults {
    check_fails $name { run_ok $tclsh $ripple $path }
    set f [ripple $path]
    set printed [lmap n $names { if {[dict get $f $n] eq "none"} continue; set n }]
    check ${name}_no_figure {![llength $printed] && [dict get $f err] ne ""} \
        "stdout has $printed or stderr is empty"
}

finish
