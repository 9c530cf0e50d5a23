# ab_floor_n, attempt 3: a ceiling on M3C's sink

The MN replica's current, rectified against six times ibr, pulls current off n3 (gain 2), so
M3C cannot sink o3 down far enough to turn MN off.

## Change

Added to stage 3 in a scratch copy of xschem/stage3.sch: an MN replica (nfet_01v8_lvt, L=0.15)
on o3, a PMOS reference of 6 x ibr and a rectifier whose output is mirrored onto n3. The device
sizes were not recorded. The scratch copy was not kept; this description is from
doc/design-notes.md (item 16).

## Runs and figures

floor and loop at tt, ss_cold, ss_hot and ff_cold, schematic core.

| reference | ab_floor_n | pm_12n at 1.1 V | adc |
|---|---|---|---|
| 6 x ibr | 21 to 39 uA, 8.8 uA at ff_cold 0.7 V | 39.3 to 40.5 deg | 83.5 to 88.9 dB |
| smaller | 4.9 to 7.8 uA at the cold corners, 0.7 V | loop rows kept | loop rows kept |

Not adopted. Common cause of attempts 2 and 3: MN's current at L=0.15 rises 1.7 to 2.6 times
between Vds of 0.7 and 1.1 V, which a replica at a fixed drain voltage does not follow, so no
reference size clears both output levels.
