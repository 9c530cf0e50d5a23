# trim_step_seeds, attempt 3: trim units at W=2 L=16 (eight times the area)

## Change

Every W=0.5 L=8 device of xschem/trim.sch (MTP, MTN, MTD and the units MUN0 to MUN4, MUP0 to
MUP4) at W=2 L=16, same ratios and multipliers, in a scratch worktree of this tree:

```
perl -0pi -e 's/\nL=8\nW=0\.5\n/\nL=16\nW=2\n/g' xschem/trim.sch
make netlist layout
```

## Run

```
signoff sim signoff/refbuf.toml trimdac --corner tt --samples 30 --schematic -j 2
```

## Figures

| figure | without mismatch | over 30 samples |
|---|---|---|
| largest step between neighbouring codes | 0.406 mV | 0.398 to 0.531 mV (sample 29 worst) |
| span | 12.36 mV | 11.73 to 13.09 mV |

Eight times the area takes 0.13 mV off the worst step, and the step without mismatch moves
above 0.4 mV. The units are not the only source of the step's spread: the references, the
switches and the input pair's mismatch at the ends of the range remain (design notes,
item 19). Not adopted.
