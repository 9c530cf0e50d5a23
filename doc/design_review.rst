Design review: cases from the second review of the plan
=======================================================

Cases that held for the plan, in the project's words. Each names what was run and where the
case stands now; figures are schematic, from ``signoff sim signoff/refbuf.toml BENCH --corner C``.

Case 1: the f_o and w3 budgets contradict each other
-----------------------------------------------------

Held. Above the active zero, the local Miller loop (Cm around stages 2 to 4) falls as 1/f
with a crossing that scales as 1/C_L, so from 12 nF to 400 pF its crossing moves about
30 times; with the outer loop's unity-gain frequency near 0.5 to 0.8 MHz the local loop must
stay stable up to 20 to 40 MHz at 400 pF, far above the plan's w3 of 36 MHz less its other
parasitic poles. Worked by hand from the plan's targets (GBW 1.2 MHz, f_o 4.8 MHz at 12 nF,
f_z1 3 MHz): the crossing near f_o^2 / f_z1 is about 8 MHz at 12 nF and, with f_o^2 thirty
times larger, about 230 MHz at 400 pF. The first transistor circuits showed the same limit:
their local loop crossed at 10 to 20 MHz at 400 pF and lost its phase there (loopl bench,
schematic, tt).

What the design does: the local loop is measured on its own (bench ``loopl``, broken at the
forward inputs on o1, inn AC-grounded) at 400 pF and 12 nF, and kept as the project rows
``loc_gm`` (at least 6 dB) and ``loc_pm`` (at least 30 deg). The lead of the active zero block
is budgeted to span the local crossing at both loads: zero at about 0.4 MHz, lead up to where
the zero node reaches Rz in parallel with gmz's output resistance. Now: loc_gm 6.7 dB at tt and
7.7 dB at ff_cold, 3.1 to 3.4 dB at the slow corners; loc_pm 8 to 20 deg. Still open and
listed in signoff/pending.

Case 2: a model far too slow can pass the 15 % row
--------------------------------------------------

Held for the plan: a signed error would let a model 50 % low pass a one-sided max of 15.
The model and its bench are not built yet. Rule written into the model's entry on the pending
list: gbw_err_pct is 100 x |model - transistors| / transistors, and the script's tests include
a model 20 % low and one 20 % high, both of which must fail.
