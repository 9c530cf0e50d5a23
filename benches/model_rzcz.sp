* model_rzcz: Rz and Cz of the active zero block, sized as RZ and CZ of xschem/stage2.sch
* scripts/model.py writes model_run.sp in the run folder: the corner header.
.include model_run.sp

* Rz sits between MZ's gate and drain, both near one Vgs, so it is biased there with 10 mV across.
vza za 0 dc 0.555
vzb zb 0 dc 0.545
xrz za zb 0 sky130_fd_pr__res_high_po W=0.35 L=50
vcz cz 0 dc 0.55 ac 1
xcz cz 0 sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1

.control
set num_threads=1
op
let rz_ohm = 0.01 / abs(i(vza))
echo "rz_ohm = $&rz_ohm"
ac lin 1 1meg 1meg
let cz_f = abs(imag(i(vcz))) / (2 * pi * 1e6)
echo "cz_f = $&cz_f"
.endc
.end
