* psrr: supply rejection of the unity-gain buffer, AC on vdd; psrr_db = -20 log|v(out)/v(vdd)|
.include spice/ota4.spice
.include spice/refbuf.spice
vdd vdd 0 dc {vdd} ac 1
vbs vbs 0 {vdd}
ibref vbs_r 0 10u
XMB1 vbs_r vbs_r vbs vbs sky130_fd_pr__pfet_01v8_lvt L=2 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMB2 iref vbs_r vbs vbs sky130_fd_pr__pfet_01v8_lvt L=2 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
vsig sig 0 {vin}
rsig sig inp 1k
xdut vdd 0 inp out out iref 0 0 0 0 0 0 refbuf
cl out lx {cload}
rl lx 0 0.05
.control
ac dec 10 1k 10meg
meas ac g100k find vdb(out) at=100k
let psrr_db = -g100k
echo "psrr_db = $&psrr_db"
.endc
.end
