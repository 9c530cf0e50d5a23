# test_model.tcl - scripts/model.py on loop gains of known H(s) and large steps of known slew,
# settling and source law, model/tb_gbw.sv on known terms, and the whole bench with
# tests/cases/model_fake_ngspice.tcl as the simulator and the faster stand-ins
# tests/cases/model_tb_gbw.sv and model_tb_bigstep.sv in place of the model's testbenches.
#
# Sweeps are written as the loop bench writes them (frequency, t, h; 20 points a decade from
# 1 mHz to 1 GHz), t from the thesis form with the o3 pole: a0 (1 + s/wz1) over
# (1 + s/w3)(1 + s/(wo Q) + s^2/wo^2)(1 + s/wp3). Every fitted term must come back within
# 0.5 % (the data carry 11 digits, so an exact fit lands far closer).

source [file join [file dirname [info script]] harness.tcl]

set model [file join $root scripts model.py]
set tclsh [info nameofexecutable]
set pi [expr {acos(-1.0)}]
set tol 0.005

# ---- Complex arithmetic on {re im} -----------------------------------------------------------

proc cmul {a b} {
    lassign $a ar ai; lassign $b br bi
    list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]
}
proc cdiv {a b} {
    lassign $a ar ai; lassign $b br bi
    set d [expr {$br * $br + $bi * $bi}]
    list [expr {($ar * $br + $ai * $bi) / $d}] [expr {($ai * $br - $ar * $bi) / $d}]
}

# ---- Known loops -------------------------------------------------------------------------------

# Terms: adc_db f3db_hz fo_hz q fz1_hz fp3_hz (0: no such term); optional sign (-1 flips t) and
# bump {fn q1 q2}, a resonance that the form cannot follow.
proc hs {terms f} {
    set a [expr {10.0 ** ([dict get $terms adc_db] / 20.0)}]
    set v [list $a 0.0]
    if {[dict get $terms fz1_hz] > 0} {
        set v [cmul $v [list 1.0 [expr {$f / [dict get $terms fz1_hz]}]]]
    }
    set v [cdiv $v [list 1.0 [expr {$f / [dict get $terms f3db_hz]}]]]
    if {[dict get $terms fp3_hz] > 0} {
        set v [cdiv $v [list 1.0 [expr {$f / [dict get $terms fp3_hz]}]]]
    }
    set x [expr {$f / [dict get $terms fo_hz]}]
    set v [cdiv $v [list [expr {1.0 - $x * $x}] [expr {$x / [dict get $terms q]}]]]
    if {[dict exists $terms bump]} {
        lassign [dict get $terms bump] fn q1 q2
        set x [expr {$f / $fn}]
        set v [cmul $v [list [expr {1.0 - $x * $x}] [expr {$x / $q1}]]]
        set v [cdiv $v [list [expr {1.0 - $x * $x}] [expr {$x / $q2}]]]
    }
    if {[dict exists $terms sign]} { set v [lmap x $v { expr {[dict get $terms sign] * $x} }] }
    return $v
}

proc hs_db {terms f} {
    lassign [hs $terms $f] re im
    expr {20.0 * log10(hypot($re, $im))}
}

# The last downward unity crossing: 1000 points a decade, then bisection.
proc exact_gbw {terms} {
    set fc 0
    for {set k 0} {$k < 12000} {incr k} {
        set lo [expr {1e-3 * 10.0 ** ($k / 1000.0)}]
        set hi [expr {1e-3 * 10.0 ** (($k + 1) / 1000.0)}]
        if {[hs_db $terms $lo] > 0 && [hs_db $terms $hi] <= 0} {
            for {set i 0} {$i < 60} {incr i} {
                set mid [expr {sqrt($lo * $hi)}]
                if {[hs_db $terms $mid] > 0} { set lo $mid } else { set hi $mid }
            }
            set fc [expr {sqrt($lo * $hi)}]
        }
    }
    return $fc
}

# Writes the sweep in the loop bench's layout, to fmax; returns the path.
proc write_loop {name terms {fmax 1e9}} {
    set lines [list [format " %-17s %-17s %-17s %-17s %-17s" frequency t t h h]]
    for {set k 0} {$k <= 240} {incr k} {
        set f [expr {1e-3 * 10.0 ** ($k / 20.0)}]
        if {$f > $fmax * 1.0001} break
        set t [hs $terms $f]
        set h [cdiv $t [list [expr {1.0 + [lindex $t 0]}] [lindex $t 1]]]
        lappend lines [format " %.10e %.10e %.10e %.10e %.10e" $f {*}$t {*}$h]
    }
    set path [file join [tmpdir] $name]
    spit $path [join $lines \n]\n
    return $path
}

# One figure of a run's output, or "none".
proc figure {r name} {
    set d [figures [dict get $r out]]
    expr {[dict exists $d $name] ? [dict get $d $name] : "none"}
}

proc near {value expected rel} {
    expr {[string is double -strict $value] && abs($value - $expected) <= $rel * abs($expected)}
}

# Every term of a fit against the known ones.
proc check_terms {prefix figures terms} {
    foreach {name key scale} {adc_db adc_db 1 f3db_hz f3db_hz 1 fo_khz fo_hz 1e-3 q q 1
            fz1_fit_khz fz1_hz 1e-3 fp3_khz fp3_hz 1e-3} {
        set got [expr {[dict exists $figures $name] ? [dict get $figures $name] : "none"}]
        set want [expr {[dict get $terms $key] * $scale}]
        check ${prefix}_$name {[near $got $want $::tol]} "$name = $got, expected $want"
    }
}

# ---- The fit on known H(s) ---------------------------------------------------------------------

# A well-damped pair with the zero and the o3 pole above it, and the underdamped case of design
# review W4 (o3 pole just above fo, zero far out).
set damped {adc_db 96.0 f3db_hz 14.0 fo_hz 2.4e6 q 0.7 fz1_hz 5e6 fp3_hz 8e6}
set peaked {adc_db 100.0 f3db_hz 9.0 fo_hz 3.2e6 q 2.0 fz1_hz 20e6 fp3_hz 4.2e6}

foreach {label terms} [list damped $damped peaked $peaked] {
    set r [run python3 $model fit [write_loop $label.dat $terms]]
    check fit_${label}_runs {[dict get $r rc] == 0} [dict get $r err]
    set figures [figures [dict get $r out]]
    check_terms fit_$label $figures $terms
    check fit_${label}_gbw {[dict exists $figures gbw_tr_mhz]
        && [near [dict get $figures gbw_tr_mhz] [expr {[exact_gbw $terms] * 1e-6}] 0.002]}
}

# No zero in the sweep: the fit drops the zero, which would ride its upper bound, prints it as
# 0 and still finds every other term.
set no_zero [dict replace $damped fz1_hz 0]
set r [run python3 $model fit [write_loop no_zero.dat $no_zero]]
check fit_no_zero_runs {[dict get $r rc] == 0} [dict get $r err]
check_terms fit_no_zero [figures [dict get $r out]] $no_zero

# A loop measured with the wrong sign, a shape the form cannot follow, no file
set flipped [write_loop sign.dat [dict merge $damped {sign -1}]]
set bumped [write_loop bump.dat [dict merge $damped {bump {1e5 0.5 10.0}}]]
check_fails fit_wrong_sign { run_ok python3 $model fit $flipped }
check_fails fit_misfit { run_ok python3 $model fit $bumped }
check_fails fit_no_file { run_ok python3 $model fit [file join [tmpdir] no_such.dat] }

# Truncated: cut inside a row, and cut at a row's end well before the fit band closes
set good [slurp [write_loop good.dat $damped]]
set cut [string range $good 0 [expr {int([string length $good] * 0.6)}]]
spit [file join [tmpdir] cut_row.dat] [string range $cut 0 [string last " " $cut]]
check_fails fit_truncated_row { run_ok python3 $model fit [file join [tmpdir] cut_row.dat] }
check_fails fit_truncated_sweep { run_ok python3 $model fit [write_loop short.dat $damped 1e6] }

# Garbled: a field that is not a number, and a nan
set lines [split $good \n]
set row [lindex $lines 150]
spit [file join [tmpdir] garbled.dat] [join [lreplace $lines 150 150 [string map {e+ x+} $row]] \n]
check_fails fit_garbled { run_ok python3 $model fit [file join [tmpdir] garbled.dat] }
set fields [regexp -all -inline {\S+} $row]
spit [file join [tmpdir] nan.dat] [join [lreplace $lines 150 150 " [join [lreplace $fields 1 1 nan] { }]"] \n]
check_fails fit_nan { run_ok python3 $model fit [file join [tmpdir] nan.dat] }

# ---- The law of fo against C_L -----------------------------------------------------------------

foreach exponent {0.5 1.0} {
    set pairs [lmap {c value} {400p 400e-12 2.2n 2.2e-9 12n 12e-9} {
        format %s=%.10e $c [expr {2.4e6 * (12e-9 / $value) ** $exponent}]
    }]
    set r [run python3 $model law {*}$pairs]
    set got [figure $r fo_exp]
    check law_$exponent {[near $got $exponent 1e-4]} "fo_exp = $got"
}
check_fails law_one_load { run_ok python3 $model law 12n=2.4e6 12n=2.4e6 }

# ---- The comparison: a magnitude, never negative -----------------------------------------------

foreach {label modelled} {low 0.8e6 high 1.2e6} {
    set r [run python3 $model compare $modelled 1e6]
    set got [figure $r gbw_err_pct]
    check compare_$label {[near $got 20.0 1e-6]} "gbw_err_pct = $got"
}
check_fails compare_zero { run_ok python3 $model compare 1e6 0 }
check_fails compare_garbled { run_ok python3 $model compare 1e6 abc }

# ---- The model's testbench (stand-in) ----------------------------------------------------------

set standin [file join $root tests cases model_tb_gbw.sv]
set env(MODEL_SOURCES) $standin
set env(SIGNOFF_DIR) [file join [tmpdir] simulate]
file mkdir $env(SIGNOFF_DIR)
set r [run python3 $model simulate ADC_DB=96 F3DB_HZ=14 FO_HZ=2.4e6 Q=0.7 FZ1_HZ=5e6 FP3_HZ=8e6 \
    CL=12e-9 CL_FIT=12e-9 FO_EXP=0.5]
set got [figure $r gbw_model_mhz]
set gbw_damped [expr {[exact_gbw $damped] * 1e-6}]
check simulate_standin {[near $got $gbw_damped 0.001]} "[dict get $r err] gbw_model_mhz = $got"

# The project's model on the same terms: its own simulated response
unset env(MODEL_SOURCES)
set r [run python3 $model simulate ADC_DB=96 F3DB_HZ=14 FO_HZ=2.4e6 Q=0.7 FZ1_HZ=5e6 FP3_HZ=8e6 \
    CL=12e-9 CL_FIT=12e-9 FO_EXP=0.5]
set got [figure $r gbw_model_mhz]
check simulate_model {[near $got $gbw_damped 0.005]} "[dict get $r err] gbw_model_mhz = $got"

set env(MODEL_SOURCES) [file join [tmpdir] no_such_model.sv]
check_fails simulate_no_source { run_ok python3 $model simulate ADC_DB=96 }

# ---- The large step on known edges -------------------------------------------------------------

# As benches/model_bigstep.sp steps: 0.7 V to 1.1 V at t1 and back at t2, 10 ns edges. out
# leaves at each edge's midpoint, slews at rate (V/s) to within d of the level, then settles
# with time constant tau: 20 to 80 % is all slew, and out is last outside 1 mV at
# (0.4 V - d) / rate + tau ln(d / 1 mV).
set t1 2e-6
set t2 17e-6
set tstop 32e-6
set edge 10e-9

proc edge_out {from to rate d tau dt} {
    set sign [expr {$to > $from ? 1.0 : -1.0}]
    set slew [expr {($sign * ($to - $from) - $d) / $rate}]
    if {$dt <= 0} { return $from }
    if {$dt < $slew} { return [expr {$from + $sign * $rate * $dt}] }
    expr {$to - $sign * $d * exp(-($dt - $slew) / $tau)}
}

proc expected_ts_us {rate d tau} {
    expr {((0.4 - $d) / $rate + $tau * log($d / 1e-3)) * 1e6}
}

# A rising edge under Mf's law as scripts/model.py fits it, wind and rest in V/s and overdrive
# in V: out travels W t - V (u - 1) with u = a tanh(a R t / V + atanh(1/a)), a = sqrt(W/R),
# until it reaches the level at tx. Then it runs past along a half sine of length tb whose
# slope at tx is the law's rate R u^2, so the edge's peak rate is that rate.
proc law_travel {wind rest overdrive t} {
    set a [expr {sqrt($wind / $rest)}]
    set start [expr {0.5 * log((1.0 + 1.0 / $a) / (1.0 - 1.0 / $a))}]
    set u [expr {$a * tanh($a * $rest * $t / $overdrive + $start)}]
    expr {$wind * $t - $overdrive * ($u - 1.0)}
}

proc law_arrival {wind rest overdrive swing} {
    set lo 0.0
    set hi 1e-4
    for {set i 0} {$i < 100} {incr i} {
        set mid [expr {0.5 * ($lo + $hi)}]
        if {[law_travel $wind $rest $overdrive $mid] < $swing} { set lo $mid } else { set hi $mid }
    }
    return $hi
}

# {tx peak_rate overshoot} of a law edge of 0.4 V, kept for each edge since every row needs them
proc law_figures {wind rest overdrive tb} {
    set key [list $wind $rest $overdrive $tb]
    if {[info exists ::law_kept($key)]} { return $::law_kept($key) }
    set tx [law_arrival $wind $rest $overdrive 0.4]
    set a [expr {sqrt($wind / $rest)}]
    set travel [law_travel $wind $rest $overdrive $tx]
    set u [expr {1.0 + ($wind * $tx - $travel) / $overdrive}]
    set rate [expr {$rest * $u * $u}]
    set ::law_kept($key) [list $tx $rate [expr {$rate * $tb / acos(-1.0)}]]
}

proc law_out {from to wind rest overdrive tb dt} {
    lassign [law_figures $wind $rest $overdrive $tb] tx rate peak
    if {$dt <= 0} { return $from }
    if {$dt < $tx} { return [expr {$from + [law_travel $wind $rest $overdrive $dt]}] }
    if {$dt < $tx + $tb} { return [expr {$to + $peak * sin(acos(-1.0) * ($dt - $tx) / $tb)}] }
    return $to
}

# An edge is {rate d tau} or {law wind rest overdrive tb}.
proc edge_at {from to edge dt} {
    if {[lindex $edge 0] eq "law"} { return [law_out $from $to {*}[lrange $edge 1 end] $dt] }
    edge_out $from $to {*}$edge $dt
}

# Rows on a 10 ns grid with the input's corners and midpoints, to tend; each edge as edge_at
# takes it. Returns the path.
proc write_step {name rise fall {tend {}}} {
    global t1 t2 tstop edge
    if {$tend eq ""} { set tend $tstop }
    set te1 [expr {$t1 + $edge / 2}]
    set te2 [expr {$t2 + $edge / 2}]
    set times [list $t1 $te1 [expr {$t1 + $edge}] $t2 $te2 [expr {$t2 + $edge}]]
    for {set k 0} {$k * 10e-9 <= $tend * (1 + 1e-12)} {incr k} { lappend times [expr {$k * 10e-9}] }
    set times [lsort -real -unique [lmap t $times { format %.10e $t }]]
    set lines [list " time v(inp) v(out)"]
    foreach t $times {
        if {$t > $tend * (1 + 1e-12)} continue
        if {$t <= $t1 || $t >= $t2 + $edge} {
            set vin 0.7
        } elseif {$t < $t1 + $edge} {
            set vin [expr {0.7 + 0.4 * ($t - $t1) / $edge}]
        } elseif {$t <= $t2} {
            set vin 1.1
        } else {
            set vin [expr {1.1 - 0.4 * ($t - $t2) / $edge}]
        }
        set top [edge_at 0.7 1.1 $rise [expr {$te2 - $te1}]]
        if {$t < $te2} {
            set vout [edge_at 0.7 1.1 $rise [expr {$t - $te1}]]
        } else {
            set vout [edge_at $top 0.7 $fall [expr {$t - $te2}]]
        }
        lappend lines [format " %.10e %.10e %.10e" $t $vin $vout]
    }
    set path [file join [tmpdir] $name]
    spit $path [join $lines \n]\n
    return $path
}

set rise_edge {0.2e6 0.05 0.6e-6}
set fall_edge {0.4e6 0.05 0.3e-6}
set ts_rise [expected_ts_us {*}$rise_edge]
set ts_fall [expected_ts_us {*}$fall_edge]
set step_file [write_step step.dat $rise_edge $fall_edge]
set r [run python3 $model step $step_file]
check step_runs {[dict get $r rc] == 0} [dict get $r err]
foreach {name want tol} [list sr_rise_vus 0.2 1e-6 sr_fall_vus 0.4 1e-6 ts_rise_us $ts_rise 1e-3 \
        ts_fall_us $ts_fall 1e-3 ts_big_us [expr {max($ts_rise, $ts_fall)}] 1e-3 \
        sr_peak_vus 0.2 1e-3 wind_vus 0.2 1e-3] {
    set got [figure $r $name]
    check step_$name {[near $got $want $tol]} "$name = $got, expected $want"
}
set got [figure $r overshoot_mv]
check step_overshoot_mv {[string is double -strict $got] && $got < 1e-3} "overshoot_mv = $got"

# Mf's law on the rising edge: the fit gives its terms back, and the peak rate, the overshoot,
# the time of the peak and the settling are those of the half sine.
set law {0.4e6 5e3 0.1}
set law_tb 2e-6
set law_file [write_step step_law.dat [list law {*}$law $law_tb] $fall_edge]
lassign [law_figures {*}$law $law_tb] law_tx law_rate law_peak
set r [run python3 $model step $law_file]
check step_law_runs {[dict get $r rc] == 0} [dict get $r err]
foreach {name want tol} [list wind_vus 0.4 0.002 rest_vus 0.005 0.002 overdrive_mv 100 0.002 \
        sr_peak_vus [expr {$law_rate * 1e-6}] 0.01 overshoot_mv [expr {$law_peak * 1e3}] 1e-3 \
        t_peak_us [expr {($law_tx + $law_tb / 2) * 1e6}] 0.005 \
        ts_rise_us [expr {($law_tx + $law_tb - $law_tb / acos(-1.0) * asin(1e-3 / $law_peak)) * 1e6}] 1e-3] {
    set got [figure $r $name]
    check step_law_$name {[near $got $want $tol]} "$name = $got, expected $want"
}

# Truncated: cut inside a row, and cut at a row's end 5 us into the second level
set good [slurp $step_file]
set cut [string range $good 0 [expr {int([string length $good] * 0.8)}]]
spit [file join [tmpdir] step_cut_row.dat] [string range $cut 0 [string last " " $cut]]
check_fails step_truncated_row { run_ok python3 $model step [file join [tmpdir] step_cut_row.dat] }
set short [write_step step_short.dat $rise_edge $fall_edge 22e-6]
check_fails step_truncated_level { run_ok python3 $model step $short }

# An edge that never settles, a garbled field, no file
set slow [write_step step_slow.dat $rise_edge {0.4e6 0.05 3e-6}]
set r [run python3 $model step $slow]
set window [expr {($tstop - $t2 - $edge / 2) * 1e6}]   ;# the fall's window: its edge to the end
check step_unsettled_rc {[dict get $r rc] == 0} "exit status [dict get $r rc]: [dict get $r err]"
check step_unsettled_window {[near [figure $r ts_fall_us] $window 1e-6]} \
    "ts_fall_us = [figure $r ts_fall_us], expected the window, $window us"
check step_unsettled_note {[string match "*does not settle*" [dict get $r err]]} "stderr: [dict get $r err]"
set lines [split $good \n]
spit [file join [tmpdir] step_garbled.dat] [join [lreplace $lines 900 900 [string map {e- x-} [lindex $lines 900]]] \n]
check_fails step_garbled { run_ok python3 $model step [file join [tmpdir] step_garbled.dat] }
check_fails step_no_file { run_ok python3 $model step [file join [tmpdir] no_such_step.dat] }

# ---- The whole bench, with the fake simulator --------------------------------------------------

# fo scales as C_L^-1/2 about 12 nF; every other term is the same at each load.
set loops [file join [tmpdir] loops]
file mkdir $loops
foreach {c value} {400p 400e-12 2.2n 2.2e-9 12n 12e-9} {
    set terms [dict replace $damped fo_hz [expr {2.4e6 * sqrt(12e-9 / $value)}]]
    file rename [write_loop loop_$c.dat $terms] [file join $loops loop_$c.dat]
}
set header [file join [tmpdir] header.spice]
spit $header "* tt cload=12n\n.temp 27\n.param vdd=1.8\n.param cload=12n\n"
set netlist [file join [tmpdir] cells.spice]
spit $netlist ".subckt ota4 vdd vss\n.ends ota4\n"
set step_standin [file join $root tests cases model_tb_bigstep.sv]
array set env [list FAKE_LOOPS $loops FAKE_RZ 70e3 FAKE_CZ 0.1e-12 FAKE_MODE ok \
    FAKE_BIGSTEP $step_file \
    MODEL_NGSPICE [list $tclsh [file join $root tests cases model_fake_ngspice.tcl]] \
    MODEL_SOURCES $standin MODEL_BIGSTEP_SOURCES $step_standin SIGNOFF_HEADER $header \
    SIGNOFF_NETLIST $netlist]

# A fresh run folder each time, as signoff gives.
proc bench {} {
    set ::env(SIGNOFF_DIR) [file join [tmpdir] run[incr ::runs]]
    file mkdir $::env(SIGNOFF_DIR)
    run python3 $::model
}

# As bench, but an error if it exits non-zero: for check_fails.
proc bench_ok {} {
    set r [bench]
    if {[dict get $r rc] != 0} { error "exit [dict get $r rc]: [dict get $r err]" }
    return $r
}

set r [bench]
check bench_runs {[dict get $r rc] == 0} [dict get $r err]
set figures [figures [dict get $r out]]
check_terms bench $figures $damped
foreach name {gbw_err_pct adc_db f3db_hz fo_khz q fz1_khz fz1_fit_khz fp3_khz fo_exp pm_model_deg gbw_tr_mhz
        gbw_model_mhz sr_rise_vus sr_fall_vus sr_rise_model_vus sr_fall_model_vus ts_big_us
        ts_big_model_us ts_big_err_pct overshoot_mv overshoot_model_mv t_peak_us t_peak_model_us
        wind_vus source_rest_ma overdrive_mv} {
    check bench_prints_$name {[dict exists $figures $name]}
}
check bench_fo_exp {[near [dict get $figures fo_exp] 0.5 0.002]}
set fz1_rc [expr {1e-3 / (2 * $pi * 70e3 * 0.1e-12)}]
check bench_fz1_rc {[near [dict get $figures fz1_khz] $fz1_rc 1e-5]}
check bench_agrees {[dict get $figures gbw_err_pct] >= 0 && [dict get $figures gbw_err_pct] < 0.2}
check bench_fo_400p {[near [dict get $figures fo_400p_khz] [expr {2.4e3 * sqrt(30)}] $tol]}

# The stand-in slews at the fitted I/CL to within 20 mV and settles with 0.25 us: its edges
# are the transistors' rates, and its settling time is known.
set ts_big [expr {max($ts_rise, $ts_fall)}]
set ts_model [expr {max([expected_ts_us 0.2e6 0.02 0.25e-6], [expected_ts_us 0.4e6 0.02 0.25e-6])}]
set ts_err [expr {100.0 * abs($ts_model - $ts_big) / $ts_big}]
foreach {name want tol} [list sr_rise_vus 0.2 1e-6 sr_fall_vus 0.4 1e-6 sr_rise_model_vus 0.2 1e-6 \
        sr_fall_model_vus 0.4 1e-6 ts_big_us $ts_big 1e-3 ts_big_model_us $ts_model 1e-3 \
        ts_big_err_pct $ts_err 1e-2] {
    set got [figure $r $name]
    check bench_$name {[near $got $want $tol]} "$name = $got, expected $want"
}

# The decks of benches/ run as they are; each run folder gets only model_run.sp, with the
# header first, then the netlist, the load and the input level (the header has none).
set run400 [file join $env(SIGNOFF_DIR) cload_400p]
set loop_deck [file join $root benches model_loop.sp]
set rc_deck [file join $root benches model_rzcz.sp]
check deck_loop_ran {[string trim [slurp [file join $run400 ran.txt]]] eq $loop_deck}
check deck_rc_ran {[string trim [slurp [file join $env(SIGNOFF_DIR) rzcz ran.txt]]] eq $rc_deck}
check deck_none_written {[lsort [glob -tails -directory $run400 *.sp]] eq {model_run.sp}}
set params [slurp [file join $run400 model_run.sp]]
set includes [regexp -all -inline -line {^\.include (\S+)$} $params]
check deck_order {[lindex $includes 1] eq $header && [lindex $includes 3] eq $netlist
    && [llength $includes] == 4}
check deck_load {[regexp {\.param cload=400p\n\.param vin=0\.9\n$} $params]}
check deck_rc_header {[regexp -all -line {^\.include (\S+)$} \
    [slurp [file join $env(SIGNOFF_DIR) rzcz model_run.sp]]] == 1}
set step_deck [file join $root benches model_bigstep.sp]
set step_run [file join $env(SIGNOFF_DIR) bigstep]
check deck_step_ran {[string trim [slurp [file join $step_run ran.txt]]] eq $step_deck}
set params [slurp [file join $step_run model_run.sp]]
set includes [regexp -all -inline -line {^\.include (\S+)$} $params]
check deck_step_order {[lindex $includes 1] eq $header && [lindex $includes 3] eq $netlist
    && [llength $includes] == 4}
check deck_step_load {[regexp {\.param cload=12n\n$} $params]} $params
check deck_step_ceiling {[regexp -line {^tran 2n \S+ 0 10n$} [slurp $step_deck]]}
check deck_step_threads {[regexp -line {^set num_threads=1$} [slurp $step_deck]]}

set deck [slurp $loop_deck]
check deck_no_core {![regexp {spice/ota4\.spice} $deck]}
check deck_fixture {[regexp -line {^\.include fixture\.sp$} $deck]}
check deck_threads {[regexp -line {^set num_threads=1$} $deck]}

# Rz and Cz in the deck are sized as RZ and CZ of the stage 2 schematic.
proc symbol_sizes {sch name keys} {
    if {![regexp "\\{name=$name\n(\[^\}\]*)\\}" $sch -> body]} { return {} }
    lmap key $keys { expr {[regexp -line "^$key=(\\S+)$" $body -> value] ? $value : "none"} }
}
set stage2 [slurp [file join $root xschem stage2.sch]]
lassign [symbol_sizes $stage2 RZ {W L}] rz_w rz_l
lassign [symbol_sizes $stage2 CZ {W L MF}] cz_w cz_l cz_mf
check deck_rc_rz {[regexp -line "^xrz za zb 0 sky130_fd_pr__res_high_po W=$rz_w L=$rz_l\$" [slurp $rc_deck]]} \
    "schematic RZ W=$rz_w L=$rz_l"
check deck_rc_cz {[regexp -line "^xcz cz 0 sky130_fd_pr__cap_mim_m3_1 W=$cz_w L=$cz_l MF=$cz_mf\$" [slurp $rc_deck]]} \
    "schematic CZ W=$cz_w L=$cz_l MF=$cz_mf"

# A header that sets the input level keeps it.
set level_header [file join [tmpdir] header_vin.spice]
spit $level_header "[slurp $header].param vin=0.7\n"
set env(SIGNOFF_HEADER) $level_header
check bench_header_vin {[dict get [bench] rc] == 0}
set params [slurp [file join $env(SIGNOFF_DIR) cload_400p model_run.sp]]
check deck_header_vin {[regexp {\.param cload=400p\n$} $params]} $params
set env(SIGNOFF_HEADER) $header

# A model 20 % low and 20 % high: testbenches that print a fixed answer
proc fixed_tb {name answer} {
    set params [lmap p {ADC_DB F3DB_HZ FO_HZ Q FZ1_HZ FP3_HZ CL CL_FIT FO_EXP} {
        string cat "  parameter real $p = 1.0;"
    }]
    set path [file join [tmpdir] $name]
    spit $path "module tb_gbw;\n[join $params \n]\n  initial begin \$display(\"gbw_hz = $answer\"); \$display(\"pm_deg = 60.0\"); end\nendmodule\n"
    return $path
}
set gbw_tr [expr {[dict get $figures gbw_tr_mhz] * 1e6}]
foreach {label factor} {low 0.8 high 1.2} {
    set env(MODEL_SOURCES) [fixed_tb tb_$label.sv [format %.9e [expr {$factor * $gbw_tr}]]]
    set got [figure [bench] gbw_err_pct]
    check bench_model_$label {[near $got 20.0 1e-4]} "gbw_err_pct = $got"
}

# A testbench that prints no number, and none at all
set env(MODEL_SOURCES) [fixed_tb tb_nan.sv nan]
check_fails bench_model_nan { bench_ok }
set env(MODEL_SOURCES) [file join [tmpdir] no_such_model.sv]
check_fails bench_model_missing { bench_ok }
set path [file join [tmpdir] tb_no_pm.sv]
spit $path [string map {{ $display("pm_deg = 60.0");} {}} [slurp [fixed_tb tb_pm.sv 1.0e6]]]
set env(MODEL_SOURCES) $path
check_fails bench_model_no_pm { bench_ok }
set env(MODEL_SOURCES) $standin

# The project's model on the fitted currents: it slews at exactly I/CL.
unset env(MODEL_BIGSTEP_SOURCES)
set r [bench]
check bench_step_model_runs {[dict get $r rc] == 0} [dict get $r err]
foreach {name want} {sr_rise_model_vus 0.2 sr_fall_model_vus 0.4} {
    set got [figure $r $name]
    check bench_step_model_$name {[near $got $want 0.002]} "$name = $got, expected $want"
}

# The law reaches the model: Mf's terms as fitted, and the model's own edge runs past.
set env(FAKE_BIGSTEP) $law_file
set r [bench]
check bench_step_law_runs {[dict get $r rc] == 0} [dict get $r err]
foreach {name want} {wind_vus 0.4 source_rest_ma 0.06 overdrive_mv 100} {
    set got [figure $r $name]
    check bench_step_law_$name {[near $got $want 0.002]} "$name = $got, expected $want"
}
set got [figure $r overshoot_model_mv]
check bench_step_law_winds {[string is double -strict $got] && $got > 20} "overshoot_model_mv = $got"
set env(FAKE_BIGSTEP) $step_file
set env(MODEL_BIGSTEP_SOURCES) $step_standin

# A model testbench that writes no step fails the bench; a cut one leaves the model's
# large-step figures out, and the small-signal ones stand
set path [file join [tmpdir] tb_no_step.sv]
spit $path [string map {bigstep_model.dat elsewhere.dat} [slurp $step_standin]]
set env(MODEL_BIGSTEP_SOURCES) $path
check_fails bench_step_model_missing { bench_ok }
set path [file join [tmpdir] tb_cut_step.sv]
spit $path [string map {{T_STOP * (1.0 + 1e-12)} {0.6 * T_STOP}} [slurp $step_standin]]
set env(MODEL_BIGSTEP_SOURCES) $path
set r [bench]
check bench_step_model_truncated_rc {[dict get $r rc] == 0} [dict get $r err]
check bench_step_model_truncated_none {[figure $r ts_big_err_pct] eq "none"} \
    "ts_big_err_pct = [figure $r ts_big_err_pct], expected none"
check bench_step_model_truncated_pm {[figure $r pm_model_deg] ne "none"} "no pm_model_deg"
check bench_step_model_truncated_note {[string match "*not judged*" [dict get $r err]]} [dict get $r err]
set env(MODEL_BIGSTEP_SOURCES) $step_standin

# Failed simulations, missing or cut data, no header
foreach mode {error exit1 nodata nowave} {
    set env(FAKE_MODE) $mode
    check_fails bench_fake_$mode { bench_ok }
}
set env(FAKE_MODE) ok
set keep [slurp [file join $loops loop_2.2n.dat]]
spit [file join $loops loop_2.2n.dat] [string range $keep 0 [expr {[string length $keep] / 2}]]
check_fails bench_truncated_data { bench_ok }
spit [file join $loops loop_2.2n.dat] [string map {e-0 x-0} $keep]
check_fails bench_garbled_data { bench_ok }
spit [file join $loops loop_2.2n.dat] $keep
foreach {label path} [list row [file join [tmpdir] step_cut_row.dat] level $short \
        garbled [file join [tmpdir] step_garbled.dat]] {
    set env(FAKE_BIGSTEP) $path
    check_fails bench_step_$label { bench_ok }
}
set env(FAKE_BIGSTEP) $step_file
set env(FAKE_RZ) nan
check_fails bench_no_rz { bench_ok }
set env(FAKE_RZ) 70e3
check bench_restored {[dict get [bench] rc] == 0}
unset env(SIGNOFF_HEADER)
check_fails bench_no_header { bench_ok }

finish
