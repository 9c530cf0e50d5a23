* powerup: vdd ramps from 0 to {vdd} in 10 us (bench iref supply already up); start-up of the
* self-biased loops is shown by |out - inp| 200 us after the ramp starts.
.include spice/ota4.spice
.include spice/refbuf.spice
vdd vdd 0 pwl(0 0 10u {vdd})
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
tran 20n 200u 0 50n uic
meas tran vo find v(out) at=200u
meas tran vi find v(inp) at=200u
let err_mv = abs(vo - vi)*1e3
echo "err_mv = $&err_mv"
.endc
.end
