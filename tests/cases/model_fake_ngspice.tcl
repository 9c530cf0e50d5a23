# model_fake_ngspice.tcl - stands in for ngspice in the tests of scripts/model.py
#
# Usage: tclsh tests/cases/model_fake_ngspice.tcl -b DECK, run in the run folder.
# Reads the deck and what it includes, as ngspice finds it (beside the including file, then in
# the folder), and appends the deck's path to ran.txt. A circuit with xrz is the Rz and Cz
# deck: it prints rz_ohm and cz_f from FAKE_RZ and FAKE_CZ. A deck that runs tran is the large
# step: the file FAKE_BIGSTEP is copied to bigstep.dat. Any other deck is a loop deck:
# loop_<cload>.dat from the folder FAKE_LOOPS is copied to loop.dat, cload taken from the last
# .param cload line.
# FAKE_MODE: ok (default); error: an error message; exit1: exit status 1; nodata: no data file
# from any deck; nowave: none from the large step alone.

proc slurp {path} {
    set f [open $path]
    set text [read $f]
    close $f
    return $text
}

proc circuit {path} {
    set text ""
    foreach line [split [slurp $path] \n] {
        if {[regexp -nocase {^\.include\s+(\S+)\s*$} $line -> name]} {
            set found ""
            foreach candidate [list [file join [file dirname $path] $name] $name] {
                if {[file isfile $candidate]} { set found $candidate; break }
            }
            if {$found eq ""} {
                puts "Error: Could not find include file $name"
                exit 1
            }
            append text [circuit $found]
        } else {
            append text $line \n
        }
    }
    return $text
}

lassign $argv flag deck
if {$flag ne "-b" || ![file isfile $deck]} {
    puts "Error: usage: model_fake_ngspice.tcl -b DECK"
    exit 1
}
set mode [expr {[info exists env(FAKE_MODE)] ? $env(FAKE_MODE) : "ok"}]
set f [open ran.txt a]
puts $f $deck
close $f
set text [circuit $deck]
puts "Circuit: [lindex [split $text \n] 0]"

if {$mode eq "error"} { puts "Error: unknown subckt: xdut refbuf" }
if {$mode eq "exit1"} { exit 1 }

if {[regexp -line {^xrz } $text]} {
    puts "rz_ohm = $env(FAKE_RZ)"
    puts "cz_f = $env(FAKE_CZ)"
    exit 0
}

if {[regexp -line {^tran } $text]} {
    if {$mode ni {nodata nowave}} {
        file copy -force $env(FAKE_BIGSTEP) bigstep.dat
    }
    puts "No. of Data Rows : 3224"
    exit 0
}

set cload ""
foreach {- value} [regexp -all -inline -line {^\.param cload=(\S+)$} $text] { set cload $value }
if {$cload eq ""} {
    puts "Error: no .param cload in $deck"
    exit 1
}
if {$mode ne "nodata"} {
    file copy -force [file join $env(FAKE_LOOPS) loop_$cload.dat] loop.dat
}
puts "No. of Data Rows : 241"
