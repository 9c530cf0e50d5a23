* model_bigstep: step across the output range at 12 nF, 0.7 V to 1.1 V and back, for the model bench's slew fit
* scripts/model.py writes model_run.sp in the run folder (header, cells and cload).
.include model_run.sp
.include fixture.sp
.include ../spice/refbuf.spice

* 15 us a level. The slower edge settles within 7.4 us at every corner (model bench), and the final value of a
* level is read over its last 5 us, as scripts/ripple.tcl reads it.
.param t1 = 2u
.param t2 = 17u
vsig sig 0 pwl(0 0.7 {t1} 0.7 {t1+10n} 1.1 {t2} 1.1 {t2+10n} 0.7)
rsig sig inp 1k
xdut vdd 0 inp out out iref trim_sign trim4 trim3 trim2 trim1 trim0 refbuf
cl out lx {cload}
rl lx 0 0.05

.control
set num_threads=1
save v(inp) v(out)
* the step ceiling of bigstep.sp at 12 nF, from time 0
tran 2n 32u 0 10n
set wr_singlescale
set wr_vecnames
wrdata bigstep.dat v(inp) v(out)
.endc
.end
