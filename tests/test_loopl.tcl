# test_loopl.tcl - scripts/loopl.tcl opens Cm in either netlist and reads its figures

source [file join [file dirname [info script]] harness.tcl]
source [file join $root scripts loopl.tcl]

# schematic form: one instance with MF and m
set schematic {.subckt ota4 vdd vss inp inn out ib1 ibr ibt trim_sign trim4 trim3 trim2 trim1 trim0
x4 vdd vss o1 o3 out stage4
XCM o1 out sky130_fd_pr__cap_mim_m3_1 W=27 L=27 MF=6 m=6
.ends ota4
.subckt stage2 vdd vss o1 o2
XCZ zg vss sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1 m=1
.ends}
set opened [loopl::open_core $schematic]
check sch_port {[regexp -line {^\.subckt ota4 .* trim0 cmt$} $opened]}
check sch_moved {[regexp -line {^XCM o1 cmt sky130_fd_pr__cap_mim_m3_1 W=27 L=27 MF=6 m=6$} $opened]}
check sch_other_cap {[regexp -line {^XCZ zg vss } $opened]}

# extracted form: six units, other MIMs and a parasitic capacitor between out and o1
set extracted {.subckt ota4 vdd vss inp inn out ib1 ibr ibt trim_sign trim4 trim3 trim2 trim1 trim0
X36 x2_zg vss sky130_fd_pr__cap_mim_m3_1 l=7 w=7
X42 o1 out sky130_fd_pr__cap_mim_m3_1 l=27 w=27
X61 o1 out sky130_fd_pr__cap_mim_m3_1 l=27 w=27
X50 o3 vss sky130_fd_pr__cap_mim_m3_1 l=2 w=2
X65 o1 out sky130_fd_pr__cap_mim_m3_1 l=27 w=27
C12 out o1 1.5f
.ends}
set opened [loopl::open_core $extracted]
check ext_moved {[llength [regexp -all -inline -line {^X\d+ o1 cmt } $opened]] == 3}
check ext_left {![regexp -line {^X\d+ o1 out } $opened]}
check ext_parasitic_kept {[regexp -line {^C12 out o1 1.5f$} $opened]}
check ext_zg_kept {[regexp -line {^X36 x2_zg vss } $opened]}

# a netlist with no Cm, or no ota4, is refused
check no_cm {[catch {loopl::open_core [string map {"XCM o1 out" "XCM out o1"} $schematic]}]}
check no_ota4 {[catch {loopl::open_core [string map {".subckt ota4 " ".subckt ota5 "} $schematic]}]}

# figures: all three numbers, else an error
set log "loc_fc_mhz = 16.79\nloc_pm_deg = 49.19\nloc_gm_db = 11.96\n"
check figures_read {[loopl::figures $log] eq {loc_fc_mhz 16.79 loc_pm_deg 49.19 loc_gm_db 11.96}}
check figures_missing {[catch {loopl::figures "loc_fc_mhz = 16.79\nloc_pm_deg = 49.19\n"}]}
check figures_garbled {[catch {loopl::figures "loc_fc_mhz = 16.79\nloc_pm_deg = nan\nloc_gm_db = 11.96\n"}]}
check figures_failed_measure {[catch {loopl::figures "Error: measure fc failed\n$log"}]}

finish
