* refbuf: the silrefdrive IP, a unity-gain reference buffer (bias and core)
* Ports: vdd vss inp inn out iref trim_sign trim4 trim3 trim2 trim1 trim0
*   iref: sinks 10 uA from an off-chip or on-chip PMOS source; sits at Vgs + 0.2 V
*   inn: force/sense input, tied to out on the board (unity gain)
*   trim_sign, trim4..trim0: static logic levels, sign-magnitude code, trim_sign = 1 negative;
*   code +k moves V(out) - V(inp) up by about k x 0.394 mV
.subckt refbuf vdd vss inp inn out iref trim_sign trim4 trim3 trim2 trim1 trim0
xb vdd vss iref ib1 ib2 ib3 ib4 ibt bias
xo vdd vss inp inn out ib1 ib2 ib3 ib4 ibt trim_sign trim4 trim3 trim2 trim1 trim0 ota4
.ends refbuf
