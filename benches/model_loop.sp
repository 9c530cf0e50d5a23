* model_loop: loop gain of the unity-gain buffer broken at inn, for the H(s) fit of the model bench
* scripts/model.py writes model_run.sp in the run folder (header, cells, cload and vin).
.include model_run.sp
.include fixture.sp
.include ../spice/refbuf.spice

vsig sig 0 {vin}
rsig sig inp 1k
xdut vdd 0 inp inn out iref trim_sign trim4 trim3 trim2 trim1 trim0 refbuf

* The loop is closed at DC through rb and driven through cb above 0.16 nHz. We use a
* resistor, not a 1 GH inductor: the inductor's jwL reaches 6e18 at 1 GHz and, with one
* buffer alone in the deck, the sweep turned to noise above a few kHz (tt, 400 pF).
* t = -v(out)/v(inn) holds either way.
rb out inn 1e9
cb inn st 1
vst st 0 dc 0 ac 1
cl out lx {cload}
rl lx 0 0.05

.control
set num_threads=1
ac dec 20 1m 1e9
let t = -v(out)/v(inn)
set wr_singlescale
set wr_vecnames
wrdata loop.dat t
.endc
.end
