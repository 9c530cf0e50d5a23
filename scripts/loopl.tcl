# loopl.tcl: runs benches/loopl.sp on the core with the out plate of Cm brought out as port cmt

namespace eval loopl {
    variable failure_re {(?i)no convergence|singular matrix|timestep too small|simulation\(s\) aborted|iteration limit reached|error|failed}
    variable figures {loc_fc_mhz loc_pm_deg loc_gm_db}
}

# Cm's units are the MIM capacitors from o1 (top plate) to out in subcircuit ota4; each of them
# moves its out terminal to the new port cmt. A netlist with no such unit, or no ota4, is refused.
proc loopl::open_core {text} {
    set out {}
    set inside 0
    set moved 0
    set found 0
    foreach line [split $text \n] {
        if {[regexp -nocase {^\.subckt\s+ota4\s} $line]} {
            set inside 1
            set found 1
            append line " cmt"
        } elseif {$inside && [regexp -nocase {^\.ends} $line]} {
            set inside 0
        } elseif {$inside && [regexp -nocase {^(x\S+)\s+o1\s+out\s+(sky130_fd_pr__cap_mim_m3_1\s.*)$} $line -> name rest]} {
            set line "$name o1 cmt $rest"
            incr moved
        }
        lappend out $line
    }
    if {!$found} { error "no subcircuit ota4 in the netlist" }
    if {$moved == 0} { error "no MIM unit from out to o1 in ota4" }
    return [join $out \n]
}

# The bench deck with its includes made absolute, after the header and the opened core.
proc loopl::deck {root header cells} {
    set f [open [file join $root benches loopl.sp]]
    set body [read $f]
    close $f
    regsub -all -line {^\.include\s+(\S+)$} $body ".include [file join $root \\1]" body
    return "loopl: local Miller loop\n.include $header\n.include $cells\n$body\n.end\n"
}

# Figures from ngspice's output; a failure message or a missing or non-numeric figure is an error.
proc loopl::figures {log} {
    variable failure_re
    variable figures
    if {[regexp $failure_re $log what]} { error "ngspice reported \"$what\"" }
    set result {}
    foreach name $figures {
        if {![regexp -line "^$name = (\\S+)\$" $log -> value] || ![string is double -strict $value]
                || [regexp -nocase {nan|inf} $value]} {
            error "no numeric $name in the ngspice output"
        }
        lappend result $name $value
    }
    return $result
}

proc loopl::main {} {
    global env
    foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR} {
        if {![info exists env($name)]} { error "$name is not set" }
    }
    set root [pwd]
    set dir [file normalize $env(SIGNOFF_DIR)]

    set f [open $env(SIGNOFF_NETLIST)]
    set text [read $f]
    close $f
    set cells [file join $dir cells_open.spice]
    set f [open $cells w]
    puts $f [open_core $text]
    close $f

    set deck [file join $dir loopl.sp]
    set f [open $deck w]
    puts -nonewline $f [deck $root [file normalize $env(SIGNOFF_HEADER)] $cells]
    close $f

    if {[catch {exec ngspice -b $deck 2>@1} log]} { error "ngspice failed: [string range $log end-400 end]" }
    set f [open [file join $dir loopl.log] w]
    puts $f $log
    close $f
    foreach {name value} [figures $log] { puts "$name = $value" }
}

if {[info script] eq $::argv0} {
    if {[catch loopl::main message]} {
        puts stderr "loopl.tcl: $message"
        exit 1
    }
}
