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
RESULTS_TABLE

## Set-up and use

The project needs the sign-off command `signoff` (installed on this kind of machine), ngspice,
xschem, tclsh and the sky130A kit under `$PDK_ROOT`. `signoff` is the project's sign-off: only
a last line of `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that everything that failed
is listed in `signoff/pending`.

    make sim      # the main job: the settle bench at tt (B=bench C=corner for others)
    make test     # the whole check: netlists, script tests, signoff run, the pending list

`make blocks` runs the bias and input-stage block benches at tt and ss_cold. CI (`.ci/run`)
installs what it uses and calls `make test`.
