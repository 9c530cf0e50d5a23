# harness.tcl - the checks shared by the tests. Each tests/test_*.tcl sources it, runs its
# checks from the project root and ends with [finish], whose line is the last it prints:
#   RESULT <passed> <failed> <names of the failed checks>
# Failed checks are printed as they happen; passed ones are counted silently.

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root

namespace eval harness {
    variable passed 0
    variable failed {}
    variable tmp {}
}

proc harness::record {name ok msg} {
    variable passed
    variable failed
    if {[regexp {\s} $name] || $name eq ""} { error "check name '$name' is not one word" }
    if {$ok} {
        incr passed
    } else {
        lappend failed $name
        puts "FAIL $name[expr {$msg eq "" ? "" : ": $msg"}]"
    }
}

# Passes if the expression cond, evaluated in the caller, is true.
proc check {name cond {msg ""}} {
    if {[catch {uplevel 1 [list expr $cond]} ok]} {
        set msg "$msg (error: $ok)"
        set ok 0
    }
    harness::record $name [expr {!!$ok}] $msg
}

# Passes if the script, evaluated in the caller, raises an error.
proc check_fails {name script} {
    set ok [catch {uplevel 1 $script}]
    harness::record $name $ok "the script succeeded: $script"
}

# A scratch folder under tests/cases/tmp/ for this test file, removed by finish.
proc tmpdir {} {
    variable harness::tmp
    if {$tmp eq ""} {
        set name [file rootname [file tail $::argv0]]-[pid]
        set tmp [file join $::root tests cases tmp $name]
        file mkdir $tmp
    }
    return $tmp
}

proc slurp {path} {
    set f [open $path]
    set text [read $f]
    close $f
    return $text
}

proc spit {path text} {
    set f [open $path w]
    puts -nonewline $f $text
    close $f
}

# Runs a command; returns a dict of its exit status (rc, -1 if it could not run or was
# killed), stdout (out) and stderr (err).
proc run {args} {
    set out [file join [tmpdir] run.out]
    set err [file join [tmpdir] run.err]
    if {![catch {exec {*}$args > $out 2> $err} msg opts]} {
        set rc 0
    } elseif {[lindex [dict get $opts -errorcode] 0] eq "CHILDSTATUS"} {
        set rc [lindex [dict get $opts -errorcode] 2]
    } else {
        return [dict create rc -1 out "" err $msg]
    }
    return [dict create rc $rc out [slurp $out] err [slurp $err]]
}

# As run, but raises an error if the command exits non-zero: for check_fails.
proc run_ok {args} {
    set r [run {*}$args]
    if {[dict get $r rc] != 0} { error "exit [dict get $r rc]: [dict get $r err]" }
    return $r
}

# The figures a script prints, lines "name = number", as a dict.
proc figures {text} {
    set d {}
    foreach {- name value} [regexp -all -inline -line {^(\w+) = (\S+)$} $text] {
        dict set d $name $value
    }
    return $d
}

proc finish {} {
    variable harness::passed
    variable harness::failed
    variable harness::tmp
    if {$tmp ne ""} {
        file delete -force $tmp
        catch {file delete [file dirname $tmp]}   ;# tests/cases/tmp/, if no other test uses it
    }
    puts "RESULT $passed [llength $failed] [join $failed]"
    exit [expr {[llength $failed] > 0}]
}

# Writes rows in ngspice's wrdata layout; a field that is not a number is written as it is
proc write {name rows {header {time v(inp) v(out)}}} {
    set lines [list [format " %-17s %-17s %-17s " {*}$header]]
    foreach row $rows {
        lappend lines [join [lmap x $row {
            if {[string is double -strict $x]} { format " %.10e" $x } else { string cat " " $x }
        }] " "]
    }
    set path [file join [tmpdir] $name]
    spit $path [join $lines \n]\n
    return $path
}

# Unit step responses, as command prefixes taking the time since the edge
proc first_order {tau} {
    list apply {{tau t} { expr {1.0 - exp(-$t / $tau)} }} $tau
}

proc second_order {zeta fn} {
    list apply {{zeta wn t} {
        set k [expr {sqrt(1.0 - $zeta ** 2)}]
        expr {1.0 - exp(-$zeta * $wn * $t) / $k * sin($wn * $k * $t + acos($zeta))}
    }} $zeta [expr {2 * acos(-1) * $fn}]
}

# The last time |1 - y| exceeds 1e-3, searched back from tmax (where it must be inside): a
# 0.1 ns scan finds the last excursion, bisection its end. In us.
proc exact_ts {y tmax} {
    set outside {{y t} { expr {abs(1.0 - [{*}$y $t]) > 1e-3} }}
    if {[apply $outside $y $tmax]} { error "y is outside the band at $tmax" }
    set t $tmax
    while {![apply $outside $y $t]} { set t [expr {$t - 1e-10}] }
    set lo $t
    set hi [expr {$t + 1e-10}]
    for {set i 0} {$i < 40} {incr i} {
        set mid [expr {($lo + $hi) / 2}]
        if {[apply $outside $y $mid]} { set lo $mid } else { set hi $mid }
    }
    return [expr {$lo * 1e6}]
}

# The envelope's settling time for an underdamped second order, from where exact_ts searches.
proc envelope_ts {zeta fn} {
    expr {log(1.0 / (1e-3 * sqrt(1.0 - $zeta ** 2))) / ($zeta * 2 * acos(-1) * $fn)}
}
