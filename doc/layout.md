# ota4 layout

The amplifier core is drawn by Magic scripts that place the kit's own parameterised devices
(Magic's sky130 device generators) at fixed coordinates and draw every net's wires
explicitly. Device sizes are read from `build/netlist/{stage1,trim,stage2,stage3,stage4}.spice`,
which `make netlist` writes from xschem, so an edit in a schematic reaches the drawing on the
next `make layout`. Cm's width and length come from `spice/ota4.spice`. Sign-off is
`signoff run signoff/ota4.toml` (DRC, LVS, extraction and the core's own loop bench).

`layout/ota4.tcl` holds the shape procedures that every block uses, the floorplan, the supply
straps, the o1 run, Cm and the GDS write. It sources one script for each block:

| script | draws |
|---|---|
| `layout/trim.tcl` | the N and P unit arrays, their m3 lanes and the six switch slices |
| `layout/stage1.tcl` | the input pair, tail mirror and load rows, their rings and spines |
| `layout/stage23.tcl` | the N and P rows of stages 2 and 3, CZ, C3, Rz, and MN with its rings beside C3 |
| `layout/stage4.tcl` | the output device shape that MN and Mf share, Mf's rings, the out trunk and the vss, vdd and out pins |

`make layout` writes the GDS under a temporary name and moves it to `build/layout/ota4.gds`
when Magic has finished, so a bench that starts meanwhile never reads a half-written file.
It then draws the two pictures in this folder.

## Floorplan

![ota4 as drawn](ota4_layout.png)

The picture is the drawn layout itself, written by `layout/png.py` during `make layout`.
From left to right lie the trim array, stage 1, stages 2 and 3 with MN under the end of
stage 3, stage 4 with the out trunk and the supply pins, and Cm. The core measures about
375 um by 65 um.

| block | what is there |
|---|---|
| trim | N unit array (bottom), P unit array (top), the m3 lanes, then the six switch slices |
| stage 1 | pair and tail rows in a p-tap ring, load rows in an n-tap ring, m3 spines on the right |
| stages 2 and 3 | CZ, the N row and C3 at the bottom, the net channel, the P row above, Rz along the top |
| MN | beside C3, in a p-tap ring inside an n-well ring tied to vdd |
| stage 4 | Mf in an n-tap ring inside a p-tap ring, the out trunk, the vss and vdd pins |
| Cm | six 28.5 um MIM units in three columns and two rows |

The vss strap runs along the bottom edge and the vdd strap along the top edge, both on m4,
and every tap ring is tied to them by a via stack every 3 um. o1 crosses the core once on
m4, between stage 1's two rings and between MN and Mf, and lands on the top plates of Cm.
Cm's bottom plates form one m3 sheet that belongs to out, so o1 sits above a shield of its
own output and nothing of the trim lies under Cm. The trim's reference gates (ibt, pd) stay
on the trim's own lanes, left of the point where o1 starts.

Rz is one res_high_po stripe of W=0.35 and L=50, as in the schematic, laid along the top of
stages 2 and 3 with a dummy poly stripe on each side. `make coupling` simulates the drawn
device against the schematic's at tt and prints both (50710 ohm each). The deck fails when the
two differ by more than 1 %.

## Matching

![stage 1, pair and tail rows](ota4_stage1.png)

This crop of the same picture shows stage 1's p-tap ring. The input pair is drawn as two
rows of two-finger instances, A B B A and B A A B with a dummy at each end, where A is M1 and
B is M2. The tail row (M5 and the ib1 diode M6, R T T R) sits between the two pair rows, and
a p-tap strip runs between each pair row and the tail row, so no pair finger is more than
about 6.5 um from a tap. In both pair rows o1's track faces the tail row. The load rows repeat
the pair's pattern for M3 and M4.

On the spines, inp and inn each sit between two vss shields. The couplings below come from
`make coupling`, which extracts the GDS with capacitance only, as sign-off does. The large
o1-inp and d1-inn terms are each half's own drain-to-gate fringe and mirror each other. The
cross terms, and ib1's two terms, are equal within 0.1 fF (`make coupling` on this tree,
2026-12-25). o1 has no coupling to the trim's
reference gates.

| from | to inp (fF) | to inn (fF) | to ibt (fF) | to pd (fF) |
|---|---|---|---|---|
| o1 | 5.97 | 1.56 | 0.00 | 0.00 |
| d1 | 1.51 | 5.73 | | |
| ib1 | 1.07 | 0.99 | | |

The trim's N array has 11 rows and its P array 7, each row of 14 unit positions with a dummy
at both ends. The three bit rows lie in the middle of each array. Bit 4's sixteen units are
spread 6, 4 and 6 over these rows, and bits 1 to 4 are each mirror-symmetric in x and y. The unit
counts of every plan are checked against the netlist before anything is drawn.

The script checks the centroids of the pair, the load, the tail mirror and trim bits 1 to 4
after placing them. A group that misses its partner's centre by more than 0.01 um stops
`make layout` with a message such as `centroid check: stage 1 pair off centre, M2 2.74 um
from M1`. The fault `pair_fingers_swapped` in `signoff/ota4.toml` plants exactly that.

## Supply and output straps

Extraction stays capacitance-only, so this table is how the wire resistance is held. Sheet
resistance and current limits are the kit's (`sky130_fd_sc_hd__nom.tlef`): 0.047 ohm/sq and
6.8 mA/um for m3 and m4, and 0.29, 0.48 and 0.48 mA a cut for via1, via2 and via3. Stage 4
idles at 80 to 95 uA and the core's other branches draw the rest of the 150 uA (tt), at most
about 70 uA. The core straps never carry output current, because MN and Mf have straps of
their own that meet the core's only at the pins. Lengths run from the device's centre (or
the far end of the core) to the pin's centre.

| strap | layer | length (um) | width (um) | squares | ohms | idle | 1 mA peak | drop at peak | cuts (capacity) |
|---|---|---|---|---|---|---|---|---|---|
| core vss | m4 | 277 | 2.5 | 111 | 5.2 | 70 uA | 70 uA | 0.36 mV, far end | one stack every 3 um |
| core vdd | m4 | 277 | 3.5 | 79 | 3.7 | 70 uA | 70 uA | 0.26 mV, far end | one stack every 3 um |
| MN source to vss pin | m4 | 3.0 and 28.0 | 1.15 and 4.75 | 8.5 | 0.40 | 95 uA | 1 mA | 0.40 mV | via1 6 (1.7 mA), via2 4 (1.9 mA), via3 10 (4.8 mA) |
| Mf source to vdd pin | m4 | 14.7 | 4.65 | 3.2 | 0.15 | 95 uA | 1 mA | 0.15 mV | via1 52 (15 mA), via2 44 (21 mA), via3 176 (84 mA) |
| MN drains to trunk | m3 | 3.0 and 21.0 | 1.25 and 2.8 | 9.9 | 0.46 | 95 uA | 1 mA | 0.46 mV | via1 9 (2.6 mA), via2 6 (2.9 mA) |
| Mf drains to trunk | m3 | 7.7 | 4.75 | 1.6 | 0.08 | 95 uA | 1 mA | 0.08 mV | via1 65 (19 mA), via2 55 (26 mA) |
| trunk, MN band to out pin | m3 | 21.7 | 4 | 5.5 | 0.26 | 95 uA | 1 mA | 0.26 mV | |
| trunk, out pin to Mf band | m3 | 20.7 | 4 | 5.2 | 0.24 | 95 uA | 1 mA | 0.24 mV | |

Every drain column of MN carries three via1 cuts and two via2 cuts, so its middle column,
which serves two fingers and so 0.5 mA of the peak, has 0.87 mA of via1 and 0.96 mA of via2
capacity. Mf's columns carry thirteen and eleven. At the 1.2 mA that the output stage is
budgeted for, the middle column of MN still keeps 45 % of margin. The cuts add their own
resistance (4.5 ohm a via1 cut and 3.41 ohm a via2 cut), about 1.1 ohm in all between MN's
drains and its band and well under 0.1 ohm for Mf.

## The extracted core in the loop

The loop benches of `signoff/refbuf.toml` run on this extracted core in place of the
schematic. The table gives the worst value of each row over its loads and levels at each
corner, from `signoff sim signoff/refbuf.toml loop` and `loopl` on this tree (2026-12-25),
once with `--schematic` and once on the extracted core (capacitance only). Note that the
schematic runs leave out the core's estimated wire loads, because a drawn block loses them,
so the difference between the two columns is what the drawing adds.

| corner | gm_range, sch (dB) | gm_range, ext (dB) | pm_12n, sch (deg) | pm_12n, ext (deg) | loc_gm, sch (dB) | loc_gm, ext (dB) | loc_pm, sch (deg) | loc_pm, ext (deg) |
|---|---|---|---|---|---|---|---|---|
| tt | 17.15 | 13.12 | 65.7 | 64.0 | 13.78 | 12.36 | 40.2 | 41.7 |
| ss_cold | 18.41 | 14.47 | 71.4 | 70.7 | 10.70 | 9.06 | 46.9 | 47.7 |
| ss_hot | 19.17 | 15.09 | 66.5 | 65.7 | 12.87 | 11.39 | 44.6 | 45.6 |
| ff_cold | 15.59 | 11.69 | 65.7 | 63.1 | 14.21 | 12.80 | 36.4 | 38.1 |
| ff_hot | 16.83 | 12.94 | 58.2 | 55.9 | 16.93 | 15.72 | 36.5 | 38.4 |

The limits are 10 dB for gm_range, 45 deg for pm_12n, 6 dB for loc_gm and 30 deg for loc_pm.
The drawing costs about 4 dB of gain margin at 12 nF and 1.5 dB of the local loop's gain
margin at every corner. The closest row is gm_range at ff_cold, 1.69 dB above its limit, short
of the 2 dB aimed for.

Almost all of that loss comes from one node, o3, the small gate node of MN. The extraction
puts 9.7 fF of wire and fringe capacitance on it, against 2.6 fF for C3 itself. The ff_cold
loop deck at 12 nF and 1.1 V (the extracted run's own run.sp and cells.spice, rerun by hand
with its .spiceinit) gives 15.68 dB with only o3's five capacitors deleted, against 15.59 dB
on the schematic and 11.69 dB as extracted. MN therefore sits next to C3 under the end of
stage 3, and o3 has the lowest track of the channel. The 9.7 fF divide as follows, each row
with that one capacitor deleted from the same deck.

| o3 to | capacitance (fF) | gm_range at ff_cold, 12 nF, 1.1 V without it (dB) |
|---|---|---|
| vss | 4.20 | 12.56 |
| ibr | 2.12 | 13.43 |
| vdd | 2.06 | 12.11 |
| n3 | 0.74 | 11.98 |
| out | 0.57 | 11.80 |

The coupling to ibr is M3P's own drain-to-gate fringe. It costs more than its size alone
would, probably because ibr is M3P's gate, so the coupling feeds o3 back into M3P.
