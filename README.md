# silrefdrive: a wide-load reference buffer on SKY130

silrefdrive is transistor-level analog IP for SKY130 (1.8 V devices): the unity-gain reference
buffer of an optical-link transceiver that sets the laser-driver bias on a pin loaded by
400 pF to 12 nF (50 mOhm ESR), with one fixed compensation, a 6-bit sign-magnitude offset
trim (trim pins), 1.62 to 1.98 V and -40 to 85 C. It is a four-stage OTA with one outer
Miller capacitor and an active zero block in stage 2, after S. A. Fordjour, "A Four-Stage
Power and Area Efficient OTA with 30x (400pF - 12nF) Capacitive Load Drive Range" (M.S.
thesis, Texas A&M University, 2016), Sections 3.1 to 3.5.

```
          iref (10 uA in)
            |
        +---v----+  ib1 ibr ibt
        |  bias  |===============================================+
        +--------+                                                |
 inp -->+--------+ o1  +-----------+ o2  +---------+ o3  +-----------------+
        | stage1 |---->| stage2    |---->| stage3  |---->| stage4          |--+--> out
 inn -->| lvt    | (-) | active    | (+) | mirror, | (+) | MN: gate o3 (-) |  |
        | pair   |  |  | zero block|     | replica |     | Mf: gate o1 (-) |  |
        +--------+  |  | gma gmz   |     | pull-up |     +-----------------+  |
          ^         |  | gmb Rz Cz |     +---------+                          |
        +-+-----+   |  +-----------+                                          |
        | trim  |   +---------------------------------------> Mf              |
        +-------+          o1 <---------------- Cm (9.9 pF) -------------------+
          ^ trim_sign trim4..trim0
```

Leaf cells are xschem schematics (`xschem/`), netlisted to `build/netlist/` by `make netlist`;
the levels above them are hand-written SPICE (`spice/ota4.spice`, `spice/refbuf.spice`). The
core, ota4, is drawn by a Magic script (`layout/ota4.tcl`, `make layout`), and the buffer's
benches run on its extraction. Benches are plain ngspice decks (`benches/`), measurement
scripts are Tcl (`scripts/`) with their tests (`tests/`). The documents are in `doc/`:
`design.md` explains the circuit, `design-notes.md` keeps every failure met with its cause and
fix, `design_review.rst` answers the design review, and `crossings.md` records the corners
run outside CI.

## Results

Two configurations are signed off with `signoff run`: `signoff/refbuf.toml` (the whole buffer over
the five corners and mismatch) and `signoff/ota4.toml` (the drawn core, with DRC, LVS and its
own loop row). The table between the two marker lines is written by `make results`
(`scripts/results.tcl`) from their reports in `build/signoff/*/report.json`, and `make test`
rewrites it after its sign-off runs, so no figure in it is typed. Most rows are simulated on the
extracted core (ota4 drawn and extracted with capacitance, the bias cell as schematic). The
block-bench rows (ab_floor, ab_floor_n, idle_spread, bias_margin, iref_headroom,
stage1_margin) run on a schematic copy of the core with estimated wire loads, because they read
device operating points by name. model_gbw, model_pm and the hs rows come from the model bench,
which fits the real-number model (`model/refbuf.sv`) to the extracted core at each corner. Rows
that are missed stand in `signoff/pending` with their cause. The other documents refer to this
table for these figures.

<!-- results: written by make results (scripts/results.tcl) from build/signoff/*/report.json -->

The table below predates the fifth corner (ff_hot) and the generated form, and is replaced by
the next `make results`. Its figures are from `signoff sim signoff/refbuf.toml BENCH --corner C`.
"ext" marks a figure simulated on the extracted core (ota4 drawn, Magic extraction with
capacitance, the bias cell as schematic); "sch" one from the schematic core with estimated wire loads, used by
the block benches that read device operating points; "model" one from the real-number model
(model/refbuf.sv) fitted by the model bench to the extracted core at that corner. Rows that are
missed stand in `signoff/pending` with their figures.

| row | limit | tt | ss_cold | ss_hot | ff_cold | bench, level |
|---|---|---|---|---|---|---|
| settle: ts of a 10 mV step, worst of loads, levels, edges | <= 6 us | 2.75 | 2.46 | 3.06 | 2.78 | settle, ext |
| pm_12n: phase margin at 12 nF | >= 45 deg | 52.0 | 63.4 | 55.1 | 50.0 | loop, ext |
| gm_400p: gain margin at 400 pF | >= 10 dB | 22.0 | 25.6 | 23.9 | 20.5 | loop, ext |
| gbw_12n: unity-gain frequency at 12 nF | >= 0.6 MHz | 0.885 | 0.900 | 0.692 | 1.158 | loop, ext |
| adc: DC open-loop gain | >= 90 dB | 95.3 | 98.1 | 95.9 | 93.1 | loop, ext |
| pm_range (400 pF, 2.2 nF) | >= 45 deg | 79.4 | 82.9 | 80.4 | 78.8 | loop, ext |
| gm_range (2.2 nF, 12 nF) | >= 10 dB | 12.4 | 12.9 | 14.2 | 11.0 | loop, ext |
| pm_15n (stretch) | >= 40 deg | 47.1 | 58.6 | 50.3 | 45.1 | loop, ext |
| cl_peak: closed-loop peaking (project) | <= 3 dB | 1.19 | 0.00 | 0.68 | 1.61 | loop, ext |
| loc_gm: local loop gain margin, 400 pF (project) | >= 6 dB | 12.0 | 7.4 | 11.0 | 12.4 | loopl, ext |
| loc_pm: local loop phase margin, 400 pF (project) | >= 30 deg | 49.2 | 52.1 | 52.4 | 46.0 | loopl, ext |
| idd: supply current | <= 300 uA | 149.9 | 165.0 | 151.9 | 151.2 | iq, ext |
| offset_raw: offset at code 0, 30 samples | +-12 mV | -3.13..+2.16 | -3.65..+1.89 | -3.48..+1.98 | -2.93..+2.33 | offset, ext |
| offset_trim: after trim, worst of 0.7/0.9/1.1 V, 30 samples | <= 0.4 mV | 0.242 | 0.207 | 0.242 | 0.272 | trim, ext |
| trim_span / trim_step (rows at tt) | >= 12 mV / <= 0.4 mV | 12.11 / 0.398 | 10.47 / 0.345 | 13.40 / 0.440 | 10.92 / 0.359 | trimdac, ext |
| trim_step_seeds: largest step, 30 samples (project) | <= 0.4 mV | 0.631 (missed) |  |  |  | trimdac, ext |
| startup: error 200 us after a 10 us supply ramp | <= 1 mV | 0.107 | 0.470 | 0.351 | 0.119 | powerup, ext |
| fast_start: error after a 100 ns supply ramp (project) | <= 1 mV | 0.107 | 0.470 | 0.351 | 0.119 | powerfast, ext |
| ripple at rest after the ramps and the 0.7-1.1 V step (project) | <= 10 uV | 0.014 | 0.0001 | 0.0006 | 0.021 | powerup, powerfast, bigstep, ext |
| big_settle: 0.7 to 1.1 V step and back (project) | <= 15 us | 4.82 | 5.11 | 6.00 | 4.05 | bigstep, ext |
| psrr at 100 kHz, 400 pF (stretch) | >= 40 dB | 18.6 (missed) | 18.3 (missed) | 16.6 (missed) | 20.7 (missed) | psrr, ext |
| ab_floor: Mf's floor during a 10 mV edge, 12 nF (project) | >= 10 uA | 81.3 | 86.8 | 81.3 | 84.1 | floor, sch |
| ab_floor_n: MN's floor during a 10 mV edge, 12 nF (project) | >= 10 uA | 0.003 (missed) | 0.000 (missed) | 0.031 (missed) | 0.000 (missed) | floor, sch |
| idle_spread: idle output current (project) | 60 to 120 uA | 83.9..99.7 | 89.4..110.9 | 83.5..98.9 | 87.3..104.5 | chain, sch |
| bias_margin (project) | >= 0.15 V | 0.201 | 0.196 | 0.187 | 0.209 | bias, sch |
| iref_headroom (project) | >= 0.35 V | 0.954 | 0.705 | 0.766 | 1.135 | bias, sch |
| stage1_margin (project) | >= 0.15 V | 0.200 | 0.151 | 0.207 | 0.188 | stage1, sch |
| model_gbw: model against transistors, GBW at 12 nF | <= 15 % | 0.28 | 0.29 | 0.30 | 0.31 | model, model |
| model_pm: the model's own phase margin at 12 nF (project) | >= 45 deg | 55.0 | 66.2 | 57.9 | 53.3 | model, model |
| hs terms at 12 nF: A_dc, f_o, Q, f_z1 from Rz Cz (printed) | | 95.9 dB, 2.18 MHz, 0.61, 22.0 MHz | 99.0 dB, 2.75 MHz, 0.75, 18.0 MHz | 96.7 dB, 1.89 MHz, 0.59, 16.9 MHz | 93.8 dB, 2.80 MHz, 0.64, 29.7 MHz | model, model |
| core_gm_400p: the core alone, 400 pF (ota4.toml) | >= 10 dB | 23.3 | 26.7 | 25.0 | 22.1 | ota4 loop, ext |

The supply current, the trim's span and step and settle_tt are rows at tt alone; their other
columns are printed for information.

<!-- end of results -->

The datasheet is `doc/datasheet.md`.

## Set-up and use

The project needs the sign-off command `signoff` (installed on this kind of machine), ngspice,
xschem, Magic, Netgen, KLayout with its Python module (`$PYTHON_EXE`), tclsh and the sky130A
kit under `$PDK_ROOT`. `signoff` is the project's sign-off: only a last line of
`SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in
`signoff/pending`. It judges two configurations: `signoff/ota4.toml` (the drawn core: DRC,
LVS, extraction, its own loop bench, and two planted layout faults: the pair's A sources
left floating, which LVS catches, and two pair fingers swapped, which the centroid check
catches) and `signoff/refbuf.toml` (the whole buffer over the corners and mismatch, with two
planted circuit faults).

    make sim      # one bench at one corner (B=bench C=corner; default settle at tt)
    make test     # the whole check: netlists, layout, script tests, signoff run, pending list

`make layout` draws the core and writes `doc/ota4_layout.png` and `doc/ota4_stage1.png`; `make model-test` runs the
model's self-checking Icarus bench; `make records` writes the model's settling time against
load (`doc/settle_load.md`); `make datasheet` draws the curves of `doc/datasheet.md` from fresh
runs at tt; `make drift` writes the trimmed offset of 30 samples at -40 and 85 C
(`doc/offset_drift.md`); `make blocks` runs the block benches at tt and ss_cold; `make crossings` runs the block, loop and settle benches at the
crossing corners outside CI (`doc/crossings.md`). CI (`.ci/run`) installs what it uses and
calls `make test`.
