# Review table: findings R1 to R11 of the plan's design review

Each line names the run or test that shows the finding mended and its result now. Runs are
`signoff sim signoff/refbuf.toml BENCH --corner C` on the schematic netlists of this tree
(xschem, junction areas, estimated wire loads); tests are `tclsh tests/run.tcl`. Nothing here
is from an extracted layout or from the model: neither exists yet.

| # | finding (short) | run or test | result now |
|---|---|---|---|
| R1 | 10 mV edge into 12 nF needs ~0.5-1 mA; Mf alone slews | settle at 12 nF, both edges, both levels, four corners; the deck prints the output devices' peak and floor currents (rows ab_floor, ab_floor_n) | settle met at every corner: ts_us 3.44 at tt (worst: 12 nF, 0.7 V), 3.40 at ss_hot, 2.56 at ff_cold, 2.52 at ss_cold; at tt MP peaks at 314 uA and MN at 433 uA, floors 21 and 14 uA; floors missed at ss_cold (1.1 and 3.6 uA), listed |
| R2 | f_o = 2 x GBW with f_z1 = 3 x GBW gives Q = 1.5, PM ~44 deg | loop at 12 nF, four corners; hand check in docs/design-notes.md (items 4, 5, 8) and doc/design_review.rst (case 1) | pm_12n met at every corner: 49.0 deg at tt, 47.7 at ff_cold, 55.1 at ss_hot, 61.9 at ss_cold; f_o, f_z1 and Q from the model bench are not run (model not built) |
| R3 | local Miller loop hidden inside T at inn; may pass w3 at 400 pF | loopl (loop broken at o1, inn AC-grounded) at 400 pF and 12 nF, rows loc_gm, loc_pm; closed-loop peaking row cl_peak from loop | loc_gm 6.5 dB at tt, 7.5 at ff_cold, missed at ss_cold (3.0) and ss_hot (3.3); loc_pm missed everywhere (8 to 20 deg); cl_peak met (at most 1.98 dB); listed |
| R4 | v(out)/v(inn) has 180 deg at DC; PM off by 180 deg | tests/test_loop.tcl: known H(s) in both signs (wrong sign must fail), a conditionally stable loop (negative margin), four-stage shape | passing |
| R5 | worst corners for gain, w_o, GBW missing | signoff at four corners (tt, ss_cold, ss_hot, ff_cold) | every bench run at all four; crossings not run yet (listed under crossings) |
| R6 | default tolerances far coarser than the 10 uV band | settle deck sets reltol 1e-6, vntol 1e-7, chgtol 1e-18, 10 ns maximum step; tests/test_settle.tcl (known answers) and tests/test_settle_deck.tcl (the deck on the buffer) | passing: ts 3.4703 us at reltol 1e-6 and at 1e-7 (tt, 12 nF, 0.7 V), resting output flat to under 1 uV (0.000 uV read) |
| R7 | trim weight moves over 0.7-1.1 V; trim at 0.9 V alone misses | trim bench: scripts/trim.tcl searches all 63 codes at 0.7, 0.9 and 1.1 V in one session per sample; tests/test_trim.tcl (minimax against a 0.9 V-only table) | tests passing; offset_trim met at every corner: worst of 30 samples 0.264 mV at tt, 0.388 at ss_cold, 0.288 at ss_hot, 0.330 at ff_cold |
| R8 | LSB window 0.387-0.400 mV; sign asymmetry; carry DNL | trimdac at tt (all 63 codes) | met: span 12.14 mV, largest step 0.398 mV; the step over the seeds is not run yet (listed) |
| R9 | stacked cascodes collapse at ss_cold; iref pin too high | blocks/bias at every corner (rows iref_headroom, bias_margin); iref fed through a real PMOS mirror in every bench | iref headroom met everywhere (0.59 V at ss_cold); bias margin 0.167 V at tt, 0.170 at ff_cold, missed at ss_cold (0.042 V) and ss_hot (0.112 V), listed |
| R10 | stage-1 margins at ss_cold with N-P skew | blocks/stage1 at every corner (row stage1_margin) | 0.171 V at tt; missed at ss_cold (0.127 V, the tail at vin 0.7 V), listed; sf and fs crossings not run yet |
| R11 | CI time | the CI log's time per bench | 181 s for the whole of make test on 8 cores; per bench below ("CI times") |

## CI times

One clean-clone run of `.ci/run` (CI=true, an empty HOME, ../shared beside the clone) on this
machine (8 cores): `make test` took 181 s in all, of which the script tests (including the
settle deck's resolution test, about 20 s) and the netlists took about 25 s and `signoff run`
the rest (its spec check: 156 s). Per bench, from the run folders that signoff left in
build/signoff/refbuf/spec (each run's seconds = its last file's time less its deck's time;
span = first start to last end):

| bench | runs | summed run time (s) | span (s) |
|---|---|---|---|
| loop | 32 | 38 | 153 |
| loopl | 8 | 6 | 1 |
| settle | 16 | 49 | 8 |
| offset | 30 (tt, mismatch) | 20 | 4 |
| trim | 30 (tt, mismatch) | 1045 | 141 |
| trimdac | 1 | 11 | 11 |
| iq | 2 | 6 | 3 |
| powerup | 16 | 48 | 20 |
| psrr | 8 | 5 | 1 |
| bias (block) | 8 | 5 | 1 |
| stage1 (block) | 8 | 5 | 1 |

The trim bench dominates (about 35 s of simulation a sample: 189 operating points in one
session); all benches together come to about 21 CPU-minutes, against the plan's 15-minute
budget on 8 cores for the wall time.
