# stepsweep.tcl - overshoot and 0.1 % settling time of every edge of the step sweep
#
# Usage: tclsh scripts/stepsweep.tcl ?FILE?   (default $SIGNOFF_DIR/stepsweep.dat)

set sizes {10 20 50 100}   ;# mV, each stepped once away from the level and back
set detect 2e-3            ;# the input is on a step while this far or more off its level
set guard 0.1e-6           ;# an edge's window ends this long before the next edge
set min_rows 100

proc fail {msg} {
    puts stderr "stepsweep: $msg"
    exit 1
}
source [file join [file dirname [info script]] wrdata.tcl]

# The first index whose time is after x
proc index_after {t x} {
    set lo 0
    set hi [llength $t]
    while {$lo < $hi} {
        set mid [expr {($lo + $hi) / 2}]
        if {[lindex $t $mid] <= $x} { set lo [expr {$mid + 1}] } else { set hi $mid }
    }
    return $lo
}

# The time at which vs crosses level between samples i and i+1
proc crossing {t vs i level} {
    set ta [lindex $t $i]
    set va [lindex $vs $i]
    set vb [lindex $vs $i+1]
    expr {$ta + ($level - $va) / ($vb - $va) * ([lindex $t $i+1] - $ta)}
}

# Steps on the input, each as {size away return direction}, size in volts. A step is a run
# of samples at least $detect off the first value v0. Its level is the sample farthest from
# v0, and both its edges are timed where the input crosses the midpoint.
proc steps {path t vin} {
    set v0 [lindex $vin 0]
    set n [llength $vin]
    set found {}
    set i 1
    while {$i < $n} {
        if {abs([lindex $vin $i] - $v0) < $::detect} { incr i; continue }
        set first $i
        while {$i < $n && abs([lindex $vin $i] - $v0) >= $::detect} { incr i }
        if {$i == $n} { fail "$path: truncated: it ends while the input is off its level" }
        set last [expr {$i - 1}]

        set v1 [lindex $vin $first]
        foreach x [lrange $vin $first $last] {
            if {abs($x - $v0) > abs($v1 - $v0)} { set v1 $x }
        }
        set mid [expr {($v0 + $v1) / 2.0}]
        set sense [expr {$v1 > $v0 ? 1 : -1}]

        set j [expr {$first - 1}]
        while {$sense * ([lindex $vin $j+1] - $mid) < 0} { incr j }
        set away [crossing $t $vin $j $mid]
        set k $last
        while {$sense * ([lindex $vin $k] - $mid) < 0} { incr k -1 }
        set back [crossing $t $vin $k $mid]

        lappend found [list [expr {abs($v1 - $v0)}] $away $back $sense]
    }
    return $found
}

# Overshoot past the value at tb (a share of size), the settling time from ta and whether out
# is at rest over the last 10 % of the window, for an edge in direction 1 (rise) or -1 (fall)
proc judge {t vout ta tb size direction} {
    set final [at $t $vout $tb]
    set band [expr {1e-3 * $size}]
    set pts [list $ta [at $t $vout $ta]]
    set lo [index_after $t $ta]
    set hi [index_after $t $tb]
    foreach ti [lrange $t $lo $hi-1] vi [lrange $vout $lo $hi-1] {
        if {$ti < $tb} { lappend pts $ti $vi }
    }
    lappend pts $tb $final

    set peak 0.0
    foreach {- v} $pts {
        set peak [expr {max($peak, $direction * ($v - $final))}]
    }
    set overshoot [expr {$peak / $size}]

    set tin [band_entry $pts $final $band]
    if {$tin eq ""} { return [list $overshoot 0.0 1] }
    return [list $overshoot [expr {$tin - $ta}] [expr {$tin <= $tb - 0.1 * ($tb - $ta)}]]
}

set path [wave_file scripts/stepsweep.tcl stepsweep.dat]
lassign [read_wave $path] t vin vout

# Steps against the nominal sizes
set found [steps $path $t $vin]
if {[llength $found] != [llength $sizes]} {
    fail "$path: [expr {2 * [llength $found]}] input edges, not [expr {2 * [llength $sizes]}]\
        (a step away and back for each of $sizes mV)"
}
set edges {}
foreach step $found {
    lassign $step size away back sense
    set mv [expr {$size * 1e3}]
    set nominal [lindex $sizes 0]
    foreach n $sizes {
        if {abs($n - $mv) < abs($nominal - $mv)} { set nominal $n }
    }
    if {abs($mv - $nominal) > 0.1 * $nominal} {
        fail [format "%s: a step of %.3f mV, none of %s mV" $path $mv $sizes]
    }
    if {[info exists seen($nominal)]} { fail "$path: two steps of $nominal mV" }
    set seen($nominal) 1
    lappend edges [list $away $nominal $size $sense] [list $back $nominal $size [expr {-$sense}]]
}

# Windows: edge to next edge less the guard, the last edge to the end of the file
set tend [lindex $t end]
set longest 0.0
set windows {}
foreach this [lrange $edges 0 end-1] next [lrange $edges 1 end] {
    set ta [lindex $this 0]
    set tb [expr {[lindex $next 0] - $guard}]
    if {$tb <= $ta} { fail "$path: input edges less than [expr {$guard * 1e6}] us apart" }
    set longest [expr {max($longest, $tb - $ta)}]
    lappend windows [list $ta $tb]
}
set ta [lindex $edges end 0]
if {$tend - $ta < $longest} {
    fail [format "%s: truncated: it ends %.4f us after the last edge, whose window must be as\
        long as the others (%.4f us)" $path [expr {($tend - $ta) * 1e6}] [expr {$longest * 1e6}]]
}
lappend windows [list $ta $tend]

# Each edge, then the worst of each size and of all
set worst_overshoot 0.0
set worst_ts 0.0
foreach edge $edges window $windows {
    lassign $edge - nominal size direction
    lassign $window ta tb
    set which [expr {$direction > 0 ? "rise" : "fall"}]
    lassign [judge $t $vout $ta $tb $size $direction] overshoot ts at_rest
    if {!$at_rest} {
        puts stderr "note: the $nominal mV [expr {$direction > 0 ? "rising" : "falling"}] edge\
            is not at rest at the end of its window"
        set ts [expr {$tb - $ta}]
    }
    set overshoot_pct($nominal,$which) [expr {$overshoot * 100}]
    set ts_us($nominal,$which) [expr {$ts * 1e6}]
    set worst_overshoot [expr {max($worst_overshoot, $overshoot_pct($nominal,$which))}]
    set worst_ts [expr {max($worst_ts, $ts_us($nominal,$which))}]
}

puts [format "overshoot_pct = %.4f" $worst_overshoot]
puts [format "ts_us = %.4f" $worst_ts]
foreach n $sizes {
    puts [format "overshoot_${n}mv_pct = %.4f" [expr {max($overshoot_pct($n,rise), $overshoot_pct($n,fall))}]]
    puts [format "ts_${n}mv_us = %.4f" [expr {max($ts_us($n,rise), $ts_us($n,fall))}]]
    foreach which {rise fall} {
        puts [format "overshoot_${n}mv_${which}_pct = %.4f" $overshoot_pct($n,$which)]
        puts [format "ts_${n}mv_${which}_us = %.4f" $ts_us($n,$which)]
    }
}
