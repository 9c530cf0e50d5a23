* Circuit around the buffer for scripts/trim.tcl: unity gain, input level source vinp,
* trim pins vts and vt4..vt0 (altered by the search), no load (operating points).
vdd vdd 0 {vdd}
vbs vbs 0 {vdd}
ibref vbs_r 0 10u
XMB1 vbs_r vbs_r vbs vbs sky130_fd_pr__pfet_01v8_lvt L=2 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMB2 iref vbs_r vbs vbs sky130_fd_pr__pfet_01v8_lvt L=2 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
vts trim_sign 0 0
vt4 trim4 0 0
vt3 trim3 0 0
vt2 trim2 0 0
vt1 trim1 0 0
vt0 trim0 0 0
vinp sig 0 0.9
rsig sig inp 1k
xdut vdd 0 inp out out iref trim_sign trim4 trim3 trim2 trim1 trim0 refbuf
