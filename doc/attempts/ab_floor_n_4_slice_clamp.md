# ab_floor_n, attempt 4: a slice of MN behind a cascode on out, and a clamp follower on o3

A current-mode floor: a slice of MN whose drain follows out compares MN's current with a
reference, and a follower lifts o3 when the slice falls below it. Built, drawn and run through
sign-off at the five corners, then withdrawn.

## Change

Added to xschem/stage4.sch (stage 4 gained port ibr), drawn in layout/stage23.tcl; C3 (the
1 um MIM on o3) removed from stage 3 to give o3 back the capacitance that the floor added.

| device | type | W / L (um) | d g s | role |
|---|---|---|---|---|
| MNS | nfet_01v8 | 2 / 0.15 | sense o3 vss | slice of MN, k = 6 |
| MNC | nfet_01v8_lvt | 2 / 0.5 | level out sense | cascode, MNS's drain at out - Vgs |
| MDL | nfet_01v8 | 0.5 / 4 | clamp clamp level | parks the clamp node one Vgs up at rest |
| MPF | pfet_01v8_lvt | 2 / 4 | clamp ibr vdd | 2.1 uA reference, a copy of MRP |
| CF | cap_mim_m3_1 | 1.2 x 1.2 | clamp vss | dominant pole of the clamp loop |
| MCF | nfet_01v8 | 2 / 0.15 | vdd clamp o3 | follower that lifts o3 |

## Runs

```
signoff sim signoff/refbuf.toml floor --corner C          (schematic, 5 corners; 30 samples at tt and ss_cold)
signoff sim signoff/refbuf.toml loop|loopl --corner C     (extracted)
.ci/run on a clean clone (five corners, 30 samples a corner for the trim)
```

## Figures

| figure | result | limit |
|---|---|---|
| ab_floor_n, five corners | 11.9 to 37 uA (least ss_cold, 1.1 V) | >= 10 uA |
| ab_floor_n, six crossings | 10.6 uA at least (fs_cold_lo) | >= 10 uA |
| ab_floor_n, 30 samples | 14.3 uA at tt; 7.0 uA at ss_cold, 14 of 60 readings under 10 uA | >= 10 uA |
| gm_range at ff_cold, extracted | 11.19 dB (11.69 before) | >= 10 dB |
| loc_pm at ff_cold, extracted | 31.2 deg (38.1 before) | >= 30 deg |
| rising-step overshoot at 12 nF | 67 to 72 %, as before | (step_overshoot) |

In the clean-clone CI run the trim bench at ff_cold could not read 9 of its 30 samples: at
1.1 V the output did not come to rest (sample 2: 233 uV peak-to-peak over the last 5 us). The
confirmation deck of sample 2, run on to 120 us, shows a sustained oscillation near 5 MHz of
0.23 mV peak-to-peak at the output, with o3 swinging 60 mV and the clamp node 0.35 V as the
clamp engages at every trough; with MCF's gate tied to vss it grew to about 2 mV. The nominal
runs (bigstep, powerup, powerfast at ff_cold) had shown no ripple.

Withdrawn: the floor holds nominally but not over mismatch at ss_cold, and with it some parts
at ff_cold limit-cycle at rest. Stage 4 and stage 3 are as before the attempt.
