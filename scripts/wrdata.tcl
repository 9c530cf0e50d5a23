# wrdata.tcl - reads a file that ngspice wrote with wr_singlescale and wr_vecnames: a header
# line naming the columns, then one row of numbers a point, and the transient helpers of
# settle.tcl and ripple.tcl. Sourced by loop.tcl, settle.tcl, ripple.tcl and stepsweep.tcl, each of which
# defines fail {msg} (message on stderr, exit status 1).
#
# wrdata_read path -> dict with
#   header   the column names, lower case
#   rows     the rows, each a list of fields (numbers, as written)
#   linenos  the file's line number of each row
# Faults (through fail): a missing or empty file, a row whose field count differs from the
# header's, a field that is not a number.

proc wrdata_read {path} {
    set number_re {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
    if {![file isfile $path]} { fail "no file $path" }
    set f [open $path]
    set lines [split [read $f] \n]
    close $f
    set header {}
    set rows {}
    set linenos {}
    set lineno 0
    foreach line $lines {
        incr lineno
        set fields [regexp -all -inline {\S+} $line]
        if {![llength $fields]} continue
        if {![llength $header]} {
            set header [lmap name $fields { string tolower $name }]
            continue
        }
        if {[llength $fields] != [llength $header]} {
            fail "$path:$lineno: [llength $fields] fields, the header names [llength $header]"
        }
        foreach x $fields {
            if {![regexp $number_re $x]} { fail "$path:$lineno: not a number: $x" }
        }
        lappend rows $fields
        lappend linenos $lineno
    }
    if {![llength $header]} { fail "$path: empty file" }
    return [dict create header $header rows $rows linenos $linenos]
}

# The transient's time, v(inp) and v(out); time must rise, and there must be at least
# $::min_rows rows.
proc read_wave {path} {
    set wave [wrdata_read $path]
    set header [dict get $wave header]
    foreach name {time v(inp) v(out)} {
        dict set col $name [lsearch -exact $header $name]
        if {[dict get $col $name] < 0} { fail "$path: no column $name in the header" }
    }
    set t {}; set vin {}; set vout {}
    foreach fields [dict get $wave rows] lineno [dict get $wave linenos] {
        set ti [lindex $fields [dict get $col time]]
        if {[llength $t] && $ti <= [lindex $t end]} {
            fail "$path:$lineno: time $ti does not increase"
        }
        lappend t $ti
        lappend vin [lindex $fields [dict get $col v(inp)]]
        lappend vout [lindex $fields [dict get $col v(out)]]
    }
    if {[llength $t] < $::min_rows} {
        fail "$path: [llength $t] rows, fewer than $::min_rows"
    }
    return [list $t $vin $vout]
}

# The value of the sampled signal vs at time x, linear between samples.
proc at {t vs x} {
    set lo 0
    set hi [expr {[llength $t] - 1}]
    while {$hi - $lo > 1} {
        set mid [expr {($lo + $hi) / 2}]
        if {[lindex $t $mid] <= $x} { set lo $mid } else { set hi $mid }
    }
    set ta [lindex $t $lo]; set tb [lindex $t $hi]
    set va [lindex $vs $lo]; set vb [lindex $vs $hi]
    return [expr {$va + ($vb - $va) * ($x - $ta) / ($tb - $ta)}]
}

# The input's edges: its first level v0, the level v1 farthest from it, and each crossing
# of their midpoint as {time rise|fall}.
proc edges {t vin} {
    set v0 [lindex $vin 0]
    set v1 $v0
    foreach x $vin {
        if {abs($x - $v0) > abs($v1 - $v0)} { set v1 $x }
    }
    if {$v1 == $v0} { fail "the input does not step" }
    set mid [expr {($v0 + $v1) / 2.0}]
    set found {}
    set above [expr {$v0 > $mid}]
    for {set i 1} {$i < [llength $t]} {incr i} {
        set vb [lindex $vin $i]
        if {($vb > $mid) == $above} continue
        set above [expr {!$above}]
        set va [lindex $vin $i-1]
        set ta [lindex $t $i-1]
        set te [expr {$ta + ($mid - $va) / ($vb - $va) * ([lindex $t $i] - $ta)}]
        lappend found [list $te [expr {$above ? "rise" : "fall"}]]
    }
    return [list $v0 $v1 $found]
}

# The file named on the command line, else the bench's own file in SIGNOFF_DIR.
# The moment that the points {t v t v ...}, which end at the window's end where out equals
# final, enter the band of half-width band round final for good: the output enters it on the
# segment after the last point outside it. Empty when no point lies outside.
proc band_entry {pts final band} {
    for {set j [expr {[llength $pts] - 4}]} {$j >= 0} {incr j -2} {
        lassign [lrange $pts $j $j+3] tj vj tk vk
        set ej [expr {$vj - $final}]
        if {abs($ej) <= $band} continue
        set edge [expr {$ej > 0 ? $band : -$band}]
        set ek [expr {$vk - $final}]
        return [expr {$tj + ($edge - $ej) / ($ek - $ej) * ($tk - $tj)}]
    }
    return {}
}

proc wave_file {script default} {
    global argc argv env
    if {$argc > 1} { fail "usage: tclsh $script ?FILE?" }
    if {$argc == 1} { return [lindex $argv 0] }
    if {[info exists env(SIGNOFF_DIR)]} { return [file join $env(SIGNOFF_DIR) $default] }
    fail "no FILE given and SIGNOFF_DIR is not set"
}

# A whole file, and a file written whole
proc slurp {path} {
    if {![file isfile $path]} { fail "no file $path" }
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
