# ab_floor_n, attempt 1: a follower clamp on o3

MN's floor during a rising 10 mV edge into 12 nF is held by an NMOS source follower on o3,
biased from a replica of MN's gate drive, so o3 cannot fall below the level that keeps MN at
about 10 uA.

## Change

Added to stage 4 in a scratch copy of xschem/stage4.sch (MN then nfet_01v8_lvt W=12 L=0.15):

| device | type | W / L (um) | role |
|---|---|---|---|
| M4R | PMOS | 0.5 / 4 | current source off ibr into the diode stack |
| MD2 | nfet_01v8_lvt | 1 / 0.15 | diode, replica of MN's gate drive |
| MD1 | nfet_01v8_lvt | 0.42, 0.6 and 1.2 / 0.15 | diode, sets the clamp level |
| MCF | nfet_01v8_lvt | 1 / 0.15 | follower, gate on the stack, source on o3 |

The scratch copy was not kept; the table is written from the sizes recorded in
doc/design-notes.md (item 16) when the runs were made.

## Runs and figures

The floor bench and a 10 mV edge read at rest, schematic core, at the four corners of that
time (tt, ss_cold, ss_hot, ff_cold).

| MD1 width | floor (uA) | idle at ff_cold (uA) | ripple at rest after a 10 mV edge, 1.1 V |
|---|---|---|---|
| 0.42 um | 14 to 49 | 135 (design 112) | 124 to 283 uV |
| 0.6 um | 8.8 at ss_cold | | |

Not adopted: at ff_cold the follower conducts at idle and the loop is left ringing at rest.
