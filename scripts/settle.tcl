# settle.tcl - settling time of the buffer to 0.1 % of a 10 mV input step, both edges.
#
# Usage: tclsh scripts/settle.tcl ?FILE?
# FILE is the settle bench's waveform, written by ngspice with wr_singlescale and
# wr_vecnames: a header line naming the columns time, v(inp) and v(out) (any order), then one
# row a time point. Without FILE it is $SIGNOFF_DIR/settle.dat.
#
# Definitions:
#   - The input's levels are v0, its value at t = 0, and v1, its value farthest from v0. An
#     edge is a crossing of their midpoint, timed by linear interpolation. There must be two:
#     the step and the return.
#   - band = 1e-3 * |v1 - v0|.
#   - Edge i is judged in a window from its crossing to the next crossing less a guard of
#     0.1 us (the last edge: to the last sample). The final value is the output at the
#     window's end.
#   - ts_i runs from the crossing to the last moment |out - final| > band (linear between
#     samples); 0 if the output never leaves the band.
#   - An output outside the band within the last 10 % of the window has not settled: ts_i is
#     the window length, and a note says so on stderr.
#   - The return's window must be at least as long as the step's, or the file is truncated.
#
# Prints on stdout, one "name = number" a line:
#   ts_us         the worse of the two edges (us)
#   ts_step_us    the step away from v0 (us)
#   ts_return_us  the return to v0 (us)
#   band_uv       the band (uV)
# A fault in the file (missing, garbled, truncated, not two edges) is an error: a message on
# stderr, exit status 1, no figures.

set guard 0.1e-6   ;# an edge's window ends this long before the next edge
set min_rows 100   ;# fewer rows than this is not a transient of the bench

proc fail {msg} {
    puts stderr "settle: $msg"
    exit 1
}
source [file join [file dirname [info script]] wrdata.tcl]

# Settling of the output in the window ta..tb: returns the time from ta to the last moment
# it is outside the band around its value at tb, and whether it is at rest over the last
# 10 % of the window.
proc settle_time {t vout ta tb band} {
    set final [at $t $vout $tb]
    set pts [list $ta [at $t $vout $ta]]
    foreach ti $t vi $vout {
        if {$ti > $ta && $ti < $tb} { lappend pts $ti $vi }
    }
    lappend pts $tb $final
    set tin [band_entry $pts $final $band]
    if {$tin eq ""} { return {0.0 1} }
    return [list [expr {$tin - $ta}] [expr {$tin <= $tb - 0.1 * ($tb - $ta)}]]
}

set path [wave_file scripts/settle.tcl settle.dat]

lassign [read_wave $path] t vin vout
lassign [edges $t $vin] v0 v1 found
set crossings [lmap e $found { lindex $e 0 }]
if {[llength $crossings] != 2} {
    fail "$path: [llength $crossings] input edges, not two (the step and the return)"
}
lassign $crossings te1 te2
set tend [lindex $t end]
set w1 [expr {$te2 - $guard - $te1}]
if {$w1 <= 0} { fail "$path: the input's edges are less than [expr {$guard * 1e6}] us apart" }
if {$tend - $te2 < $w1} {
    fail [format "%s: truncated: it ends %.4f us after the return, whose window must be as\
        long as the step's (%.4f us)" $path [expr {($tend - $te2) * 1e6}] [expr {$w1 * 1e6}]]
}

set band [expr {1e-3 * abs($v1 - $v0)}]
set ts {}
foreach n {1 2} ta [list $te1 $te2] tb [list [expr {$te2 - $guard}] $tend] {
    lassign [settle_time $t $vout $ta $tb $band] ts_n at_rest
    if {!$at_rest} {
        puts stderr "note: edge $n not at rest at the end of its window"
        set ts_n [expr {$tb - $ta}]
    }
    lappend ts [expr {$ts_n * 1e6}]
}
lassign $ts ts_step ts_return
puts [format "ts_us = %.4f" [expr {max($ts_step, $ts_return)}]]
puts [format "ts_step_us = %.4f" $ts_step]
puts [format "ts_return_us = %.4f" $ts_return]
puts [format "band_uv = %.4f" [expr {$band * 1e6}]]
