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

## Variant: a follower of its own for the mirror

After attempt 3 and its review, the mirror was tried again with MCF's drain back on vdd, so
that the floor keeps its headroom, and a second follower MCP (nfet_01v8, L=0.15, gate on the
clamp node, source on o3, drain into the diode MPD) taking a share of the excess. Rising
edges at 12 nF and 0.7 V, schematic core, tt, with MP2 at W=40 L=0.5 nf=4:

| MCP W | MPD W / L | 10 mV | 20 mV | 50 mV | 100 mV | settling |
|---|---|---|---|---|---|---|
| 1 | 0.42 / 2 | 56.4 % | 55.9 % | 53.7 % | 50.9 % | 1.80 to 2.57 us |
| 2 | 0.42 / 4 | 44.0 % | 41.1 % | 43.0 % | 50.4 % | 1.42 to 2.29 us |
| 4 | 0.42 / 8 | 37.5 % | 29.6 % | 39.8 % | 50.8 % | 1.49 to 2.13 us |

The floor held (14.2 uA at ss_cold, 1.1 V, first row). The diode's Vsg bounds push, so the
larger steps saturate the path. Not adopted.
