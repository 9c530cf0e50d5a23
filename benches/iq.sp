* iq: supply current at pin vdd, idle, from a transient that has come to rest (unity gain)
.include spice/ota4.spice
.include spice/refbuf.spice
.include benches/fixture.sp
vsig sig 0 {vin}
rsig sig inp 1k
xdut vdd 0 inp out out iref trim_sign trim4 trim3 trim2 trim1 trim0 refbuf
cl out lx {cload}
rl lx 0 0.05
.control
tran 10n 40u
meas tran idd avg i(vdd) from=30u to=40u
meas tran idd_first avg i(vdd) from=20u to=30u
let idd_ua = -idd*1e6
let drift_ua = abs(idd - idd_first)*1e6
echo "idd_ua = $&idd_ua"
echo "idd_drift_ua = $&drift_ua"
.endc
.end
