# test_trim.tcl - scripts/trim.tcl: the code search on known tables, and the bench run end to
# end with tests/cases/fake_ngspice.tcl as the simulator.

source [file join [file dirname [info script]] harness.tcl]
source [file join $root scripts trim.tcl]

set trim [file join $root scripts trim.tcl]
set tclsh [info nameofexecutable]
set all [trim::codes "-31 31"]

# vos(level, k) = a(level) + k * lsb(level), a and lsb given at 0.7, 0.9 and 1.1 V.
proc linear {a lsb codes} {
    set table {}
    foreach level {0.7 0.9 1.1} al $a ll $lsb {
        foreach k $codes { dict set table "$level $k" [expr {$al + $k * $ll}] }
    }
    return $table
}

# The choice by brute force: every code's worst |vos|, sorted by worst, then |code|, then
# positive first. Returns {code worst}.
proc brute {table codes {levels {0.7 0.9 1.1}}} {
    set rows [lmap k $codes {
        list [tcl::mathfunc::max {*}[lmap l $levels { expr {abs([dict get $table "$l $k"])} }]] \
            [expr {abs($k)}] [expr {$k < 0}] $k
    }]
    set first [lindex [lsort -real -index 0 [lsort -integer -index 1 \
        [lsort -integer -index 2 $rows]]] 0]
    list [lindex $first 3] [lindex $first 0]
}

proc near {x ref tol} { expr {[string is double -strict $x] && abs($x - $ref) <= $tol} }

# ---- The search on known tables ------------------------------------------------------------

set lsb [list [expr {0.394e-3 * 1.015}] 0.394e-3 [expr {0.394e-3 * 0.985}]]
foreach {case a} {
    plus {5.2e-3 5.0e-3 4.7e-3}
    minus {-4.6e-3 -5.1e-3 -5.5e-3}
} {
    set table [linear $a $lsb $all]
    lassign [brute $table $all] code worst
    set got [trim::choose $table $all]
    check choose_${case}_code {[dict get $got code] == $code} "code [dict get $got code], expected $code"
    check choose_${case}_worst {[near [dict get $got worst] $worst 1e-12]} \
        "worst [dict get $got worst], expected $worst"
}

# Offsets spread over the levels: the best code at 0.9 V alone is not the minimax code.
set table [linear {6.0e-3 5.0e-3 3.0e-3} {0.394e-3 0.394e-3 0.394e-3} $all]
lassign [brute $table $all] code worst
lassign [brute $table $all 0.9] code09
check spread_table_differs {$code != $code09} "minimax $code, 0.9 V alone $code09"
check choose_minimax {[dict get [trim::choose $table $all] code] == $code} \
    "code [dict get [trim::choose $table $all] code], minimax $code, 0.9 V alone $code09"

# Ties: the smaller |code| wins, then the positive code (steps of 2^-10 V, exact in binary).
set table [linear {-0.00244140625 -0.00244140625 -0.00244140625} \
    {0.0009765625 0.0009765625 0.0009765625} $all]
check tie_smaller_magnitude {[dict get [trim::choose $table $all] code] == 2}
set table {}
foreach level {0.7 0.9 1.1} {
    foreach k $all { dict set table "$level $k" [expr {(abs($k) - 2) * 1e-3}] }
}
check tie_positive {[dict get [trim::choose $table $all] code] == 2}
check_fails choose_missing_pair { trim::choose [dict remove $table "1.1 7"] $all }

# ---- The search against brute force ------------------------------------------------------

# A simulator stand-in that answers from a table and counts the codes asked for.
proc from_table {codes} {
    global search_table asked
    set out {}
    foreach k $codes {
        lappend asked $k
        foreach level {0.7 0.9 1.1} { dict set out "$level $k" [dict get $search_table "$level $k"] }
    }
    return $out
}
proc bent {a lsb cube codes} {
    set table {}
    foreach level {0.7 0.9 1.1} al $a ll $lsb {
        foreach k $codes { dict set table "$level $k" [expr {$al + $k * $ll + $cube * $k * $k * $k}] }
    }
    return $table
}
foreach {case table} [list \
    plus [linear {5.2e-3 5.0e-3 4.7e-3} $lsb $all] \
    minus [linear {-4.6e-3 -5.1e-3 -5.5e-3} $lsb $all] \
    spread [linear {6.0e-3 5.0e-3 3.0e-3} {0.394e-3 0.394e-3 0.394e-3} $all] \
    end_of_range [linear {20e-3 20e-3 20e-3} $lsb $all] \
    bent [bent {2.0e-3 1.0e-3 0.0} $lsb 2e-7 $all] \
    tie [linear {-0.00244140625 -0.00244140625 -0.00244140625} {0.0009765625 0.0009765625 0.0009765625} $all]] {
    set search_table $table
    set asked {}
    lassign [brute $table $all] code worst
    lassign [trim::search from_table $all] got
    check search_${case}_code {[dict get $got code] == $code} "code [dict get $got code], expected $code"
    check search_${case}_points {[llength $asked] <= 20 && [llength $asked] == [llength [lsort -unique $asked]]} \
        "asked for $asked"
}
set search_table [linear {5.2e-3 5.0e-3 4.7e-3} $lsb $all]
set narrow [trim::codes "-5 20"]
lassign [brute $search_table $narrow] code
lassign [trim::search from_table $narrow] got
check search_narrowed_code {[dict get $got code] == $code} "code [dict get $got code], expected $code"

# ---- Pins, codes and the simulator's messages ----------------------------------------------

check pins_minus5 {[trim::pins -5 1.8] eq {vts 1.8 vt4 0 vt3 0 vt2 1.8 vt1 0 vt0 1.8}} [trim::pins -5 1.8]
check pins_plus18 {[trim::pins 18 1.62] eq {vts 0 vt4 1.62 vt3 0 vt2 0 vt1 1.62 vt0 0}} [trim::pins 18 1.62]
check pins_zero {[trim::pins 0 1.8] eq {vts 0 vt4 0 vt3 0 vt2 0 vt1 0 vt0 0}} [trim::pins 0 1.8]
check codes_all {[llength $all] == 63 && [lindex $all 0] == -31 && [lindex $all end] == 31}
check_fails codes_without_zero { trim::codes "1 5" }
check_fails codes_out_of_range { trim::codes "-40 3" }
foreach message {
    "Warning: No convergence in the operating point"
    "singular matrix: check node out"
    "doAnalyses: TRAN:  Timestep too small"
    "Simulation(s) aborted"
    "Iteration limit reached"
    "Error on line 12"
} {
    check_fails parse_[lindex [split $message] end] { trim::parse "TRIMRES 0.9 0 1e-3\n$message\n" }
}
check parse_value {[dict get [trim::parse "x\n TRIMRES 0.7 -3 -1.5e-04 \n"] "0.7 -3"] == -1.5e-4}
check_fails parse_not_a_number { trim::parse "TRIMRES 0.7 -3 \$&vos\n" }

# ---- End to end, with the fake simulator ---------------------------------------------------

unset -nocomplain env(TRIM_CODES) env(FAKE_MODE)
set tmp [tmpdir]
spit [file join $tmp header.spice] ".param vdd=1.8\n.temp 27\n"
spit [file join $tmp cells.spice] "* leaf cells\n"
array set env [list \
    SIGNOFF_HEADER [file join $tmp header.spice] SIGNOFF_NETLIST [file join $tmp cells.spice] \
    SIGNOFF_DIR [file join $tmp run] SIGNOFF_VDD 1.8 SIGNOFF_TEMP 27 SIGNOFF_CORNER tt \
    SIGNOFF_SEED 1 TRIM_FIXTURE [file join $root tests cases trim_fixture.sp] \
    TRIM_NGSPICE [list $tclsh [file join $root tests cases fake_ngspice.tcl]]]

# Runs trim.tcl with the fake giving a + k * lsb; returns its figures, with its exit status
# as rc and its stderr as err.
proc trim_run {a lsb} {
    set ::env(FAKE_OFFSET) $a
    set ::env(FAKE_LSB) $lsb
    set r [run $::tclsh $::trim]
    set f [dict create code none vos_abs_mv none vos_search_mv none vos07_mv none vos09_mv none \
        vos11_mv none vos07_rest_mv none vos09_rest_mv none vos11_rest_mv none rest_pp_uv none \
        vos_raw_mv none]
    dict set f rc [dict get $r rc]
    dict set f err [dict get $r err]
    return [dict merge $f [figures [dict get $r out]]]
}

set a {5.2e-3 5.0e-3 4.7e-3}
set table [linear $a $lsb $all]
lassign [brute $table $all] code worst
set f [trim_run $a $lsb]
check e2e_runs {[dict get $f rc] == 0} [dict get $f err]
check e2e_code {[dict get $f code] == $code} "code [dict get $f code], expected $code"
check e2e_worst {[near [dict get $f vos_abs_mv] [expr {$worst * 1e3}] 1e-4]} \
    "vos_abs_mv [dict get $f vos_abs_mv], expected [expr {$worst * 1e3}]"
check e2e_search_worst {[near [dict get $f vos_search_mv] [expr {$worst * 1e3}] 1e-4]} \
    "vos_search_mv [dict get $f vos_search_mv], expected [expr {$worst * 1e3}]"
check e2e_rest_pp {[near [dict get $f rest_pp_uv] 0 1e-9]} "rest_pp_uv [dict get $f rest_pp_uv]"
foreach level {0.7 0.9 1.1} name {vos07_mv vos09_mv vos11_mv} {
    set want [expr {[dict get $table "$level $code"] * 1e3}]
    check e2e_$name {[near [dict get $f $name] $want 1e-4]} "[dict get $f $name], expected $want"
}
check e2e_raw {[near [dict get $f vos_raw_mv] 5.0 1e-4]} "vos_raw_mv [dict get $f vos_raw_mv]"

# A deck of the search holds signoff's header and netlist, the buffer and the fixture.
proc check_deck_sources {prefix deck} {
    global env root
    foreach {name include} [list \
            header $env(SIGNOFF_HEADER) netlist $env(SIGNOFF_NETLIST) \
            refbuf [file join $root spice refbuf.spice]] {
        check ${prefix}_includes_$name {[string first ".include $include\n" $deck] >= 0} \
            "no .include $include"
    }
    check ${prefix}_fixture {[string first [slurp $env(TRIM_FIXTURE)] $deck] >= 0}
}

set deck [slurp [file join $tmp run trim1.sp]]
check_deck_sources deck $deck
check deck_threads {[regexp -line {^set num_threads=1$} $deck]}
check deck_first_points {[llength [regexp -all -inline -line {^op$} $deck]] == 9}
check log_written {[file isfile [file join $tmp run trim1.log]]}
set points 0
foreach path [glob [file join $tmp run trim*.sp]] {
    incr points [llength [regexp -all -inline -line {^op$} [slurp $path]]]
}
check search_points {$points <= 45} "$points operating points"

# The sign: k > 0 raises vos, so a negative offset is trimmed by a positive code.
foreach {case a0 want} {negative -5e-3 13 positive 5e-3 -13} {
    set f [trim_run [list $a0 $a0 $a0] {0.394e-3 0.394e-3 0.394e-3}]
    check sign_${case}_offset {[dict get $f code] == $want} "code [dict get $f code], expected $want"
    check sign_${case}_vos {[near [dict get $f vos09_mv] [expr {$a0 * 1e3 + $want * 0.394}] 1e-4]} \
        "vos09_mv [dict get $f vos09_mv]"
}

# A narrowed range and another supply: the same choice from fewer points.
set env(TRIM_CODES) "-20 3"
set env(SIGNOFF_VDD) 1.62
set f [trim_run {5.2e-3 5.0e-3 4.7e-3} $lsb]
check narrowed_code {[dict get $f code] == $code} "code [dict get $f code], expected $code: [dict get $f err]"
set outside {}
foreach path [glob [file join $tmp run trim*.sp]] {
    foreach {- k} [regexp -all -inline -line {TRIMRES \S+ (-?\d+) } [slurp $path]] {
        if {$k < -20 || $k > 3} { lappend outside $k }
    }
}
check narrowed_inside {![llength $outside]} "codes outside -20..3: $outside"
unset env(TRIM_CODES)
set env(SIGNOFF_VDD) 1.8

# ---- The confirmation at rest --------------------------------------------------------------

set f [trim_run {5.2e-3 5.0e-3 4.7e-3} $lsb]
check confirm_runs {[dict get $f rc] == 0} [dict get $f err]
set deck [slurp [file join $tmp run confirm.sp]]
check_deck_sources confirm $deck
check confirm_load {[regexp -line {^cl out lx 12n$} $deck] && [regexp -line {^rl lx 0 0.05$} $deck]}
check confirm_no_op {![regexp -line {^op$} $deck]}
check confirm_one_transient {[llength [regexp -all -inline -line {^tran } $deck]] == 1
    && [regexp -line {^tran 10n 50u 0 10n uic$} $deck]}
check confirm_supply_ramp {[regexp -line {^alter @vdd\[pwl\] = \[ 0 0 2u 1.8 \]$} $deck]}
check confirm_levels {[regexp -line \
    {^alter @vinp\[pwl\] = \[ 0 0.7 20u 0.7 20.01u 0.9 35u 0.9 35.01u 1.1 50u 1.1 \]$} $deck]
    && ![regexp -line {^alter vinp dc} $deck]}
check confirm_windows {[regexp -all -inline -line {^meas tran rest_vos\d avg vos from=\S+ to=\S+$} $deck]
    eq [list {meas tran rest_vos1 avg vos from=15u to=20u} {meas tran rest_vos2 avg vos from=30u to=35u} \
        {meas tran rest_vos3 avg vos from=45u to=50u}]}
check confirm_own_measures {[llength [lsort -unique [regexp -all -inline {rest_vos\d} $deck]]] == 3}

# Pins at logic 1 ramp with the supply; pins at 0 stay at 0.
set deck [trim::confirm_deck title {} "* circuit" -5 1.62]
set pins [join {
    {alter @vts[pwl] = [ 0 0 2u 1.62 ]} {alter vt4 dc = 0} {alter vt3 dc = 0}
    {alter @vt2[pwl] = [ 0 0 2u 1.62 ]} {alter vt1 dc = 0} {alter @vt0[pwl] = [ 0 0 2u 1.62 ]}
} \n]
check confirm_pins {[string first $pins $deck] >= 0} $deck

# The row reads the figure at rest, not the searched one: the fake's transient lands 0.3 mV
# above its operating point at every level.
set a {5.2e-3 5.0e-3 4.7e-3}
set table [linear $a $lsb $all]
lassign [brute $table $all] code worst
set env(FAKE_REST_SHIFT) 0.3e-3
set f [trim_run $a $lsb]
set rest_worst 0.0
foreach level {0.7 0.9 1.1} name {vos07 vos09 vos11} {
    set op [expr {[dict get $table "$level $code"] * 1e3}]
    set at_rest [expr {$op + 0.3}]
    set rest_worst [expr {max($rest_worst, abs($at_rest))}]
    check shifted_${name}_mv {[near [dict get $f ${name}_mv] $op 1e-4]} "[dict get $f ${name}_mv], expected $op"
    check shifted_${name}_rest_mv {[near [dict get $f ${name}_rest_mv] $at_rest 1e-4]} \
        "[dict get $f ${name}_rest_mv], expected $at_rest"
}
check shifted_code {[dict get $f code] == $code} "code [dict get $f code], expected $code"
check shifted_abs {[near [dict get $f vos_abs_mv] $rest_worst 1e-4]} \
    "vos_abs_mv [dict get $f vos_abs_mv], expected $rest_worst"
check shifted_search {[near [dict get $f vos_search_mv] [expr {$worst * 1e3}] 1e-4]} \
    "vos_search_mv [dict get $f vos_search_mv], expected [expr {$worst * 1e3}]"
unset env(FAKE_REST_SHIFT)

# Movement at rest: 4 uV is read and printed, 20 uV is not at rest and fails.
set env(FAKE_REST_PP) 4e-6
set f [trim_run $a $lsb]
check rest_pp_printed {[dict get $f rc] == 0 && [near [dict get $f rest_pp_uv] 4.0 1e-3]} \
    "rc [dict get $f rc], rest_pp_uv [dict get $f rest_pp_uv]: [dict get $f err]"
set env(FAKE_REST_PP) 20e-6
check_fails rest_moving { run_ok $tclsh $trim }
unset env(FAKE_REST_PP)

# A reading at rest that is missing or not a number, and a transient that stops
foreach mode {restomit restgarble tranfail} {
    set env(FAKE_MODE) $mode
    set r [run $tclsh $trim]
    check confirm_$mode {[dict get $r rc] != 0 && ![regexp -line {^vos_abs_mv = } [dict get $r out]]} \
        "rc [dict get $r rc]: [dict get $r out]"
}
unset env(FAKE_MODE)

# ngspice's own output of a confirmation (tests/cases/trim_confirm.log)
set rest [trim::parse_rest [slurp [file join $root tests cases trim_confirm.log]]]
check parse_rest_levels {[lsort [dict keys $rest]] eq {0.7 0.9 1.1}}
check parse_rest_value {[near [lindex [dict get $rest 0.9] 0] -2.79342e-5 1e-10]} [dict get $rest 0.9]
check_fails parse_rest_missing { trim::parse_rest "TRIMREST 0.7 -4 -2.5e-4 1e-10\nTRIMREST 1.1 -4 -1.2e-4 1e-10\n" }
check_fails parse_rest_one_number { trim::parse_rest "TRIMREST 0.7 -4 -2.5e-4\nTRIMREST 0.9 -4 1e-4 0\nTRIMREST 1.1 -4 1e-4 0\n" }

# The confirmation deck in ngspice itself, on the ideal buffer of tests/cases/trim_fixture.sp
# (5 mV offset, 0.394 mV step): code -13 leaves 5 - 13 x 0.394 = -0.122 mV at every level.
set real [file join $tmp real]
file mkdir $real
set circuit [slurp [file join $root tests cases trim_fixture.sp]]
set saved [pwd]
cd $real
if {[catch {trim::confirm title [list $env(SIGNOFF_HEADER)] $circuit 1.8 ngspice -13} rest]} {
    check confirm_ngspice 0 $rest
} else {
    check confirm_ngspice {[lsort [dict keys $rest]] eq {0.7 0.9 1.1}} $rest
    dict for {level values} $rest {
        check confirm_ngspice_[string map {. {}} $level] {[near [lindex $values 0] -0.122e-3 1e-7]} $values
    }
}
cd $saved

# Failed simulations.
foreach mode {exit1 noconv error omit garble} {
    set env(FAKE_MODE) $mode
    check_fails sim_$mode { run_ok $tclsh $trim }
}
unset env(FAKE_MODE)
set env(TRIM_NGSPICE) [file join $tmp no_such_simulator]
check_fails sim_missing { run_ok $tclsh $trim }
set env(TRIM_NGSPICE) [list $tclsh [file join $root tests cases fake_ngspice.tcl]]
unset env(SIGNOFF_DIR)
check_fails env_missing { run_ok $tclsh $trim }

finish
