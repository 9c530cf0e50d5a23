* ota4: the amplifier core of silrefdrive (four stages, one outer Miller capacitor)
*   stage1 (inp -> o1 inverts) -> stage2 active zero block (o1 -> o2 non-inverting)
*   -> stage3 (o2 -> o3 non-inverting) -> stage4 class AB (o3 -> out inverts), Mf on o1.
*   Cm from out to o1 is negative (pole-splitting) feedback because o1 -> out inverts.
* Ports: vdd vss inp inn out ib1 ib2 ib3 ib4 ibt trim_sign trim4 trim3 trim2 trim1 trim0
*   ib1, ib2, ibt: currents sourced by the bias cell into this core (5, 24, 0.85 uA nominal)
*   ib3, ib4: currents sunk by the bias cell from this core (4, 2 uA)
.subckt ota4 vdd vss inp inn out ib1 ib2 ib3 ib4 ibt trim_sign trim4 trim3 trim2 trim1 trim0
x1 vdd vss inp inn o1 ib1 stage1
xt vdd vss o1 ibt trim_sign trim4 trim3 trim2 trim1 trim0 trim
x2 vdd vss o1 o2 ib2 stage2
x3 vdd vss o2 o3 ib3 stage3
x4 vdd vss o1 o3 out ib4 stage4
* Cm = 9 x (25 um x 25 um) MIM, ~11.3 pF: GBW = gm1 / (2 pi Cm) ~ 0.78 MHz with gm1 ~ 55 uS.
* 25 um plates keep each MIM inside the kit's plate limits; the nine share one array.
XCM out o1 sky130_fd_pr__cap_mim_m3_1 W=25 L=25 MF=9 m=9
.ends ota4
