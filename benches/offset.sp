* offset: V(out) - V(inp) at code 0 in unity gain, read at rest after a supply ramp
.include spice/ota4.spice
.include spice/refbuf.spice
.include benches/fixture_iref.sp

* The offset comes from a transient from a dead supply, not from an operating point, which
* can settle on a second stable state that start-up never reaches.
vdd vdd 0 pwl(0 0 2u {vdd})
vsig sig 0 {vin}
rsig sig inp 1k
xdut vdd 0 inp out out iref 0 0 0 0 0 0 refbuf

* The buffer oscillates with no load, so the deck carries the 12 nF end of the range.
cl out lx 12n
rl lx 0 0.05

.control
save v(inp) v(out)
* The 10 ns ceiling is a fortieth of the period of the fastest loop at 12 nF (the local one,
* at most 2.52 MHz over the five corners: loopl, extracted), and keeps the 150 runs of the
* offset rows short; at 5 ns vos_mv agreed to 1e-6 mV (ss_cold sample 7, ff_hot sample 3).
tran 10n 25u 0 10n uic

* mean and spread over the last 5 us
let vos = v(out) - v(inp)
meas tran vos_mean avg vos from=20u to=25u
meas tran vos_pp pp vos from=20u to=25u
let vos_mv = vos_mean*1e3
let vos_pp_uv = vos_pp*1e6
echo "vos_mv = $&vos_mv"
echo "vos_pp_uv = $&vos_pp_uv"
.endc
.end
