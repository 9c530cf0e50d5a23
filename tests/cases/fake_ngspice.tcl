# fake_ngspice.tcl - stands in for ngspice in the tests of scripts/trim.tcl.
#
# Usage: tclsh tests/cases/fake_ngspice.tcl -b DECK
# Follows the deck's .control block in order:
#   alter <source> dc = <v>      sets a source (vinp, vts, vt4..vt0)
#   alter @<source>[pwl] = [ 0 0 <t> <v> ]
#                                a ramp from 0 to v (vdd, vts, vt4..vt0); the source is at v
#                                once the ramp is over
#   alter @vinp[pwl] = [ <t> <v> ... ]
#                                the input's levels against time (seconds with a u suffix)
#   op                           solves vos = a(level) + k * lsb(level), for the level at
#                                vinp and the code k on the trim pins (sign-magnitude: vts
#                                at 1 makes k negative; a pin is 1 at SIGNOFF_VDD, 0 at 0 V,
#                                any other voltage is an error)
#   tran ... uic                 the same solution at rest, shifted by FAKE_REST_SHIFT, and
#                                only if vdd ramps to SIGNOFF_VDD; with vinp's pwl, the
#                                solution at each level in turn
#   let vos = v(out) - v(inp)    takes the last solution
#   meas tran <name> avg vos from=.. to=<t>
#                                the solution at rest at vinp's level at t; pp vos ...:
#                                FAKE_REST_PP
#   echo "<text>"                prints the text with $&vos and $&<measure> replaced (%.6g,
#                                as ngspice)
# Environment:
#   FAKE_OFFSET, FAKE_LSB  "<0.7 V> <0.9 V> <1.1 V>": a and lsb at the three levels (V)
#   FAKE_REST_SHIFT, FAKE_REST_PP  vos at rest less vos at the operating point, and the
#              movement at rest (V, default 0)
#   FAKE_MODE  ok (default); exit1: exit status 1; noconv: a no-convergence warning;
#              error: an error message; omit: no result at 1.1 V, code 0; garble: "nan" as
#              the result at 1.1 V, code 0; restomit: no reading at rest at 0.9 V;
#              restgarble: an unset measure in the reading at rest at 0.9 V; tranfail:
#              "timestep too small" in the transient at 1.1 V

set levels {0.7 0.9 1.1}
set vdd $env(SIGNOFF_VDD)
set offset $env(FAKE_OFFSET)
set lsb $env(FAKE_LSB)
set mode [expr {[info exists env(FAKE_MODE)] ? $env(FAKE_MODE) : "ok"}]
set rest_shift [expr {[info exists env(FAKE_REST_SHIFT)] ? $env(FAKE_REST_SHIFT) : 0}]
set rest_pp [expr {[info exists env(FAKE_REST_PP)] ? $env(FAKE_REST_PP) : 0}]

proc fatal {msg} {
    puts "Error: $msg"
    exit 1
}

# The logic level of a trim pin's source.
proc logic {source} {
    set v $::src($source)
    if {$v == 0} { return 0 }
    if {$v == $::vdd} { return 1 }
    fatal "pin $source at $v V, neither 0 nor $::vdd"
}

proc solve {{level {}}} {
    if {$level eq {}} { set level $::src(vinp) }
    set i [lsearch -exact $::levels $level]
    if {$i < 0} { fatal "input level $level V is none of $::levels" }
    set k 0
    foreach bit {4 3 2 1 0} { set k [expr {2 * $k + [logic vt$bit]}] }
    if {[logic vts]} { set k [expr {-$k}] }
    expr {[lindex $::offset $i] + $k * [lindex $::lsb $i]}
}

# A time such as 20u or 20.01u in seconds
proc seconds {t} {
    if {![regexp {^([0-9.]+)u$} $t -> us]} { fatal "time $t is not in us" }
    expr {$us * 1e-6}
}

# vinp's level at time t from its pwl: the last point at or before t
proc level_at {t} {
    set level {}
    foreach {tp v} $::vinp_pwl {
        if {[seconds_or_zero $tp] <= $t + 1e-15} { set level $v }
    }
    return $level
}
proc seconds_or_zero {t} { expr {$t eq "0" ? 0.0 : [seconds $t]} }

set vinp_pwl {}
lassign $argv flag deck
if {$flag ne "-b" || ![file isfile $deck]} { fatal "usage: fake_ngspice.tcl -b DECK" }
array set src [list vinp 0 vts 0 vt4 0 vt3 0 vt2 0 vt1 0 vt0 0 vdd $vdd]
array set measures {}
set f [open $deck]
set lines [split [read $f] \n]
close $f
puts "Circuit: [lindex $lines 0]"

set control 0
foreach line $lines {
    set line [string trim $line]
    if {$line eq ".control"} { set control 1; continue }
    if {$line eq ".endc"} { set control 0; continue }
    if {!$control} continue
    if {[regexp {^alter (\S+) dc = (\S+)$} $line -> name v]} {
        if {![info exists src($name)]} { fatal "no device $name" }
        set src($name) $v
    } elseif {[regexp {^alter @vinp\[pwl\] = \[ (.*) \]$} $line -> points]} {
        set vinp_pwl [split $points " "]
        set src(vinp) [lindex $vinp_pwl 1]
    } elseif {[regexp {^alter @(\S+)\[pwl\] = \[ 0 0 \S+ (\S+) \]$} $line -> name v]} {
        if {![info exists src($name)] || $name eq "vinp"} { fatal "no ramp for $name" }
        set src($name) $v
    } elseif {$line eq "op"} {
        set solution [solve]
        if {$mode eq "noconv"} { puts "Warning: no convergence in the operating point" }
    } elseif {[regexp {^tran \S+ \S+ 0 \S+ uic$} $line]} {
        if {$src(vdd) != $vdd} { fatal "vdd at $src(vdd) V, not $vdd" }
        set reached [expr {[llength $vinp_pwl] ? [dict values $vinp_pwl] : $src(vinp)}]
        if {$mode eq "tranfail" && 1.1 in $reached} { puts "doAnalyses: TRAN:  Timestep too small" }
        set solution [expr {[solve [lindex $reached end]] + $rest_shift}]
    } elseif {$line eq "save v(inp) v(out)"} {
    } elseif {$line eq "let vos = v(out) - v(inp)"} {
        if {![info exists solution]} { fatal "no vector v(out): no analysis yet" }
        set vos $solution
    } elseif {[regexp {^meas tran (\w+) (avg|pp) vos from=\S+ to=(\S+)$} $line -> name kind to]} {
        if {![info exists vos]} { fatal "no vector vos" }
        if {[llength $vinp_pwl]} {
            set at_rest [expr {[solve [level_at [seconds $to]]] + $rest_shift}]
        } else {
            set at_rest $vos
        }
        set measures($name) [expr {$kind eq "avg" ? $at_rest : $rest_pp}]
    } elseif {[regexp {^echo "(.*)"$} $line -> text]} {
        set value [format %.6g $vos]
        if {[string match {TRIMRES 1.1 0 *} $text]} {
            if {$mode eq "omit"} continue
            if {$mode eq "garble"} { set value nan }
        }
        set map [list {$&vos} $value]
        foreach name [array names measures] {
            lappend map "\$&$name" [format %.6g $measures($name)]
        }
        if {[string match {TRIMREST 0.9 *} $text]} {
            if {$mode eq "restomit"} continue
            if {$mode eq "restgarble"} { set map [lrange $map 0 1] }
        }
        puts [string map $map $text]
    } elseif {$line ne "set num_threads=1"} {
        fatal "unknown command: $line"
    }
}
if {$mode eq "error"} { puts "Error: unknown subckt: x1 ota4" }
if {$mode eq "exit1"} { exit 1 }
