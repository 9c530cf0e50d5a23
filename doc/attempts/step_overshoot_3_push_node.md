# step_overshoot, attempt 3: an integrating push node, drawn

In place of the diode, a pull-up of about 1 uA holds node push at vdd, so MCF's excess above
that current is integrated on MP2's gate, as stage 3's current is integrated on o3 for MN.

## Change

Added to xschem/stage4.sch and drawn (layout/stage23.tcl, layout/stage4.tcl; the scratch
copies were not kept):

| device | type | W / L (um) | d g s | role |
|---|---|---|---|---|
| MPD | pfet_01v8_lvt | 1 / 4 | push ibr vdd | pull-up, a copy of the ibr replica at half its width |
| MP2 | pfet_01v8_lvt | 40 / 0.5, nf=4, then 20 / 0.5, nf=2 | out push vdd | second source device, beside Mf, in rings of its own |

MCF's drain on push. In the layout MPD sat in the P row after MPF, push left the channel at
its right end and crossed to MP2 on m4 between the o1 run and Mf's rings, and MP2 stood right
of the out trunk with its gate on its right. DRC and LVS passed (signoff run
signoff/ota4.toml --only drc, --only lvs).

## Runs

```
signoff sim signoff/refbuf.toml stepsweep --corner C --schematic --at cload=12n
signoff sim signoff/refbuf.toml bigstep --corner ff_cold --schematic --at cload=12n
signoff sim signoff/refbuf.toml loop --corner C          (extracted)
```

## Figures

Rising edges at 12 nF, 0.7 V, schematic core, tt:

| variant | 10 mV | 20 mV | 50 mV | 100 mV | settling |
|---|---|---|---|---|---|
| MP2 40/0.5, pull-up 1 uA | 44.7 % | 23.8 % | 2.3 % | 9.6 % | 0.82 to 1.35 us |
| pull-up 0.11 uA (MPD 0.42/16) | 56.4 % | 34.8 % | 6.2 % | 11.3 % | 1.79 to 2.00 us |
| pull-up 0.22 uA (MPD 0.42/8) | 44.0 % | 29.6 % | 4.1 % | 10.4 % | 1.17 to 1.33 us |
| pull-up 2.1 uA (MPD 2/4) | 53.0 % | 29.4 % | 7.1 % | 10.4 % | 1.24 to 1.91 us |
| pull-up 4.2 uA (MPD 4/4) | 68.9 % | 37.7 % | 12.4 % | 11.3 % | 1.51 to 2.96 us |
| MP2 20/0.5, pull-up 1 uA | 37.7 % | 14.2 % | 19.8 % | 36.2 % | 1.29 to 1.77 us |
| MP2 10/0.5, pull-up 1 uA | 32.5 % | 21.9 % | 43.8 % | 53.6 % | 1.47 to 2.57 us |

With MP2 at 40/0.5 the other corners read 30.8 % (ss_cold), 40.4 % (ss_hot), 59.1 %
(ff_cold) and 54.8 % (ff_hot) at worst, with settling within 2.52 us; the loop rows at rest
did not move on the schematic (gm_range 16.55 against 16.51 dB at tt). MP2 took 5.6 mA at the
peak of the 0.7 to 1.1 V step at ff_cold.

Drawn, with MP2 at 20/0.5: the extracted loop bench at tt found no crossing (|T| rising above
100 kHz to 266 dB). The same deck with gmin at 1e-15 in place of ngspice's 1e-12 gives a
normal loop (18.2 dB at 100 kHz, -1.6 dB at 1 MHz), and the operating points of the two differ
only at the trim's dump nodes (xt_nn, xt_np), which code 0 leaves held by gmin alone. ff_cold
and ff_hot measured normally (loc_pm 30.6 and 32.5 deg, gm_range 11.10 and 12.62 dB).

Not adopted: no variant brings the 10 mV step under 30 %, and the drawn push made the loop
bench's operating point depend on gmin. The floor of design notes item 25, on which all three
attempts were built, was itself withdrawn later.
