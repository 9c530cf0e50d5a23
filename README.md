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
        +---v----+  ib1 ib2 ib3 ib4 ibt
        |  bias  |=====================================================+
        +--------+                                                      |
 inp -->+--------+ o1  +-----------+ o2  +---------+ o3  +---------------------+
        | stage1 |---->| stage2    |---->| stage3  |---->| stage4: class AB    |--+--> out
 inn -->| lvt    | (-) | active    | (+) | gm3 +   | (+) | floating control    |  |
        | pair   |     | zero block|     | mirror  |     | MP, MN from o3 (-)  |  |
        +--------+     | gma gmz   |     +---------+     | Mf: gate o1 (-)     |  |
          |   ^        | gmb Rz Cz |                     +---------------------+  |
        +-+---+-+      +-----------+                                             |
        | trim  | <- trim_sign trim4..trim0                                      |
        +-------+          o1 <---------------- Cm (11.3 pF) --------------------+
```

Leaf cells are xschem schematics (`xschem/`), netlisted to `build/netlist/` by `make netlist`;
the levels above them are hand-written SPICE (`spice/ota4.spice`, `spice/refbuf.spice`);
benches are plain ngspice decks (`benches/`); measurement scripts are Tcl (`scripts/`), with
tests (`tests/`). Design notes, including every failure met and its fix, are in
`docs/design-notes.md`; the review table of the plan's findings is `docs/review.md`.

## Results (first cut, schematic with junction areas and estimated wire loads)

Every figure below is from `signoff sim signoff/refbuf.toml BENCH --corner C` on the
schematic netlists (xschem, kind models), run on this tree; none is from an extracted layout
(the core is not drawn yet) and none from the model (not built yet). Limits are the locked
rows of the specification; "missed" rows stand in `signoff/pending` with their figures.

| row | limit | tt | ss_cold | ss_hot | ff_cold | bench |
|---|---|---|---|---|---|---|
| settle_tt / settle: ts of a 10 mV step, worst of loads, levels, edges | <= 6 us | 3.44 | 2.52 | 3.40 | 2.56 | settle |
| pm_12n: phase margin at 12 nF | >= 45 deg | 49.0 | 61.9 | 55.1 | 47.7 | loop |
| gm_400p: gain margin at 400 pF | >= 10 dB | 16.5 | 15.2 | 16.9 | 15.7 | loop |
| gbw_12n: unity-gain frequency at 12 nF | >= 0.6 MHz | 0.475 (missed) | 0.494 (missed) | 0.396 (missed) | 0.629 | loop |
| adc: DC open-loop gain | >= 90 dB | 95.7 | 102.0 | 95.9 | 97.3 | loop |
| pm_range (400 pF, 2.2 nF) | >= 45 deg | 74.7 | 80.8 | 78.1 | 74.2 | loop |
| gm_range (2.2 nF, 12 nF) | >= 10 dB | 19.4 | 20.0 | 21.6 | 17.8 | loop |
| pm_15n (stretch) | >= 40 deg | 45.6 | 58.8 | 51.7 | 44.2 | loop |
| idd: supply current (row at tt) | <= 300 uA | 200.0 | 184.7 | 206.5 | 199.4 | iq |
| offset_raw: offset at code 0, 30 samples | +-12 mV | -3.3..+3.4 | -4.8..+2.8 | -4.2..+3.4 | -3.3..+3.6 | offset |
| offset_trim: after trim, worst of 0.7/0.9/1.1 V, 30 samples | <= 0.4 mV | 0.264 | 0.388 | 0.288 | 0.330 | trim |
| trim_span / trim_step (rows at tt) | >= 12 mV / <= 0.4 mV | 12.14 / 0.398 |  |  |  | trimdac |
| startup: error 200 us after the supply ramp (code 0) | <= 1 mV | 0.026 | 1.71 (missed) | 0.969 | 0.073 | powerup |
| psrr at 100 kHz, 400 pF (stretch) | >= 40 dB | 14.1 (missed) | 14.8 (missed) | 12.8 (missed) | 16.4 (missed) | psrr |
| loc_gm: local loop gain margin at 400 pF (project) | >= 6 dB | 6.5 | 3.0 (missed) | 3.3 (missed) | 7.5 | loopl |
| loc_pm: local loop phase margin at 400 pF (project) | >= 30 deg | 18.9 (missed) | 8.1 (missed) | 10.5 (missed) | 19.8 (missed) | loopl |
| cl_peak: closed-loop peaking (project) | <= 3 dB | 1.82 | 0.60 | 1.09 | 1.98 | loop |

The supply current, the trim's span and step and settle_tt are rows at tt alone; their other
columns are printed for information.

## Set-up and use

The project needs the sign-off command `signoff` (installed on this kind of machine), ngspice,
xschem, tclsh and the sky130A kit under `$PDK_ROOT`. `signoff` is the project's sign-off: only
a last line of `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that everything that failed
is listed in `signoff/pending`.

    make sim      # the main job: the settle bench at tt (B=bench C=corner for others)
    make test     # the whole check: netlists, script tests, signoff run, the pending list

`make blocks` runs the bias and input-stage block benches at tt and ss_cold. CI (`.ci/run`)
installs what it uses and calls `make test`.
