* blocks/chain: the ratio chain at rest (gma's current, o1 - d1, the idle output current)
.include build/netlist/refbuf_sch.spice
.include benches/fixture.sp
vsig sig 0 {vin}
rsig sig inp 1k
xdut vdd 0 inp out out iref trim_sign trim4 trim3 trim2 trim1 trim0 refbuf_sch
cl out lx 400p
rl lx 0 0.05

.control
save v(out) v(xdut.xo.o1) v(xdut.xo.x1.d1) @m.xdut.xo.x2.xma.msky130_fd_pr__pfet_01v8_lvt[id] @m.xdut.xo.x4.xmf.msky130_fd_pr__pfet_01v8_lvt[id] @m.xdut.xo.x4.xmn.msky130_fd_pr__nfet_01v8[id] @m.xdut.xo.x1.xm4.msky130_fd_pr__pfet_01v8_lvt[id]
tran 5n 30u

* read at rest, the last 5 us
meas tran ima avg @m.xdut.xo.x2.xma.msky130_fd_pr__pfet_01v8_lvt[id] from=25u to=30u
meas tran imf avg @m.xdut.xo.x4.xmf.msky130_fd_pr__pfet_01v8_lvt[id] from=25u to=30u
meas tran imn avg @m.xdut.xo.x4.xmn.msky130_fd_pr__nfet_01v8[id] from=25u to=30u
meas tran iload avg @m.xdut.xo.x1.xm4.msky130_fd_pr__pfet_01v8_lvt[id] from=25u to=30u
meas tran vo1 avg v(xdut.xo.o1) from=25u to=30u
meas tran vd1 avg v(xdut.xo.x1.d1) from=25u to=30u
let gma_ua = abs(ima)*1e6
let idle_ua = abs(imn)*1e6
let mf_ua = abs(imf)*1e6
let load_ua = abs(iload)*1e6
let o1_d1_mv = (vo1 - vd1)*1e3
echo "gma_ua = $&gma_ua"
echo "load_ua = $&load_ua"
echo "o1_d1_mv = $&o1_d1_mv"
echo "idle_ua = $&idle_ua"
echo "mf_ua = $&mf_ua"
.endc
.end
