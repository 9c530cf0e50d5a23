# Extracted coupling from o1, d1 and ib1 to the trim's reference gates and the inputs (make coupling)
if {[catch {
drc off
gds read build/layout/ota4.gds
load ota4
select top cell
expand
file mkdir build/layout/coupling
cd build/layout/coupling
extract no resistance
extract all
ext2spice hierarchy off
ext2spice cthresh 0
ext2spice -o ota4.spice ota4

# Rz as drawn and as the schematic has it, for layout/rz.sp
set rz [open rz.spice w]
foreach {file cell} {../../netlist/stage2.spice rz_schematic ota4.spice rz_drawn} {
    set f [open $file]
    set text [read $f]
    close $f
    foreach line [split $text \n] {
        if {[regexp {^(X\S+) \S+ \S+ \S+ (sky130_fd_pr__res_high_po\S*.*)$} $line -> name rest]} {
            puts $rz ".subckt $cell a b body\n$name a b body $rest\n.ends"
        }
    }
}
foreach line [split $text \n] {
    if {[regexp {^C\S+ (\S+) (\S+) ([0-9.e+-]+)([afp]?)} $line -> n1 n2 value unit]} {
        set scale [dict get {a 1e-3 f 1 p 1e3 {} 1e15} $unit]
        set key [lsort [list $n1 $n2]]
        dict incr total $key 0
        dict set total $key [expr {[dict get $total $key] + $value * $scale}]
    }
}
close $rz

foreach {from to} {o1 ibt o1 pd o1 inp o1 inn d1 inp d1 inn ib1 inp ib1 inn} {
    set key [lsort [list $from $to]]
    set value [expr {[dict exists $total $key] ? [dict get $total $key] : 0.0}]
    puts [format "coupling %-3s to %-3s %7.3f fF" $from $to $value]
}
} problem]} {
    puts "coupling.tcl: $problem"
    exit 1
}
quit -noprompt
