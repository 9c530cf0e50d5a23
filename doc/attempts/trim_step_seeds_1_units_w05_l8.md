# trim_step_seeds, attempt 1: the trim units as designed, W=0.5 L=8

The trim DAC's units and references (every W=0.5 L=8 device of xschem/trim.sch: MTP, MTN,
MTD, MUN0 to MUN4, MUP0 to MUP4) as committed.

## Change

None: this is the design's own figure, the first of the three.

## Run

```
signoff sim signoff/refbuf.toml trimdac --corner tt --samples 30 --schematic -j 3
```

Schematic core, 30 mismatch samples with signoff's fixed seeds, 0.9 V.

## Figures

| figure | without mismatch | over 30 samples |
|---|---|---|
| largest step between neighbouring codes | 0.398 mV | 0.415 to 0.657 mV (sample 29 worst) |
| span | 12.10 mV | 11.34 to 12.83 mV |

30 of 30 samples exceed 0.4 mV. The extracted core in CI read 0.430 to 0.631 mV at the time of this attempt.
