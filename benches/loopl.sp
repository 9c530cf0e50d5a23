* loopl: the local Miller loop (Cm around stages 2 to 4), opened at Cm's out plate
.include benches/fixture.sp
vsig sig 0 {vin}
rsig sig inp 1k
xb vdd 0 iref ib1 ibr ibt bias
xo vdd 0 inp inn out ib1 ibr ibt trim_sign trim4 trim3 trim2 trim1 trim0 cmt ota4

* inn AC-grounded, so the outer loop is open and only the local loop is measured
lb2 out inn 1e9
cb2 inn 0 1

* series injection between the output and Cm: T_loc = -v(out)/v(cmt)
vst cmt out dc 0 ac 1
cl out lx {cload}
rl lx 0 0.05

.control
ac dec 40 1k 1e9
let t = -v(out)/v(cmt)
let mag = db(t)
let ph = 180/pi*cph(t)
meas ac fc when mag=0 fall=last
meas ac phc find ph at=fc
meas ac f180 when ph=-180 fall=last
meas ac m180 find mag at=f180
let loc_fc_mhz = fc/1e6
let loc_pm_deg = 180 + phc
let loc_gm_db = -m180
echo "loc_fc_mhz = $&loc_fc_mhz"
echo "loc_pm_deg = $&loc_pm_deg"
echo "loc_gm_db = $&loc_gm_db"
.endc
