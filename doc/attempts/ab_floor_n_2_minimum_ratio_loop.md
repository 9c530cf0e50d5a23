# ab_floor_n, attempt 2: a minimum-ratio loop in stage 4

A replica of Mf on o1 is compared with a replica of MN through a two-diode rectifier. When the
MN replica's current falls below a fixed share of the Mf replica's, the difference is mirrored
twice into o3 as a pull-up, which raises MN's gate.

## Change

Added to stage 4 in a scratch copy of xschem/stage4.sch (MN then nfet_01v8_lvt W=12 L=0.15):

| device | type | size (um) | role |
|---|---|---|---|
| Mf replica | pfet_01v8_lvt | W=11 | gate on o1 |
| MN replica | nfet_01v8_lvt | W=3 L=0.15 | gate on o3 |
| rectifier | two diodes | | compares the two replica currents |
| two mirrors | | | carry the difference into o3 as a pull-up |

The rectifier's and the mirrors' sizes were not recorded. The scratch copy was not kept;
the table above is written from doc/design-notes.md (item 16).

## Runs and figures

floor, loop and settle at tt, ss_cold, ss_hot and ff_cold, schematic core.

| figure | result | limit |
|---|---|---|
| ab_floor_n | 10.7 to 37.6 uA | >= 10 uA |
| pm_12n at 1.1 V | 34.6 to 42.7 deg | >= 45 deg |
| gbw_12n | 0.46 to 0.53 MHz | >= 0.6 MHz |
| adc | 79 to 85 dB | >= 90 dB |
| settle | 6.4 us | <= 6 us |

Not adopted: at 1.1 V the loop sits at its threshold at rest and takes part in the
small-signal path.
