* stepsweep: unity-gain steps of 10, 20, 50 and 100 mV inward at level vin and back, load cload + 50 mOhm
* Post: tclsh scripts/stepsweep.tcl reads stepsweep.dat and prints overshoot and settling for each edge.
.include spice/ota4.spice
.include spice/refbuf.spice
.include benches/fixture.sp

* steps go inward: up from 0.7 V, down from 1.1 V
.param direction = {vin < 0.9 ? 1 : -1}
.param t0 = 3u
.param window = 10u
.param rise = 10n
.param tstop = {t0 + 8*window + 0.2u}

* input through 1 kOhm with 10 ns edges, one window an edge
vsig sig 0 pwl(0 {vin} {t0} {vin}
+ {t0+rise} {vin+direction*0.01} {t0+window} {vin+direction*0.01}
+ {t0+window+rise} {vin} {t0+2*window} {vin}
+ {t0+2*window+rise} {vin+direction*0.02} {t0+3*window} {vin+direction*0.02}
+ {t0+3*window+rise} {vin} {t0+4*window} {vin}
+ {t0+4*window+rise} {vin+direction*0.05} {t0+5*window} {vin+direction*0.05}
+ {t0+5*window+rise} {vin} {t0+6*window} {vin}
+ {t0+6*window+rise} {vin+direction*0.1} {t0+7*window} {vin+direction*0.1}
+ {t0+7*window+rise} {vin})
rsig sig inp 1k
xdut vdd 0 inp out out iref trim_sign trim4 trim3 trim2 trim1 trim0 refbuf
cl out lx {cload}
rl lx 0 0.05

* The 0.1 % band of the 10 mV step is 10 uV on a node near 1 V, so this deck sets the
* tolerances of settle.sp in place of the defaults.
.options reltol=1e-6 vntol=1e-7 chgtol=1e-18

.csparam cload_c = {cload}
.csparam tstop_c = {tstop}
.control
save v(inp) v(out)
* The step ceiling is that of bigstep.sp: 2 ns at 400 pF, 10 ns at 12 nF, a twentieth of the
* local loop's period or less, so no ringing is damped by a coarse step.
let tmax = 2e-9 + 8e-9*(cload_c gt 1e-9)
tran 2n $&tstop_c 0 $&tmax
set wr_singlescale
set wr_vecnames
wrdata stepsweep.dat v(inp) v(out)
.endc
.end
