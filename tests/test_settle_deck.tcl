# test_settle_deck.tcl - the settle deck's numerical resolution on the real buffer (tt, 27 C,
# 12 nF, 0.7 V): with no input step the output rests flat to under 1 uV, and the settling
# time moves by under 2 % when reltol is cut tenfold. Needs ngspice, the sky130A kit under
# PDK_ROOT and the leaf netlists in build/netlist (make netlist).

source [file join [file dirname [info script]] harness.tcl]

set settle [file join $root scripts settle.tcl]
set tclsh [info nameofexecutable]
set lib [file join $::env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]

set tmp [file join $root tests cases tmp settle_deck-[pid]]
file mkdir $tmp

# The bench deck with its relative includes made absolute, behind a header for tt, 27 C.
proc deck {name edit} {
    global root lib tmp
    set f [open [file join $root benches settle.sp]]
    set body [read $f]
    close $f
    set body [string map [list ".include spice/" ".include $root/spice/" \
                              ".include benches/" ".include $root/benches/"] $body]
    set body [{*}$edit $body]
    set cells ""
    foreach c {bias stage1 trim stage2 stage3 stage4} {
        append cells ".include $root/build/netlist/$c.spice\n"
    }
    set dir [file join $tmp $name]
    file mkdir $dir
    set f [open [file join $dir .spiceinit] w]
    puts $f "set num_threads=1\nset ngbehavior=hsa"
    close $f
    set f [open [file join $dir run.sp] w]
    puts $f "* settle deck resolution: $name\n.lib $lib tt\n.temp 27\n.param vdd=1.8 vin=0.7 cload=12n\n$cells[regsub {^[^\n]*\n} $body {}]"
    close $f
    return $dir
}
proc simulate {dir} {
    set here [pwd]
    cd $dir
    set rc [catch {exec ngspice -b run.sp > run.log 2> run.err} msg]
    cd $here
    if {$rc} { error "ngspice failed in $dir: $msg" }
}
proc ts_of {dir} {
    global tclsh settle
    set out [exec $tclsh $settle [file join $dir settle.dat]]
    regexp {ts_us = (\S+)} $out -> ts
    return $ts
}

set same {apply {{b} { return $b }}}
set finer {apply {{b} { string map {"reltol=1e-6" "reltol=1e-7"} $b }}}
set flat {apply {{b} { regsub {\.param dv = [^\n]*} $b {.param dv = 0} }}}

if {[catch {
    set d0 [deck nominal $same]
    set d1 [deck finer $finer]
    set d2 [deck resting $flat]
    foreach d [list $d0 $d1 $d2] { simulate $d }
} msg]} {
    check settle_deck_runs 0 $msg
} else {
    check settle_deck_runs 1
    set ts0 [ts_of $d0]
    set ts1 [ts_of $d1]
    puts "settle deck: ts $ts0 us at reltol 1e-6, $ts1 us at 1e-7"
    check settle_deck_reltol_2pct {abs($ts1 - $ts0) / $ts0 < 0.02} "ts $ts0 us at reltol 1e-6, $ts1 us at 1e-7"
    # resting line: the output from 2 us to the end, no step at the input
    set f [open [file join $d2 settle.dat]]
    gets $f
    set lo 1e9
    set hi -1e9
    while {[gets $f line] >= 0} {
        lassign $line t vi vo
        if {$t < 2e-6} continue
        set lo [expr {min($lo, $vo)}]
        set hi [expr {max($hi, $vo)}]
    }
    close $f
    puts [format "settle deck: resting output moves %.3f uV" [expr {($hi - $lo) * 1e6}]]
    check settle_deck_flat_1uv {$hi - $lo < 1e-6} "resting output moves [expr {($hi - $lo) * 1e6}] uV"
}
file delete -force $tmp
finish
