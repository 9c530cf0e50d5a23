# trim_step_seeds, attempt 2: trim units at W=1 L=16 (four times the area)

## Change

Every W=0.5 L=8 device of xschem/trim.sch (MTP, MTN, MTD and the units MUN0 to MUN4, MUP0 to
MUP4) at W=1 L=16, same ratios and multipliers, in a scratch worktree of this tree:

```
perl -0pi -e 's/\nL=8\nW=0\.5\n/\nL=16\nW=1\n/g' xschem/trim.sch
make netlist layout
```

13 devices changed (26 lines). The drawn core was left as it is, so the run simulates the
schematic.

## Run

```
signoff sim signoff/refbuf.toml trimdac --corner tt --samples 30 --schematic -j 2
```

## Figures

| figure | without mismatch | over 30 samples |
|---|---|---|
| largest step between neighbouring codes | 0.403 mV | 0.398 to 0.544 mV (sample 29 worst) |
| span | 12.31 mV | 11.65 to 12.99 mV |

29 of 30 samples exceed 0.4 mV, and without mismatch the step is 0.403 mV, so trim_step
(0.4 mV at tt) would be missed as well. Not adopted.
