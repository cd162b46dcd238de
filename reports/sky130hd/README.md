# sky130hd accuracy report

The arc models are the committed ones in `char/sky130hd/tt/`, written by `make characterise` with the build of commit a2aef18 on 8 workers, and `make checks` on 8 workers with the same build remade the CSV files and the histogram of this folder. `make characterise` with the build of commit 73a0730 on 6 workers, after a change to the code that expands environment variables, wrote the same tables again, so only the models' code digests changed. The seeds are the ones that the Makefile passes. The trap density D, the step coefficient s and the time constants of the BTI model come from a high-k 45 nm study and are not calibrated for sky130. The BTI model has no temperature term.

## Characterisation

The slew axis runs from 12.4 ps, the fastest output transition of any sky130hd cell at 0.5 fF (o21ai_1 B1 to Y falling, 12.45 ps), to the header's 1.5 ns. It used to start at the first slew of the header's driver waveform, 10 ps.

| cell | transients | ngspice transient iterations | grid (slew by load) | transistor groups | time step | worst between points, as a share of 5% or 2 ps |
|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__nand3_2 | 5,496 | 7.80 million | 11 by 12 | 6 | 3 ps | 0.53 (A rise_transition at 1294 ps, 188 fF) |
| sky130_fd_sc_hd__o21ai_1 | 9,924 | 18.72 million | 12 by 12 | 6 | 2 ps | 0.55 (B1 cell_fall at 1294 ps, 49.7 fF) |

With the build of commit a2aef18 on an idle machine, `jiwear characterise --kit kits/sky130hd.toml --corner tt --workers 4` ran both cells in 212 s and 632 CPU-s (607 s user and 24 s system, ngspice included) for 15,420 transients, with models byte-identical to the committed ones. That is 0.41 of the 1,533 CPU-s that the build of commit be7b531 took for 7,387 two-edge transients on the same machine (the previous issue's measurement), and a one-edge transient costs 0.041 CPU-s on average.

The job list gives the same models. `make libs` refits nand3_2 through `jiwear jobs` and `xargs` (one setup job, three sweep jobs and one assembly), and its model was byte-identical to the committed one that the built-in runner wrote, on 8 workers here and on 2 in CI.

`one_edge.md` gives, for every arc and table of both cells, the largest change of the fresh tables when each edge began to run alone from its DC state, at the grid points that the two models share. It compares the models of commits be7b531 and 901b80c, both on the old 10 ps axis start. The largest change is o21ai_1 B1 to Y rise_transition, 9.0 ps (3.4%) at 1.5 ns and 0.5 fF, whose cause was not separated. The largest delay change is o21ai_1 A1 to Y cell_rise, 3.8 ps (1.3%) at 651 ps and 0.5 fF, on the arc whose second edge used to start from the internal charge that the first edge left. Every nand3_2 change is under 0.32 ps.

## Time step

`jiwear characterise` chose the step of each cell at the four corners and the centre of its first 7 by 7 grid, against 1 ps runs of every arc and edge (`time_step_trials` in the model):

| maximum step | trtol | nand3_2: worst difference (ps) | iterations | o21ai_1: worst difference (ps) | iterations |
|---|---|---|---|---|---|
| 5 ps | 7 | 0.279 | 44,896 | 0.493 | 58,668 |
| 4 ps | 7 | 0.172 | 55,054 | 0.258 | 71,864 |
| 3 ps | 7 | 0.083 | 71,475 | 0.178 | 93,131 |
| 3 ps | 1 | 0.083 | 71,475 | 0.178 | 93,131 |
| 2.5 ps | 7 | 0.065 | 84,310 | 0.115 | 110,207 |
| 2 ps | 7 | 0.037 | 103,869 | 0.043 | 135,698 |
| 1 ps (reference) | 7 | 0 | 196,509 | 0 | 257,074 |

nand3_2 keeps 3 ps and o21ai_1 2 ps, the cheapest settings within 0.1 ps. Every worst difference of the coarser steps lies at the first slew, 12.4 ps, and a tighter `trtol` does not help, because the step is held by its maximum rather than by the truncation-error estimate. On the old 10 ps axis start both cells kept 2.5 ps. The new start let nand3_2 take 3 ps, and o21ai_1 B1 to Y fall_transition at 12.4 ps and 0.5 fF misses 2.5 ps by 0.115 ps, so o21ai_1 drops to 2 ps and its iterations rise from 15.19 million to 18.72 million. `jiwear step-check` in `make checks` reruns the same points: the largest difference of any arc is 0.083 ps (nand3_2 C to Y cell_rise at 12.4 ps and 0.5 fF).

## Unseen points

`jiwear unseen --points 6 --seed 20261219` draws 6 points an arc between grid points and gives every transistor its own shift, drawn from 0 to 80 mV. `unseen_points.csv` holds every comparison and `errors.png` their histogram, each error as a share of its bound.

| cell | comparisons | worst delay or slew error / bound (5% or 2 ps) | worst aged-minus-fresh delay error / bound (10% or 0.5 ps) |
|---|---|---|---|
| sky130_fd_sc_hd__nand3_2 | 72 | 0.60 | 0.89 |
| sky130_fd_sc_hd__o21ai_1 | 72 | 0.36 | 0.39 |

The worst delay-shift error, 0.89 of its bound, is nand3_2 A to Y falling at 1.33 ns and 146 fF, in the last load interval (97 fF to 278 fF). That interval is the widest of the axis, so its margin is the thinnest. The aged-minus-fresh change of the slews is written to the CSV but not judged.

## DF and stress time

`jiwear duty-time` runs nand3_2 A to Y at its largest slew and load with the per-transistor shifts of `scripts/reference_shifts.py table` at DF 0, 0.5 and 1 after 10⁸ s, and compares the aged-minus-fresh delay with the model at jiwear's own shifts (`duty_time.csv`). The worst error is 0.33 ps (cell_fall at DF 1) against a bound of 7.5 ps. `scripts/check_liberty_ageing.py --duty 0.5 --time 1e8` reads the same arc from the two written libraries with OpenSTA and compares their difference with the DF 0.5 runs: 0.06 ps (rise) and 0.29 ps (fall) against bounds of 6.6 ps and 6.8 ps.

## Delay sigma

`jiwear monte-carlo --samples 100 --seed 20261219` draws 100 samples at the largest slew and load of two arcs. In every sample each transistor's shift is an AT-B draw at its own duty (DF 0.5, 10⁸ s) plus a normal process deviation of sigma 10 mV, applied through the gate sources. The calculator gives the mean at the mean shifts and a first-order sigma, which treats the BTI shift as normal (equation 8 of the paper). `monte_carlo_nand3_2.csv` and `monte_carlo_o21ai_1.csv` hold the rows.

| arc | quantity | sampled mean (ps) | model mean (ps) | sampled sigma (ps) | model sigma (ps) | sampled skew |
|---|---|---|---|---|---|---|
| nand3_2 A to Y, 1.5 ns, 278 fF | cell_rise | 1816.9 | 1816.5 | 18.51 | 15.75 | −0.12 |
| | rise_transition | 1549.4 | 1548.8 | 15.79 | 13.48 | −0.07 |
| | cell_fall | 1649.0 | 1651.7 | 14.33 | 12.87 | 0.06 |
| | fall_transition | 1529.6 | 1530.8 | 7.66 | 7.19 | −0.10 |
| o21ai_1 A1 to Y, 1.5 ns, 69 fF | cell_rise | 1793.6 | 1794.0 | 24.59 | 20.49 | −0.03 |
| | rise_transition | 1577.0 | 1577.3 | 19.44 | 17.35 | 0.00 |
| | cell_fall | 867.2 | 867.8 | 14.58 | 14.43 | 0.16 |
| | fall_transition | 652.2 | 652.1 | 2.98 | 2.95 | −0.10 |

Every model sigma lies within the 20% bound. The skews are small, so the normal approximation holds at these points. The model sigma of both rising delays lies 15% to 17% below the sample, which leaves less than a quarter of the bound as margin. Both arcs draw from the same seed, so a low draw can show on both, and a 100-sample sigma has a standard error of about 7%.

The plus and minus 3 sigma delays at these points come from `jiwear delay --kit kits/sky130hd.toml --corner tt --duty 0.5 --time 1e8 --slew-ps 1500` with `--load-ff 278.398` (nand3_2, just inside the end of its load axis) and `--load-ff 69.05` (o21ai_1, just inside the end of its load axis):

| arc | edge | fresh −3σ | fresh | fresh +3σ | aged −3σ | aged | aged +3σ |
|---|---|---|---|---|---|---|---|
| nand3_2 A to Y | rise | 1707.2 | 1750.4 | 1793.5 | 1769.3 | 1816.5 | 1863.8 |
| nand3_2 A to Y | fall | 1547.7 | 1583.5 | 1619.4 | 1613.1 | 1651.7 | 1690.3 |
| o21ai_1 A1 to Y | rise | 1652.3 | 1709.1 | 1765.8 | 1732.6 | 1794.0 | 1855.5 |
| o21ai_1 A1 to Y | fall | 776.5 | 818.4 | 860.3 | 824.5 | 867.8 | 911.1 |

All delays are in ps. The fresh figures carry process sigma only.
