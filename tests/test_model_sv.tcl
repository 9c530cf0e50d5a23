# test_model_sv.tcl - model/refbuf.sv and its two benches under Icarus

source [file join [file dirname [info script]] harness.tcl]

set model [file join $root model refbuf.sv]

# Compiles and runs a list of jobs {name top sources overrides}, four simulations at a time.
# Returns a dict of name to a run dict; rc is -1 when iverilog or vvp could not run or the
# compile failed.
proc simulate {jobs} {
    set results {}
    set compiled {}
    foreach job $jobs {
        lassign $job name top sources overrides
        set vvp [file join [tmpdir] $name.vvp]
        set defs [lmap o $overrides { string cat -P $top . $o }]
        set r [run iverilog -g2012 -o $vvp {*}$defs {*}$sources]
        if {[dict get $r rc] == 0} {
            lappend compiled $name $vvp
        } else {
            dict set results $name [dict create rc -1 out "" \
                err "iverilog: [dict get $r rc] [dict get $r out] [dict get $r err]"]
        }
    }
    for {set i 0} {$i < [llength $compiled]} {incr i 8} {
        set running {}
        foreach {name vvp} [lrange $compiled $i [expr {$i + 7}]] {
            if {[catch {open |[list vvp -n $vvp 2>@1]} ch]} {
                dict set results $name [dict create rc -1 out "" err $ch]
            } else {
                lappend running $name $ch
            }
        }
        foreach {name ch} $running {
            set out [read $ch]
            set rc 0
            if {[catch {close $ch} msg opts]} {
                set code [dict get $opts -errorcode]
                set rc [expr {[lindex $code 0] eq "CHILDSTATUS" ? [lindex $code 2] : -1}]
            }
            dict set results $name [dict create rc $rc out $out err ""]
        }
    }
    return $results
}

# RESULT line of a tb_refbuf run as {passed failed}, or {} when there is none
proc result {text} {
    if {[regexp -line {^RESULT (\d+) (\d+)$} $text -> p n]} { return [list $p $n] }
    return {}
}

set refbuf_sources [list $model [file join $root model tb_refbuf.sv]]
set gbw_sources [list $model [file join $root model tb_gbw.sv]]

# ---- tb_refbuf: the model as written, wrong parameters, planted slips -------------------

set jobs [list [list right tb_refbuf $refbuf_sources {}]]

# a factor of 2 or a swapped sign
set wrong {
    pole_fp3_double      POLE_FP3_HZ=3e6
    pole_f3db_double     POLE_F3DB_HZ=200
    pair_q_double        PAIR_Q=4
    pair_fo_half         PAIR_FO_HZ=1e6
    pair_zero_sign       PAIR_FZ1_HZ=-10e6
    load_exp_double      LOAD_FO_EXP=1
    lsb_sign             LSB_MV=-0.4
    vos0_double          VOS0_MV=3
    clamp_high_double    VOUT_MAX=3.4
    source_double        SLEW_SOURCE_MA=6
    sink_double          SLEW_SINK_MA=2
    threshold_double     BOOST_THRESHOLD_MV=100
    boost_source_half    BOOST_SOURCE_MA=0.5
    boost_sink_half      BOOST_SINK_MA=1
    law_rest_double      LAW_REST_MA=0.12
    law_overdrive_double LAW_OVERDRIVE_MV=200
    law_wind_double      LAW_WIND_VUS=0.8
    law_full_double      LAW_FULL_MA=6
    law_sink_double      LAW_SINK_MA=8
}
foreach {name override} $wrong {
    lappend jobs [list wrong_$name tb_refbuf $refbuf_sources [list $override]]
}

# copies of the model, each with one slip
set planted {
    inn_sign
    {x = inp - inn + vos;}
    {x = inp + inn + vos;}
    no_anti_windup
    {if (y < VOUT_MIN) y = VOUT_MIN;}
    {if (0) y = VOUT_MIN;}
    trim_sign_swapped
    {code = trim_sign ? -integer'(trim) : integer'(trim);}
    {code = trim_sign ? integer'(trim) : -integer'(trim);}
    no_slew_hold
    {end else if (has_source_limit && y > dominant_out + rise) begin}
    {end else if (0) begin}
    boost_from_zero
    {boost_up = (e - boost_threshold) / boost_threshold;}
    {boost_up = e / boost_threshold;}
    boost_sides_swapped
    {rise = source_step + boost_source_step * boost_up;}
    {rise = source_step + boost_sink_step * boost_up;}
    law_linear
    {rise = source_rest_step * ((u > 0.0) ? u * u : 0.0)}
    {rise = source_rest_step * ((u > 0.0) ? u : 0.0)}
    no_wind_hold
    {if (y > dominant_out + wind_step) y = dominant_out + wind_step;}
    {if (0) y = dominant_out + wind_step;}
    no_full_hold
    {if (y > out + full_excursion) y = out + full_excursion;}
    {if (0) y = out + full_excursion;}
    no_current_cap
    {if (rise > source_step) rise = source_step;}
    {if (0) rise = source_step;}
    no_excursion_floor
    {if (full_excursion < 2.0 * chain_delay * source_step / TSTEP)}
    {if (0)}
    law_sink_wound
    {if (has_sink_limit && y < dominant_out - fall) y = dominant_out - fall;}
    {if (has_sink_limit && !has_source_law && y < dominant_out - fall) y = dominant_out - fall;}
}
set text [slurp $model]
foreach {name from to} $planted {
    set copy [file join [tmpdir] refbuf_$name.sv]
    set found($name) [expr {[string first $from $text] >= 0}]
    set header "// deliberate test bug ($name), planted by tests/test_model_sv.tcl"
    spit $copy "$header\n[string map [list $from $to] $text]"
    lappend jobs [list planted_$name tb_refbuf [list $copy [file join $root model tb_refbuf.sv]] {}]
}

set results [simulate $jobs]

set r [dict get $results right]
set counts [result [dict get $r out]]
check refbuf_passes {[dict get $r rc] == 0 && [llength $counts] == 2 && [lindex $counts 1] == 0
    && [lindex $counts 0] >= 30} "rc [dict get $r rc], RESULT '$counts' [dict get $r err]"
check refbuf_no_fail_line {![regexp -line {^FAIL } [dict get $r out]]} [dict get $r out]
check refbuf_result_last {[lindex [split [string trim [dict get $r out]] \n] end] eq "RESULT $counts"}

foreach {name override} $wrong {
    set r [dict get $results wrong_$name]
    set counts [result [dict get $r out]]
    check wrong_$name {[dict get $r rc] > 0 && [llength $counts] == 2 && [lindex $counts 1] > 0} \
        "rc [dict get $r rc], RESULT '$counts' with $override [dict get $r err]"
}

foreach {name from to} $planted {
    set r [dict get $results planted_$name]
    set counts [result [dict get $r out]]
    check planted_$name {$found($name) && [dict get $r rc] > 0 && [llength $counts] == 2
        && [lindex $counts 1] > 0} "pattern found $found($name), rc [dict get $r rc], RESULT '$counts'"
}

# ---- tb_gbw on known H(s) ----------------------------------------------------------------

# The model's H(j 2 pi f) as {magnitude phase_deg}, phase summed term by term (unwrapped)
proc model_h {params f} {
    set p [dict merge {ADC_DB 95.3 F3DB_HZ 15.2 FO_HZ 3.2e6 Q 0.7 FZ1_HZ 20.0e6 FP3_HZ 4.2e6
        CL 12.0e-9 CL_FIT 12.0e-9 FO_EXP 0.5} $params]
    dict with p {
        set mag [expr {10.0 ** ($ADC_DB / 20.0)}]
        set phase 0.0
        if {$F3DB_HZ != 0} {
            set mag [expr {$mag / hypot(1.0, $f / $F3DB_HZ)}]
            set phase [expr {$phase - atan($f / $F3DB_HZ)}]
        }
        if {$FP3_HZ != 0} {
            set mag [expr {$mag / hypot(1.0, $f / $FP3_HZ)}]
            set phase [expr {$phase - atan($f / $FP3_HZ)}]
        }
        if {$FZ1_HZ != 0} {
            set mag [expr {$mag * hypot(1.0, $f / $FZ1_HZ)}]
            set phase [expr {$phase + atan($f / $FZ1_HZ)}]
        }
        if {$FO_HZ != 0} {
            # 1/(w_o Q) stays at its CL_FIT value while w_o moves with CL
            set fo [expr {$FO_HZ * ($CL_FIT / $CL) ** $FO_EXP}]
            set re [expr {1.0 - ($f / $fo) ** 2}]
            set im [expr {$f / ($FO_HZ * $Q)}]
            set mag [expr {$mag / hypot($re, $im)}]
            set phase [expr {$phase - atan2($im, $re)}]
        }
    }
    list $mag [expr {$phase * 180.0 / acos(-1.0)}]
}

# |H| = 1 by bisection in log f between 1 kHz and 100 MHz: {gbw_hz pm_deg}
proc exact_gbw {params} {
    set lo 1.0e3
    set hi 1.0e8
    for {set i 0} {$i < 100} {incr i} {
        set mid [expr {sqrt($lo * $hi)}]
        if {[lindex [model_h $params $mid] 0] > 1.0} { set lo $mid } else { set hi $mid }
    }
    list $lo [expr {180.0 + [lindex [model_h $params $lo] 1]}]
}

set one_pole {ADC_DB 80 F3DB_HZ 100 FO_HZ 0 FZ1_HZ 0 FP3_HZ 0}
check exact_one_pole {abs([lindex [exact_gbw $one_pole] 0] / (100.0 * sqrt(1.0e8 - 1.0)) - 1.0) < 1e-9} \
    "bisection [exact_gbw $one_pole]"

set known [list \
    one_pole $one_pole \
    defaults {} \
    at_400p {CL 400e-12} \
    high_q {Q 7} \
    f3db_double {F3DB_HZ 30.4}]

# runs that cannot measure must fail and print no figure
set unmeasurable {
    crossing_above_sweep {F_HIGH=5e5}
    crossing_below_sweep {F_LOW=2e6}
    clamp_in_reach       {VOUT_MIN=0.1}
    not_settled          {SETTLE_STEPS=0 SETTLE_CYCLES=1 Q=7 F3DB_HZ=60}
}

set jobs {}
foreach {name params} $known {
    lappend jobs [list gbw_$name tb_gbw $gbw_sources [lmap {k v} $params { string cat $k = $v }]]
}
foreach {name overrides} $unmeasurable {
    lappend jobs [list gbw_$name tb_gbw $gbw_sources $overrides]
}
set results [simulate $jobs]

foreach {name params} $known {
    lassign [exact_gbw $params] want_gbw want_pm
    set r [dict get $results gbw_$name]
    set f [figures [dict get $r out]]
    set lines [regexp -all -line {^gbw_hz = } [dict get $r out]]
    check gbw_${name}_runs {[dict get $r rc] == 0 && $lines == 1 && [dict exists $f gbw_hz]} \
        "rc [dict get $r rc], $lines gbw_hz lines: [dict get $r out] [dict get $r err]"
    if {[dict exists $f gbw_hz] && [dict exists $f pm_deg]} {
        check gbw_${name}_value {abs([dict get $f gbw_hz] / $want_gbw - 1.0) < 2e-3} \
            "gbw_hz [dict get $f gbw_hz], from H(s) $want_gbw"
        check gbw_${name}_pm {abs([dict get $f pm_deg] - $want_pm) < 0.2} \
            "pm_deg [dict get $f pm_deg], from H(s) $want_pm"
    }
}

foreach {name overrides} $unmeasurable {
    set r [dict get $results gbw_$name]
    check gbw_${name}_fails {[dict get $r rc] > 0 && ![regexp -line {^gbw_hz = } [dict get $r out]]} \
        "rc [dict get $r rc]: [dict get $r out]"
}

finish
