# wrdata.tcl - reads a file that ngspice wrote with wr_singlescale and wr_vecnames: a header
# line naming the columns, then one row of numbers a point. Sourced by loop.tcl and
# settle.tcl, each of which defines fail {msg} (message on stderr, exit status 1).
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
