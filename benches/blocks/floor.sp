* blocks/floor: output-device currents during the settle bench's 10 mV edges, schematic core
.include build/netlist/refbuf_sch.spice
.include benches/fixture.sp
.param dv = {vin < 0.9 ? 0.01 : -0.01}
.param t1 = 3u
.param t2 = 18u
vsig sig 0 pwl(0 {vin} {t1} {vin} {t1+10n} {vin+dv} {t2} {vin+dv} {t2+10n} {vin})
rsig sig inp 1k
xdut vdd 0 inp out out iref trim_sign trim4 trim3 trim2 trim1 trim0 refbuf_sch
cl out lx {cload}
rl lx 0 0.05
.options reltol=1e-6 vntol=1e-7 chgtol=1e-18

.control
save v(out) @m.xdut.xo.x4.xmf.msky130_fd_pr__pfet_01v8_lvt[id] @m.xdut.xo.x4.xmn.msky130_fd_pr__nfet_01v8[id]
tran 2n 33.2u 0 10n

* peak each way, and the idle device's floor during the edges
let imf = abs(@m.xdut.xo.x4.xmf.msky130_fd_pr__pfet_01v8_lvt[id])
let imn = abs(@m.xdut.xo.x4.xmn.msky130_fd_pr__nfet_01v8[id])
meas tran mf_peak max imf from=2.9u to=33u
meas tran mn_peak max imn from=2.9u to=33u
meas tran mf_floor min imf from=2.9u to=33u
meas tran mn_floor min imn from=2.9u to=33u
let mf_pk_ua = mf_peak*1e6
let mn_pk_ua = mn_peak*1e6
let mf_fl_ua = mf_floor*1e6
let mn_fl_ua = mn_floor*1e6
echo "mf_peak_ua = $&mf_pk_ua"
echo "mn_peak_ua = $&mn_pk_ua"
echo "mf_floor_ua = $&mf_fl_ua"
echo "mn_floor_ua = $&mn_fl_ua"
.endc
.end
