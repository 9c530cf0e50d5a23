# trim.tcl: the trim search for one mismatch sample
#
# The fixture (TRIM_FIXTURE, default benches/trim_fixture.sp) holds sources vdd, vinp, vts and
# vt4..vt0 and nodes inp and out. The search reads operating points, and the chosen code minimises
# the worst |vos| over 0.7, 0.9 and 1.1 V; ties go to the smaller |code|, then the positive one.
# That code is then read again at rest in a transient after a supply ramp, and the worst |vos|
# there is the printed vos_abs_mv (vos_search_mv is the search's). TRIM_CODES "lo hi" narrows the
# range for speed and TRIM_NGSPICE replaces the simulator (tests).
# Sourced, it defines namespace trim and runs nothing.

namespace eval trim {
    variable levels {0.7 0.9 1.1}

    # Confirmation at rest: one transient from a dead supply (ramp in us), the first level
    # held to first_us and each later one for dwell_us, each read over its last rest_us
    variable ramp_us 2
    variable first_us 20
    variable dwell_us 15
    variable rest_us 5
    variable ceiling 10n
    # A level whose vos moves by more than 10 uV over the window (a fortieth of the 0.4 mV
    # bar) has not come to rest, and its reading fails the bench.
    variable rest_pp_max 10e-6
    variable failure_re {(?i)no convergence|singular matrix|timestep too small|simulation\(s\) aborted|iteration limit reached|error}
    variable number_re {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
}

# The codes lo..hi of a range "lo hi".
proc trim::codes {range} {
    lassign $range lo hi
    if {[llength $range] != 2 || ![string is integer -strict $lo] || ![string is integer -strict $hi]
            || $lo < -31 || $lo > 0 || $hi < 0 || $hi > 31} {
        error "TRIM_CODES is \"$range\", not \"lo hi\" with -31 <= lo <= 0 <= hi <= 31"
    }
    set codes {}
    for {set k $lo} {$k <= $hi} {incr k} { lappend codes $k }
    return $codes
}

# The trim pins' sources and voltages for code k: {vts v vt4 v ... vt0 v}.
proc trim::pins {k vdd} {
    set pins [list vts [expr {$k < 0 ? $vdd : 0}]]
    foreach bit {4 3 2 1 0} {
        lappend pins vt$bit [expr {(abs($k) >> $bit) & 1 ? $vdd : 0}]
    }
    return $pins
}

proc trim::deck {title includes fixture codes vdd} {
    variable levels
    set lines [list $title]
    foreach path $includes { lappend lines ".include $path" }
    lappend lines [string trimright $fixture] .control "set num_threads=1"
    foreach level $levels {
        foreach k $codes {
            lappend lines "alter vinp dc = $level"
            foreach {source v} [pins $k $vdd] { lappend lines "alter $source dc = $v" }
            lappend lines op "let vos = v(out) - v(inp)" "echo \"TRIMRES $level $k \$&vos\""
        }
    }
    lappend lines .endc .end
    return [join $lines \n]\n
}

# The simulator's output as a dict "level code" -> vos (V); an error if it reports a failure
# or a result is not a number.
proc trim::parse {log} {
    variable failure_re
    variable number_re
    set table {}
    foreach line [split $log \n] {
        if {[regexp $failure_re $line]} { error "the simulator reports: [string trim $line]" }
        if {[regexp {^\s*TRIMRES\s+(\S+)\s+(\S+)\s*(.*?)\s*$} $line -> level k vos]} {
            if {![regexp $number_re $vos]} {
                error "the result at $level V, code $k is not a number: \"$vos\""
            }
            dict set table "$level $k" $vos
        }
    }
    return $table
}

# The code whose worst |vos| over the levels is least (ties: the smaller |code|, then the
# positive one), as a dict {code k worst |vos| (V)}. table maps "level code" -> vos.
proc trim::choose {table codes} {
    variable levels
    set best {}
    foreach k $codes {
        set worst 0.0
        foreach level $levels {
            if {![dict exists $table "$level $k"]} { error "no result at $level V, code $k" }
            set worst [expr {max($worst, abs([dict get $table "$level $k"]))}]
        }
        if {$best eq "" || $worst < [dict get $best worst] || ($worst == [dict get $best worst]
                && (abs($k) < abs([dict get $best code])
                    || (abs($k) == abs([dict get $best code]) && $k > 0)))} {
            set best [dict create code $k worst $worst]
        }
    }
    return $best
}

# One ngspice session in the run folder, trimN.sp for the Nth, over the given codes.
proc trim::simulate {title includes circuit vdd sim codes} {
    variable session
    incr session
    set name trim$session
    set f [open $name.sp w]
    puts -nonewline $f [deck $title $includes $circuit $codes $vdd]
    close $f

    # stdout and stderr apart: ngspice's notes (gmin stepping) on stderr would otherwise
    # land inside the echoed result lines
    if {[catch {exec {*}$sim -b $name.sp > $name.log 2> $name.err} msg]} {
        error "the simulation failed ($msg); see [file join [pwd] $name.log] and $name.err"
    }
    set f [open $name.err]
    set err [read $f]
    close $f
    set f [open $name.log]
    set log [read $f]
    close $f
    parse $err
    set table [parse $log]
    foreach level {0.7 0.9 1.1} {
        foreach k $codes {
            if {![dict exists $table "$level $k"]} { error "no result at $level V, code $k in $name.log" }
        }
    }
    return $table
}

# The chosen code confirmed at rest: one transient from a dead supply, vdd and the trim pins
# at logic 1 ramped together, inp stepped through the levels in 10 ns edges, and vos averaged
# over the last rest_us of each level.
proc trim::confirm_deck {title includes fixture k vdd} {
    variable levels
    variable ramp_us
    variable first_us
    variable dwell_us
    variable rest_us
    variable ceiling
    set lines [list $title]
    foreach path $includes { lappend lines ".include $path" }
    lappend lines [string trimright $fixture]
    lappend lines "* The buffer oscillates with no load, so the transient carries the 12 nF end of the range."
    lappend lines "cl out lx 12n" "rl lx 0 0.05"
    lappend lines .control "set num_threads=1" "save v(inp) v(out)"
    lappend lines "alter @vdd\[pwl\] = \[ 0 0 ${ramp_us}u $vdd \]"
    foreach {source v} [pins $k $vdd] {
        if {$v == 0} {
            lappend lines "alter $source dc = 0"
        } else {
            lappend lines "alter @$source\[pwl\] = \[ 0 0 ${ramp_us}u $v \]"
        }
    }
    # Level i ends at first_us + (i - 1) dwell_us; the next one starts 10 ns later.
    set pwl [list 0 [lindex $levels 0]]
    set ends {}
    set end $first_us
    foreach level $levels {
        if {[llength $ends]} { lappend pwl [format %gu [expr {[lindex $ends end] + 0.01}]] $level }
        lappend ends $end
        lappend pwl [format %gu $end] $level
        set end [expr {$end + $dwell_us}]
    }
    # The 10 ns ceiling is a fortieth of the period of the fastest loop at 12 nF (the local
    # one, at most 2.52 MHz over the five corners: loopl, extracted); at 5 ns the readings
    # at rest agreed to 0.03 uV (tt, sample 1). Each level has its own measure names,
    # because a failed measure would otherwise hand on the previous level's value.
    lappend lines "alter @vinp\[pwl\] = \[ $pwl \]"
    lappend lines "tran $ceiling [format %gu [lindex $ends end]] 0 $ceiling uic" "let vos = v(out) - v(inp)"
    set i 0
    foreach level $levels end $ends {
        incr i
        set from [format %gu [expr {$end - $rest_us}]]
        set to [format %gu $end]
        lappend lines \
            "meas tran rest_vos$i avg vos from=$from to=$to" \
            "meas tran rest_pp$i pp vos from=$from to=$to" \
            "echo \"TRIMREST $level $k \$&rest_vos$i \$&rest_pp$i\""
    }
    lappend lines .endc .end
    return [join $lines \n]\n
}

# The confirmation's output as a dict level -> {vos pp} (V); an error if the simulator reports
# a failure, a level is missing or a result is not a number.
proc trim::parse_rest {log} {
    variable failure_re
    variable number_re
    variable levels
    set table {}
    foreach line [split $log \n] {
        if {[regexp $failure_re $line]} { error "the simulator reports: [string trim $line]" }
        if {[regexp {^\s*TRIMREST\s+(\S+)\s+(\S+)\s*(.*?)\s*$} $line -> level k rest]} {
            set values [split [regsub -all {\s+} $rest " "] " "]
            if {[llength $values] != 2 || ![regexp $number_re [lindex $values 0]]
                    || ![regexp $number_re [lindex $values 1]]} {
                error "the reading at rest at $level V, code $k is not two numbers: \"$rest\""
            }
            dict set table $level $values
        }
    }
    foreach level $levels {
        if {![dict exists $table $level]} { error "no reading at rest at $level V" }
    }
    return $table
}

# Runs the confirmation in the run folder (confirm.sp); returns dict level -> {vos pp} (V). A
# level whose vos still moves by more than rest_pp_max over the window is not at rest and fails.
proc trim::confirm {title includes circuit vdd sim k} {
    variable rest_pp_max
    set f [open confirm.sp w]
    puts -nonewline $f [confirm_deck $title $includes $circuit $k $vdd]
    close $f
    if {[catch {exec {*}$sim -b confirm.sp > confirm.log 2> confirm.err} msg]} {
        error "the confirmation failed ($msg); see [file join [pwd] confirm.log] and confirm.err"
    }
    set f [open confirm.err]
    set err [read $f]
    close $f
    set f [open confirm.log]
    set log [read $f]
    close $f
    parse $err
    set rest {}
    dict for {level values} [parse_rest $log] {
        lassign $values vos pp
        if {$pp > $rest_pp_max} {
            error [format "code %d at %s V is not at rest: vos moves by %.3g uV over the last 5 us" \
                $k $level [expr {$pp * 1e6}]]
        }
        dict set rest $level [list $vos $pp]
    }
    return $rest
}

# The search: the ends of the range and code 0 first, then codes around where vos at 0.9 V
# crosses zero, widened until the chosen code's neighbours are simulated. vos rises with the
# code at every level, so the worst |vos| has one minimum and the neighbours decide it.
# simulate is a command prefix called with a list of codes; it returns their table.
proc trim::search {simulate codes} {
    set lo [lindex $codes 0]
    set hi [lindex $codes end]
    set first [lsort -integer -unique [list $lo 0 $hi]]
    set table [{*}$simulate $first]
    set done $first

    set estimate 0
    set least {}
    foreach k $first {
        set v [dict get $table "0.9 $k"]
        if {$least eq "" || abs($v) < $least} {
            set least [expr {abs($v)}]
            set estimate $k
        }
    }
    foreach k1 [lrange $first 0 end-1] k2 [lrange $first 1 end] {
        set v1 [dict get $table "0.9 $k1"]
        set v2 [dict get $table "0.9 $k2"]
        if {$v1 != $v2 && $v1 * $v2 <= 0} {
            set estimate [expr {round($k1 + (0.0 - $v1) * ($k2 - $k1) / ($v2 - $v1))}]
        }
    }

    set centre $estimate
    for {set round 0} {$round < 20} {incr round} {
        set wanted {}
        for {set k [expr {$centre - 3}]} {$k <= $centre + 3} {incr k} {
            if {$k >= $lo && $k <= $hi && $k ni $done} { lappend wanted $k }
        }
        if {[llength $wanted]} {
            set table [dict merge $table [{*}$simulate $wanted]]
            set done [lsort -integer -unique [concat $done $wanted]]
        }
        set best [choose $table $done]
        set k [dict get $best code]
        set open 0
        foreach n [list [expr {$k - 1}] [expr {$k + 1}]] {
            if {$n >= $lo && $n <= $hi && $n ni $done} { set open 1 }
        }
        if {!$open} { return [list $best $table $done] }
        set centre $k
    }
    error "the search did not close round code $k"
}

proc trim::main {} {
    global env
    foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_VDD} {
        if {![info exists env($name)] || $env($name) eq ""} { error "$name is not set" }
    }
    set vdd $env(SIGNOFF_VDD)
    if {![string is double -strict $vdd] || $vdd <= 0} { error "SIGNOFF_VDD is \"$vdd\", not a supply" }
    set codes [codes [expr {[info exists env(TRIM_CODES)] ? $env(TRIM_CODES) : "-31 31"}]]
    set fixture [expr {[info exists env(TRIM_FIXTURE)] ? $env(TRIM_FIXTURE) : "benches/trim_fixture.sp"}]
    if {![file isfile $fixture]} { error "no fixture $fixture" }
    set f [open $fixture]
    set circuit [read $f]
    close $f
    regsub -all -line {^\.include\s+([^/\s]\S*)$} $circuit ".include [file join [pwd] \\1]" circuit

    set root [pwd]
    set includes [list [file normalize $env(SIGNOFF_HEADER)] [file normalize $env(SIGNOFF_NETLIST)] \
        [file join $root spice refbuf.spice]]
    set conditions ""
    foreach {name label} {SIGNOFF_CORNER corner SIGNOFF_TEMP temp SIGNOFF_SEED seed} {
        if {[info exists env($name)]} { append conditions ", $label $env($name)" }
    }
    set title "silrefdrive trim bench: offset against trim code$conditions"
    set dir $env(SIGNOFF_DIR)
    file mkdir $dir
    set sim [expr {[info exists env(TRIM_NGSPICE)] ? $env(TRIM_NGSPICE) : "ngspice"}]
    cd $dir
    set ::trim::session 0
    lassign [search [list trim::simulate $title $includes $circuit $vdd $sim] $codes] best table
    set k [dict get $best code]
    set title "silrefdrive trim bench: code $k at rest after a supply ramp$conditions"
    set rest [confirm $title $includes $circuit $vdd $sim $k]

    set worst 0.0
    set moving 0.0
    dict for {level values} $rest {
        lassign $values vos pp
        set worst [expr {max($worst, abs($vos))}]
        set moving [expr {max($moving, $pp)}]
    }
    puts "code = $k"
    puts [format "vos_abs_mv = %.5f" [expr {$worst * 1e3}]]
    puts [format "vos_search_mv = %.5f" [expr {[dict get $best worst] * 1e3}]]
    foreach level {0.7 0.9 1.1} name {vos07 vos09 vos11} {
        puts [format "%s_mv = %.5f" $name [expr {[dict get $table "$level $k"] * 1e3}]]
        puts [format "%s_rest_mv = %.5f" $name [expr {[lindex [dict get $rest $level] 0] * 1e3}]]
    }
    puts [format "rest_pp_uv = %.4f" [expr {$moving * 1e6}]]
    puts [format "vos_raw_mv = %.5f" [expr {[dict get $table "0.9 0"] * 1e3}]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch trim::main msg]} {
        puts stderr "trim: $msg"
        exit 1
    }
}
