* Bench fixture shared by the decks: supply, reference current and trim pins.
* iref comes from a real PMOS mirror on its own bench supply (vbs), so i(vdd) is the IP's
* pin alone and the iref pin sees a transistor's compliance, not an ideal source.
vdd vdd 0 {vdd}
vbs vbs 0 {vdd}
ibref vbs_r 0 10u
XMB1 vbs_r vbs_r vbs vbs sky130_fd_pr__pfet_01v8_lvt L=2 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMB2 iref vbs_r vbs vbs sky130_fd_pr__pfet_01v8_lvt L=2 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
* trim pins at code 0 (static logic levels)
vts trim_sign 0 0
vt4 trim4 0 0
vt3 trim3 0 0
vt2 trim2 0 0
vt1 trim1 0 0
vt0 trim0 0 0
