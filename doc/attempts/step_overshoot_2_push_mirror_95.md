# step_overshoot, attempt 2: the same mirror at a ratio of 95

Attempt 1 with the diode made smaller, so that MP2 copies MCF's excess 95 times.

## Change

As attempt 1, with MPD at W=0.42 L=0.5 (MP2 unchanged, W=40 L=0.5 nf=4).

## Run

```
signoff sim signoff/refbuf.toml stepsweep --corner tt --schematic --at cload=12n --at vin=0.7
signoff sim signoff/refbuf.toml stepsweep --corner tt --schematic --at cload=400p --at vin=0.7
```

## Figures

Rising edges, schematic core, tt, 0.7 V.

| step | overshoot, 12 nF | settling, 12 nF | overshoot, 400 pF |
|---|---|---|---|
| 10 mV | 46.3 % | 1.79 us | 0 % |
| 20 mV | 45.1 % | 1.91 us | 0 % |
| 50 mV | 40.6 % | 1.98 us | 0 % |
| 100 mV | 34.6 % | 2.05 us | 0 % |

A mirror's gain stays far below that of the path through o3, where the same excess is
integrated on o3's 30 fF before it reaches MN. Not adopted.
