# drift.tcl: generates doc/offset_drift.md, the trimmed offset of 30 samples at -40, 27 and 85 C
#
# Usage: tclsh scripts/drift.tcl (from the project's root; make drift)

set config signoff/refbuf.toml
set temps {-40 27 85}
set samples 30
set levels {0.7 0.9 1.1}
set limit_mv 0.4
# printed figures carry five decimals in mV
set repeat_mv 1e-5

proc fail {msg} {
    puts stderr "drift: $msg"
    exit 1
}

source [file join [file dirname [info script]] trim.tcl]
source [file join [file dirname [info script]] wrdata.tcl]

if {![file isfile $config]} { fail "run from the project's root (no $config here)" }
set root [pwd]
set work [exec mktemp -d /tmp/drift.XXXXXX]
puts "work folder $work"
array set failed {}

# Trim at 27 C through signoff
set command "signoff sim $config trim --corner tt -j 2"
puts $command
set status 0
if {[catch {exec {*}$command > $work/trim.log 2>@1} msg]} {
    set status 1
    puts "the trim run failed ($msg); see $work/trim.log"
}
set rundir build/signoff/refbuf.sim.trim/spec/trim
set initdir $work/spiceinit
file mkdir $initdir
if {[file isfile build/signoff/refbuf.sim.trim/spice/.spiceinit]} {
    file copy build/signoff/refbuf.sim.trim/spice/.spiceinit $initdir/.spiceinit
} else {
    fail "the trim run left no ngspice start-up file"
}
set env(SPICE_USERINIT_DIR) $initdir

set fixture [slurp benches/trim_fixture.sp]
regsub -all -line {^\.include\s+([^/\s]\S*)$} $fixture ".include [file join $root \\1]" fixture

# Each sample's code and figures at 27 C, and its header and cells, copied before anything
# else can empty the run folder
set jobs {}
for {set n 1} {$n <= $samples} {incr n} {
    set source $rundir/tt_vin_0.9_sample_$n
    set dir $work/sample_$n
    file mkdir $dir
    if {[catch {
        foreach name {header.spice cells.spice command.log} {
            if {![file isfile $source/$name]} { error "no $name in $source" }
            file copy $source/$name $dir/$name
        }
        set header [slurp $dir/header.spice]
        foreach pattern [list "^\\.option seed=$n\\M" {^\.param MC_MM_SWITCH=1$} {^\.temp 27$} {^\.param vdd=1\.8$}] {
            if {![regexp -line $pattern $header]} { error "header.spice lacks \"$pattern\"" }
        }
        if {![regexp -line {^\* ota4, extracted by Magic} [slurp $dir/cells.spice]]} {
            error "cells.spice does not hold the extracted ota4"
        }
        set printed {}
        foreach line [split [slurp $dir/command.log] \n] {
            if {[regexp {^(\w+) = (\S+)$} $line -> name value]} { dict set printed $name $value }
        }
        foreach name {code vos_abs_mv vos07_mv vos09_mv vos11_mv vos_raw_mv} {
            if {![dict exists $printed $name] || ![string is double -strict [dict get $printed $name]]} {
                error "the trim search printed no $name"
            }
        }
        set bench($n) $printed
        set code [dict get $printed code]
        foreach temp $temps {
            regsub -line {^\.temp 27$} $header ".temp $temp" copy
            spit $dir/header_$temp.spice $copy
            set includes [list $dir/header_$temp.spice $dir/cells.spice [file join $root spice refbuf.spice]]
            set title "silrefdrive offset drift: sample $n, code $code, temp $temp"
            spit $dir/drift_$temp.sp [trim::deck $title $includes $fixture [lsort -integer -unique [list 0 $code]] 1.8]
            lappend jobs [list $n $temp]
        }
    } msg]} {
        set failed($n) "at 27 C: $msg"
    }
}

# The decks, two ngspice runs at a time
proc finish {job channel} {
    global failed work
    lassign $job n temp
    if {[catch {close $channel} msg]} {
        if {![info exists failed($n)]} { set failed($n) "at $temp C: ngspice failed ($msg)" }
    }
}
set running {}
foreach job $jobs {
    lassign $job n temp
    if {[llength $running] == 2} {
        finish {*}[lindex $running 0]
        set running [lrange $running 1 end]
    }
    set dir $work/sample_$n
    lappend running [list $job [open |[list sh -c "cd $dir && exec ngspice -b drift_$temp.sp > drift_$temp.log 2> drift_$temp.err"] r]]
}
foreach item $running { finish {*}$item }

# Results: vos in mV at each temperature and level, code 0 and the code found at 27 C
for {set n 1} {$n <= $samples} {incr n} {
    if {[info exists failed($n)]} continue
    set dir $work/sample_$n
    set code [dict get $bench($n) code]
    if {[catch {
        foreach temp $temps {
            trim::parse [slurp $dir/drift_$temp.err]
            set table [trim::parse [slurp $dir/drift_$temp.log]]
            foreach level $levels {
                foreach k [list 0 $code] {
                    if {![dict exists $table "$level $k"]} { error "no result at $level V, code $k" }
                    set vos($n,$temp,$level,$k) [expr {[dict get $table "$level $k"] * 1e3}]
                }
            }
        }
    } msg]} {
        set failed($n) "at $temp C: $msg"
        continue
    }

    # the sample must repeat the trim bench at 27 C, untrimmed and trimmed
    set checks [list vos_raw_mv $vos($n,27,0.9,0)]
    foreach level $levels name {vos07_mv vos09_mv vos11_mv} {
        lappend checks $name $vos($n,27,$level,$code)
    }
    foreach {name value} $checks {
        set diff [expr {abs($value - [dict get $bench($n) $name])}]
        set repeat($n,$name) $diff
        if {$diff > $repeat_mv} {
            set failed($n) [format "at 27 C: %s is %.5f mV here and %s in the trim bench" $name $value [dict get $bench($n) $name]]
        }
    }
}

# The record
set done {}
set worst_repeat 0.0
for {set n 1} {$n <= $samples} {incr n} {
    if {[info exists failed($n)]} continue
    lappend done $n
    foreach key [array names repeat $n,*] { set worst_repeat [expr {max($worst_repeat, $repeat($key))}] }
    set code [dict get $bench($n) code]
    foreach temp $temps {
        set worst 0.0
        foreach level $levels { set worst [expr {max($worst, abs($vos($n,$temp,$level,$code)))}] }
        set trimmed($n,$temp) $worst
    }
    set change 0.0
    set rate 0.0
    foreach temp {-40 85} {
        foreach level $levels {
            set d [expr {abs($vos($n,$temp,$level,$code) - $vos($n,27,$level,$code))}]
            set change [expr {max($change, $d)}]
            set rate [expr {max($rate, $d * 1e3 / abs($temp - 27))}]
        }
    }
    set drift($n) [list $change $rate]
}

set tree [exec git describe --always --dirty]
set lines {}
lappend lines "# Offset drift after trim" ""
lappend lines "Generated by scripts/drift.tcl (make drift). Do not edit by hand." ""
lappend lines {The trim is set once, at test, at 27 C. The offset that it cancels comes mostly from\
threshold mismatch in the input pair and its load, while the trim DAC's units run in weak\
inversion, where the offset moved by one code scales with absolute temperature (one LSB is\
about 0.39 mV at 27 C). A trimmed sample therefore moves away from zero at the temperature\
ends, and the samples with the largest codes should move most. This record gives the\
trimmed offset of the trim bench's 30 mismatch samples at -40 and 85 C.}
lappend lines ""
lappend lines "## How it was run" ""
lappend lines "The samples were trimmed at 27 C (tt, 1.8 V) by `$command` on tree $tree, with the\
extracted core. Every sample then ran again in its own ngspice deck at -40, 27 and 85 C at code 0\
and at the code found at 27 C, at 0.7, 0.9 and 1.1 V. These decks are the trim search's own\
(scripts/trim.tcl with benches/trim_fixture.sp) and include the sample's header.spice and\
cells.spice from its signoff run folder ($rundir/tt_vin_0.9_sample_N) with only the `.temp` line\
changed."
lappend lines ""
lappend lines {signoff draws sample N with `.param MC_MM_SWITCH=1` (the kit's mismatch on, process\
variation off through MC_PR_SWITCH=0) and `.option seed=N` in the header. The kit's mismatch\
parameters are Gaussian draws that ngspice makes while it reads the netlist, in the netlist's\
order, so the same header and netlist give the same devices at any temperature.}
lappend lines ""
lappend lines [format "The 27 C decks check this. For every sample that ran, the offset at code 0 and 0.9 V and\
the trimmed offset at each level repeat the trim bench's printed figures (vos_raw_mv,\
vos07_mv, vos09_mv, vos11_mv) to %.1g mV, the figures' last printed digit. The largest\
difference seen was %.1g mV." $repeat_mv $worst_repeat]
lappend lines ""

lappend lines "## Results" ""
lappend lines "Offsets are V(out) - V(inp). The trimmed offset is the worst |offset| over 0.7, 0.9 and 1.1 V at\
the code found at 27 C, as the trim row judges it. The largest change is the largest\
|offset(T) - offset(27 C)| over the three levels and both ends, and the drift is that change\
divided by the temperature step."
lappend lines ""
if {[llength $done]} {
    lappend lines "| | -40 C | 27 C | 85 C |" "|---|---|---|---|"
    foreach temp $temps {
        set worst 0.0
        set within 0
        foreach n $done {
            set worst [expr {max($worst, $trimmed($n,$temp))}]
            if {$trimmed($n,$temp) <= $limit_mv} { incr within }
        }
        set row($temp) [list [format %.3f $worst] "$within of [llength $done]"]
    }
    lappend lines "| worst trimmed offset (mV) | [lindex $row(-40) 0] | [lindex $row(27) 0] | [lindex $row(85) 0] |"
    lappend lines "| samples at or under $limit_mv mV | [lindex $row(-40) 1] | [lindex $row(27) 1] | [lindex $row(85) 1] |"
    set worst_rate 0.0
    foreach n $done { set worst_rate [expr {max($worst_rate, [lindex $drift($n) 1])}] }
    lappend lines "" [format "The worst drift over the samples is %.2f uV/K. The specification bounds the trimmed offset at\
27 C alone, so the ends are a record and not a row." $worst_rate]
    foreach temp {-40 85} {
        set over {}
        foreach n $done {
            if {$trimmed($n,$temp) > $limit_mv} {
                lappend over [format "%d (code %+d, %.4f mV)" $n [dict get $bench($n) code] $trimmed($n,$temp)]
            }
        }
        if {[llength $over] == 1} {
            lappend lines "At $temp C, sample [lindex $over 0] is over $limit_mv mV."
        } elseif {[llength $over]} {
            lappend lines "At $temp C, samples [join [lrange $over 0 end-1] {, }] and [lindex $over end] are over $limit_mv mV."
        } else {
            lappend lines "At $temp C, no sample is over $limit_mv mV."
        }
    }
    foreach {label test} {"at code 0" {$k == 0} "with |code| of 5 or more" {abs($k) >= 5}} {
        set rates {}
        foreach n $done {
            set k [dict get $bench($n) code]
            if $test { lappend rates [lindex $drift($n) 1] }
        }
        if {[llength $rates]} {
            set rates [lsort -real $rates]
            lappend lines [format "The %d samples %s drift by %.2f to %.2f uV/K." [llength $rates] $label [lindex $rates 0] [lindex $rates end]]
        }
    }
    lappend lines ""
}

lappend lines "| sample | code | offset at code 0, 27 C, 0.9 V (mV) | trimmed, -40 C (mV) | trimmed, 27 C (mV) | trimmed, 85 C (mV) | largest change (mV) | drift (uV/K) |"
lappend lines "|---|---|---|---|---|---|---|---|"
for {set n 1} {$n <= $samples} {incr n} {
    if {[info exists failed($n)]} {
        lappend lines "| $n | failed | | | | | | |"
        continue
    }
    lassign $drift($n) change rate
    lappend lines [format "| %d | %+d | %+.3f | %.3f | %.3f | %.3f | %.3f | %.2f |" $n [dict get $bench($n) code] \
        $vos($n,27,0.9,0) $trimmed($n,-40) $trimmed($n,27) $trimmed($n,85) $change $rate]
}
lappend lines ""
lappend lines "## Failures" ""
if {$status} { lappend lines "The trim run through signoff exited with a failure (its log: $work/trim.log)." "" }
set names [lsort -integer [array names failed]]
if {[llength $names]} {
    foreach n $names { lappend lines "- Sample $n failed $failed($n)." }
} elseif {!$status} {
    lappend lines "No sample failed."
}
spit doc/offset_drift.md [join $lines \n]\n
puts "doc/offset_drift.md: [llength $done] of $samples samples, [llength $names] failed"
if {$status || [llength $names]} { exit 1 }
