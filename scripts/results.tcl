# results.tcl - the README's results table, written from the sign-off reports

package require json
package require csv

set begin {<!-- results: written by make results (scripts/results.tcl) from build/signoff/*/report.json -->}
set end {<!-- end of results -->}

proc fail {message} {
    puts stderr "results.tcl: $message"
    exit 1
}

proc slurp {path} {
    if {[catch {open $path} channel]} { fail "can't read $path: $channel" }
    set text [read $channel]
    close $channel
    return $text
}

proc number {value} {
    format %.4g $value
}

proc wrap {text width} {
    set lines {}
    set line ""
    foreach word [regexp -all -inline {\S+} $text] {
        if {$line ne "" && [string length "$line $word"] > $width} {
            lappend lines $line
            set line $word
        } else {
            set line [string trim "$line $word"]
        }
    }
    lappend lines $line
}

proc margin {value low high} {
    set margins {}
    if {$low ne ""} { lappend margins [expr {$value - $low}] }
    if {$high ne ""} { lappend margins [expr {$high - $value}] }
    if {![llength $margins]} { return 0 }
    tcl::mathfunc::min {*}$margins
}

# Limits as signoff writes them: "at least 45", "at most 6", both, or "no limit"
proc limits {text} {
    set low ""
    set high ""
    if {$text eq "no limit"} { return [list $low $high] }
    foreach part [split $text ,] {
        if {[regexp {^\s*at least (\S+)$} $part -> low]} continue
        if {[regexp {^\s*at most (\S+)$} $part -> high]} continue
        return -code error "limit '$text' is not of signoff's form"
    }
    list $low $high
}

proc limit_text {low high unit} {
    set unit [expr {$unit eq "" ? "" : " $unit"}]
    if {$low ne "" && $high ne ""} { return "$low to $high$unit" }
    if {$low ne ""} { return ">= $low$unit" }
    if {$high ne ""} { return "<= $high$unit" }
    return "printed"
}

# Reading one run folder

proc load_run {folder} {
    set path [file join $folder report.json]
    if {![file exists $path]} { fail "$path is missing: run signoff run first" }
    if {[catch {json::json2dict [slurp $path]} report]} { fail "$path is not JSON: $report" }
    foreach key {name verdict version figures checks} {
        if {![dict exists $report $key]} { fail "$path holds no $key" }
    }
    set name [dict get $report name]
    set checks [dict get $report checks]
    if {![dict exists $checks spec]} { fail "$path holds no spec check" }
    set spec [dict get $checks spec]

    # rows judged by the spec check, and stretch rows, which it only notes
    set rows {}
    foreach item [dict get $spec items] {
        set row [dict get $item name]
        if {$row eq "corners" || [string match pending/* $row]} continue
        if {$row eq "run"} { fail "$path: the spec check could not run: [dict get $item text]" }
        dict set rows $row [dict create text [dict get $item text] stretch 0 \
            status [dict get $item status] pending [dict exists $item pending] \
            out_of_reach [dict exists $item may_stand]]
    }
    foreach note [dict get $spec notes] {
        if {[regexp {^stretch row (\S+), ([^:]+): (.*)$} $note -> row status text]} {
            dict set rows $row [dict create text $text stretch 1 status $status pending 0 out_of_reach 0]
        }
    }

    set corners {}
    set listed 0
    foreach item [dict get $spec items] {
        if {[dict get $item name] eq "corners" && ![string match "* more" [dict get $item text]]} {
            set corners [split [string map {", " ,} [dict get $item text]] ,]
            set listed 1
        }
    }

    # Per-corner figures are only in spec/values.csv: report.json keeps a row's worst alone.
    set table [file join $folder spec values.csv]
    set lines [split [string trim [slurp $table]] \n]
    if {[lindex $lines 0] ne "row,where,value,unit,netlist"} { fail "$table has no header of signoff's form" }
    set values {}
    set units {}
    foreach line [lrange $lines 1 end] {
        if {[catch {csv::split $line} fields] || [llength $fields] != 5} { fail "$table: a line that can't be read: $line" }
        lassign $fields row where value unit
        if {![string is double -strict $value]} { fail "$table: $row at $where is not a number: $value" }
        set corner [string trimright [lindex [split $where] 0] ,]
        if {$corner ni $corners} {
            if {$listed} { fail "$table: corner $corner is not among the run's corners" }
            lappend corners $corner
        }
        dict lappend values $row [list $corner $value]
        dict set units $row $unit
    }

    set figures [dict get $report figures]
    set out {}
    dict for {row about} $rows {
        if {![dict exists $values $row]} { fail "$path: row $row has no figure ([dict get $about text])" }
    }
    dict for {row points} $values {
        if {![dict exists $rows $row]} { fail "$table: row $row is not judged in $path" }
        set about [dict get $rows $row]
        set key spec.$row
        if {![dict exists $figures $key]} { set key spec.$row.schematic }
        if {![dict exists $figures $key]} { fail "$path: row $row needs the figure spec.$row, which is missing" }
        set worst [dict get $figures $key]
        if {![string is double -strict $worst]} { fail "$path: figure $key is not a number: $worst" }
        if {![regexp {\((no limit|at (?:least|most) [^)]*)\) at (\S+)} [dict get $about text] -> limit where]} {
            fail "$path: row $row gives no limit and place: [dict get $about text]"
        }
        if {[catch {limits $limit} bounds]} { fail "$path: row $row: $bounds" }
        set found 0
        foreach point $points {
            if {abs([lindex $point 1] - $worst) <= 1e-9 * max(abs($worst), 1e-30)} { set found 1 }
        }
        if {!$found} { fail "$path and $table disagree on row $row: the worst $worst is not among its values" }
        dict set out $row [dict merge $about [dict create \
            worst $worst where [string trimright $where ,] low [lindex $bounds 0] high [lindex $bounds 1] \
            unit [dict get $units $row] points $points]]
    }
    if {![dict size $out]} { fail "$path: the spec check judged no row" }

    dict create name $name verdict [dict get $report verdict] version [dict get $report version] \
        checks $checks rows $out corners $corners path $path time [file mtime $path]
}

# Writing the table

proc corner_cell {row corner} {
    set low [dict get $row low]
    set high [dict get $row high]
    set here {}
    foreach point [dict get $row points] {
        if {[lindex $point 0] eq $corner} { lappend here [lindex $point 1] }
    }
    if {![llength $here]} { return "" }
    set missed 0
    foreach value $here {
        if {[margin $value $low $high] < 0} { set missed 1 }
    }
    set sorted [lsort -real -unique $here]
    if {[llength $sorted] > 1 && ($low eq "") == ($high eq "")} {
        set cell "[number [lindex $sorted 0]]..[number [lindex $sorted end]]"
    } else {
        set worst [lindex $here 0]
        foreach value $here {
            if {[margin $value $low $high] < [margin $worst $low $high]} { set worst $value }
        }
        set cell [number $worst]
    }
    if {$missed} { return "$cell (missed)" }
    return $cell
}

proc status_cell {row} {
    set status [dict get $row status]
    if {[dict get $row stretch]} {
        return [expr {$status eq "measured" ? "printed" : "stretch, $status"}]
    }
    if {$status eq "pass"} { return "met" }
    set words [list missed]
    if {[dict get $row pending]} { lappend words pending }
    if {[dict get $row out_of_reach]} { lappend words "out of reach" }
    join $words ", "
}

proc check_names {checks wanted} {
    set names {}
    dict for {check result} $checks {
        if {[dict get $result status] in $wanted} { lappend names $check }
    }
    expr {[llength $names] ? [join $names ", "] : "none"}
}

proc table {runs commit} {
    set corners {}
    foreach run $runs {
        foreach corner [dict get $run corners] {
            if {$corner ni $corners} { lappend corners $corner }
        }
    }
    set reports [lmap run $runs { dict get $run path }]
    set latest [tcl::mathfunc::max {*}[lmap run $runs { dict get $run time }]]
    set version [join [lsort -unique [lmap run $runs { dict get $run version }]] ", "]

    set sources [join [lmap path $reports { string cat `$path` }] " and "]
    set reported [expr {[llength $runs] > 1 ? "reports $sources" : "report $sources"}]
    set lines [wrap "This section is written by `make results` (scripts/results.tcl) from the sign-off\
        $reported, made by signoff $version on commit $commit (finished by\
        [clock format $latest -format {%Y-%m-%d %H:%M} -gmt 1] UTC). Every corner column holds the\
        worst figure of the row at that corner over its loads, levels and samples. A row bounded\
        on both sides, or only printed, gives its range there." 96]
    lappend lines ""
    lappend lines "| configuration | verdict | checks passed | open | failed | not applicable |"
    lappend lines "|---|---|---|---|---|---|"
    foreach run $runs {
        set checks [dict get $run checks]
        lappend lines "| [dict get $run name] | SIGNOFF [dict get $run verdict] | [check_names $checks pass]\
            | [check_names $checks open] | [check_names $checks {fail error}] | [check_names $checks n/a] |"
    }
    lappend lines ""
    lappend lines "| row | limit | worst | [join $corners " | "] | status |"
    lappend lines "|---|---|---|[string repeat ---| [llength $corners]]---|"
    foreach run $runs {
        set suffix [expr {$run eq [lindex $runs 0] ? "" : " ([dict get $run name])"}]
        dict for {name row} [dict get $run rows] {
            set worst "[number [dict get $row worst]] ([lindex [split [dict get $row where]] 0])"
            set cells [lmap corner $corners { corner_cell $row $corner }]
            lappend lines "| $name$suffix | [limit_text [dict get $row low] [dict get $row high] [dict get $row unit]]\
                | $worst | [join $cells " | "] | [status_cell $row] |"
        }
    }
    return $lines
}

# Main

if {[llength $argv] < 2} { fail "usage: tclsh scripts/results.tcl README RUN_FOLDER ..." }
set readme [lindex $argv 0]
set runs [lmap folder [lrange $argv 1 end] { load_run $folder }]

set root [file dirname [file dirname [file normalize [info script]]]]
if {[catch {exec git -C $root rev-parse --short HEAD} commit]} { fail "can't name the commit: $commit" }
if {[catch {exec git -C $root status --porcelain --untracked-files=no} changes]} { fail "git status: $changes" }

# A table written before leaves the README changed, which is no change to the run.
set own [string range [file normalize $readme] [string length $root/] end]
set changes [lsearch -all -inline -not -exact [lmap line [split $changes \n] { string range $line 3 end }] $own]
if {[llength $changes]} { append commit " with local changes" }

set lines [split [slurp $readme] \n]
set first [lsearch -exact -all $lines $begin]
set last [lsearch -exact -all $lines $end]
if {[llength $first] != 1 || [llength $last] != 1 || $last <= $first} {
    fail "$readme needs exactly one line '$begin' and, below it, one line '$end'"
}
set lines [concat [lrange $lines 0 $first] [list ""] [table $runs $commit] [list ""] [lrange $lines $last end]]

# Write a copy and rename it, so that a failed write leaves the README whole.
set channel [open $readme.tmp w]
puts -nonewline $channel [join $lines \n]
close $channel
file rename -force $readme.tmp $readme
set count 0
foreach run $runs { incr count [dict size [dict get $run rows]] }
puts "results.tcl: $count rows written to $readme"
