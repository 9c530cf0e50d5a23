* The trim bench's circuit for the tests: an ideal buffer with a 5 mV offset and a 0.394 mV
* trim step, so that the deck also runs in ngspice itself.
vdd vdd 0 dc {vdd}
vinp inp 0 dc 0.9
vts ts 0 dc 0
vt4 t4 0 dc 0
vt3 t3 0 dc 0
vt2 t2 0 dc 0
vt1 t1 0 dc 0
vt0 t0 0 dc 0
* a pin above half the supply is at logic 1; trim_sign = 1 turns the step negative
bout out 0 v = v(inp) + 5m + 0.394m * (1 - 2 * (v(ts) > {vdd/2}))
+ * (16 * (v(t4) > {vdd/2}) + 8 * (v(t3) > {vdd/2}) + 4 * (v(t2) > {vdd/2})
+ + 2 * (v(t1) > {vdd/2}) + (v(t0) > {vdd/2}))
