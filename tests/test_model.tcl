# test_model.tcl - scripts/model.py on loop gains of known H(s), model/tb_gbw.sv on known
# terms, and the whole bench with tests/cases/model_fake_ngspice.tcl as the simulator and the
# faster tests/cases/model_tb_gbw.sv in place of the model's testbench.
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
array set env [list FAKE_LOOPS $loops FAKE_RZ 70e3 FAKE_CZ 0.1e-12 FAKE_MODE ok \
    MODEL_NGSPICE [list $tclsh [file join $root tests cases model_fake_ngspice.tcl]] \
    MODEL_SOURCES $standin SIGNOFF_HEADER $header SIGNOFF_NETLIST $netlist]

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
        gbw_model_mhz} {
    check bench_prints_$name {[dict exists $figures $name]}
}
check bench_fo_exp {[near [dict get $figures fo_exp] 0.5 0.002]}
set fz1_rc [expr {1e-3 / (2 * $pi * 70e3 * 0.1e-12)}]
check bench_fz1_rc {[near [dict get $figures fz1_khz] $fz1_rc 1e-5]}
check bench_agrees {[dict get $figures gbw_err_pct] >= 0 && [dict get $figures gbw_err_pct] < 0.2}
check bench_fo_400p {[near [dict get $figures fo_400p_khz] [expr {2.4e3 * sqrt(30)}] $tol]}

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

# Failed simulations, missing or cut data, no header
foreach mode {error exit1 nodata} {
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
set env(FAKE_RZ) nan
check_fails bench_no_rz { bench_ok }
set env(FAKE_RZ) 70e3
check bench_restored {[dict get [bench] rc] == 0}
unset env(SIGNOFF_HEADER)
check_fails bench_no_header { bench_ok }

finish
