* ota4: amplifier core of silrefdrive
.subckt ota4 vdd vss inp inn out ib1 ibr ibt trim_sign trim4 trim3 trim2 trim1 trim0
x1 vdd vss inp inn o1 ib1 stage1
xt vdd vss o1 ibt trim_sign trim4 trim3 trim2 trim1 trim0 trim
x2 vdd vss o1 o2 stage2
x3 vdd vss o2 o3 ibr stage3
x4 vdd vss o1 o3 out stage4

* Cm, six 28.5 um x 28.5 um MIM units (~9.9 pF); at 27 um the drawn core kept 10.7 dB of gain
* margin at 12 nF, ff_cold, and the lower GBW still clears 0.6 MHz at ss_hot
XCM o1 out sky130_fd_pr__cap_mim_m3_1 W=28.5 L=28.5 MF=6 m=6
.ends ota4
