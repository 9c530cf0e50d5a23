# step_overshoot, attempt 1: the floor's excess current mirrored into a second source device

The floor's follower MCF carries the excess of stage 3's sink over its pull-up whenever MN sits
at its floor, which is exactly when a rising edge wants more source current than MN can give
up. Its drain was moved from vdd into a PMOS diode, which a second source device on out
mirrors.

## Change

Added to a scratch copy of xschem/stage4.sch (the floor as in design notes, item 25):

| device | type | W / L (um) | d g s | role |
|---|---|---|---|---|
| MPD | pfet_01v8_lvt | 2 / 0.5 | push push vdd | diode, takes MCF's drain current |
| MP2 | pfet_01v8_lvt | 40 / 0.5, nf=4 | out push vdd | mirror of MPD, ratio 20 |

## Run

```
signoff sim signoff/refbuf.toml stepsweep --corner tt --schematic --at cload=12n --at vin=0.7
```

## Figures

Rising edges at 12 nF and 0.7 V (schematic core, tt). Without the change the same run gives
68 to 71 % (10 to 50 mV) and 60 % (100 mV).

| step | overshoot | settling to 0.1 % |
|---|---|---|
| 10 mV | 60.8 % | 2.41 us |
| 20 mV | 61.6 % | 2.75 us |
| 50 mV | 56.8 % | 2.86 us |
| 100 mV | 49.6 % | 2.90 us |

The excess that MCF carries on a 10 mV edge is only 0.3 to 2.3 uA (floor deck with the
currents saved), so a ratio of 20 adds at most 40 uA against the 0.5 mA that the edge asks for.
Not adopted.
