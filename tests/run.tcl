# run.tcl - runs every tests/test_*.tcl in its own tclsh and sums their results.
#
# Usage: tclsh tests/run.tcl
# Each test file's last line is "RESULT <passed> <failed> <names of the failed checks>"; a
# file that ends otherwise fails as a whole, under its own name. Failed checks listed in
# tests/known_misses.txt are reported as "known miss: NAME" and do not fail the run. The
# last line is "N passed, N failed"; the exit status is 1 if a check failed that is not a
# known miss, or if there is no test to run.

set dir [file dirname [file normalize [info script]]]

set known {}
set f [open [file join $dir known_misses.txt]]
foreach line [split [read $f] \n] {
    set name [string trim [regsub {#.*} $line {}]]
    if {$name ne ""} { lappend known $name }
}
close $f

set tests [lsort [glob -nocomplain -directory $dir test_*.tcl]]
if {![llength $tests]} {
    puts "no tests/test_*.tcl to run"
    exit 1
}

set passed 0
set failed {}
foreach test $tests {
    set ch [open |[list [info nameofexecutable] $test 2>@1]]
    set lines [split [string trimright [read $ch] \n] \n]
    catch {close $ch}
    if {[regexp {^RESULT (\d+) (\d+) ?(.*)$} [lindex $lines end] -> p n names]
            && [llength $names] == $n} {
        foreach line [lrange $lines 0 end-1] { puts $line }
        incr passed $p
        lappend failed {*}$names
    } else {
        foreach line $lines { puts $line }
        lappend failed [file rootname [file tail $test]]
    }
}

set unknown {}
foreach name $failed {
    if {$name in $known} {
        puts "known miss: $name"
    } else {
        lappend unknown $name
    }
}
puts "$passed passed, [llength $failed] failed"
exit [expr {[llength $unknown] > 0}]
