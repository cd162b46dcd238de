# sky130hd accuracy report

Every figure on this page comes from one run of `jiwear characterise --kit kits/sky130hd.toml --corner tt --workers 4`, then `jiwear liberty` for both corners and `make checks` on 6 workers, with the build of commit 083ea78, on a machine with no other load. Its arc models are byte-identical to those of commit 901b80c, whose build made the CSV files and the histogram. `make checks` remakes the CSV files and the histogram of this folder, and the seeds are the ones that the Makefile passes. The trap density D, the step coefficient s and the time constants of the BTI model come from a high-k 45 nm study and are not calibrated for sky130. The BTI model has no temperature term.

## Characterisation

| cell | transients | ngspice transient iterations | grid (slew by load) | transistor groups | worst between points, as a share of 5% or 2 ps |
|---|---|---|---|---|---|
| sky130_fd_sc_hd__nand3_2 | 5,238 | 9.13 million | 10 by 12 | 6 | 0.61 (B rise_transition at 87.8 ps, 1.20 fF) |
| sky130_fd_sc_hd__o21ai_1 | 9,924 | 15.19 million | 12 by 12 | 6 | 0.55 (B1 cell_fall at 1288 ps, 49.7 fF) |

The two cells took 229 s on 4 workers and 682 CPU-s (656 s user and 26 s system, ngspice included), and 371 s and 634 CPU-s on 2 workers pinned to two cores, with byte-identical models. The same command with the build of commit be7b531, which ran both edges in one transient with `reset` between points, loaded the combined model library in every deck and used a 5 ps step, took 568 s and 1,533 CPU-s on 4 workers for 7,387 transients (2,511 and 4,876), run on the same idle machine right after. The new method thus takes 0.44 of the old CPU. Processor time on this machine varies by about 10% between runs of the same command (the old build took 1,386 CPU-s and 1,519 CPU-s in two earlier runs). A one-edge transient costs 0.045 CPU-s on average, and a two-edge transient of the old method cost 0.208 CPU-s with its share of model loading and `reset`.

The cuts of runs that carry no information removed little on these two cells. The groups without any response at the screen (6 of nand3_2's 18 pairs of arc state and group, 11 of o21ai_1's 30) were cut by the old method too. Screening each edge on its own removed the sweeps of two edges of o21ai_1 groups (188 transients) and none of nand3_2. The pair screen (80 transients) kept every pair, which on these cells is the related pin's nMOS and pMOS, on both edges. The rule that gives a related-pin group its own slope run at every grid point only where its 80 mV change reaches 0.25 ps removed none, because every related-pin group moves its arcs by far more than that. The saving comes from the section-only library, `alter` without `reset`, freeing each run's plot and ending each run once its output has settled.

Each edge now runs alone from its DC state. `one_edge.md` gives, for every arc and table of both cells, the largest change of the fresh tables against the old method at the grid points that the two models share. The largest is o21ai_1 B1 to Y rise_transition, 9.0 ps (3.4%) at 1.5 ns and 0.5 fF, whose cause was not separated. The largest delay change is o21ai_1 A1 to Y cell_rise, 3.8 ps (1.3%) at 651 ps and 0.5 fF, on the arc whose second edge used to start from the internal charge that the first edge left. Each change also holds the effect of the smaller time step. Every nand3_2 change is under 0.32 ps.

## Time step

`jiwear characterise` chose the step of each cell at the four corners and the centre of its first 7 by 7 grid, against 1 ps runs of every arc and edge (`time_step_trials` in the model):

| maximum step | trtol | nand3_2: worst difference (ps) | iterations | o21ai_1: worst difference (ps) | iterations |
|---|---|---|---|---|---|
| 5 ps | 7 | 0.349 | 44,841 | 0.400 | 58,482 |
| 4 ps | 7 | 0.215 | 54,993 | 0.320 | 71,664 |
| 3 ps | 7 | 0.107 | 71,350 | 0.122 | 92,975 |
| 3 ps | 1 | 0.113 | 71,349 | 0.126 | 93,045 |
| 2.5 ps | 7 | 0.073 | 84,254 | 0.067 | 109,988 |
| 2 ps | 7 | 0.044 | 103,740 | 0.065 | 135,378 |
| 1 ps (reference) | 7 | 0 | 196,086 | 0 | 256,425 |

Both cells keep 2.5 ps, the cheapest setting within 0.1 ps. Every worst difference of the coarser steps lies at the 10 ps slew, and a tighter `trtol` does not help, because the step is held by its maximum rather than by the truncation-error estimate. `jiwear step-check` in `make checks` reruns the same points: the largest difference of any arc is 0.073 ps (nand3_2 C to Y cell_rise at 10 ps and 0.5 fF).

## Unseen points

`jiwear unseen --points 6 --seed 20261219` draws 6 points an arc between grid points and gives every transistor its own shift, drawn from 0 to 80 mV. `unseen_points.csv` holds every comparison and `errors.png` their histogram, each error as a share of its bound.

| cell | comparisons | worst delay or slew error / bound (5% or 2 ps) | worst aged-minus-fresh delay error / bound (10% or 0.5 ps) |
|---|---|---|---|
| sky130_fd_sc_hd__nand3_2 | 72 | 0.60 | 0.90 |
| sky130_fd_sc_hd__o21ai_1 | 72 | 0.36 | 0.44 |

These are the figures of the old method on the same seed, to two decimals. The worst delay-shift error, 0.90 of its bound, is nand3_2 A to Y falling at 1.33 ns and 146 fF, in the last load interval (97 fF to 278 fF). That interval is the widest of the axis, so its margin is the thinnest. The aged-minus-fresh change of the slews is written to the CSV but not judged.

## DF and stress time

`jiwear duty-time` runs nand3_2 A to Y at its largest slew and load with the per-transistor shifts of `scripts/reference_shifts.py table` at DF 0, 0.5 and 1 after 10⁸ s, and compares the aged-minus-fresh delay with the model at jiwear's own shifts (`duty_time.csv`). The worst error is 0.33 ps (cell_fall at DF 1) against a bound of 7.5 ps. `scripts/check_liberty_ageing.py --duty 0.5 --time 1e8` reads the same arc from the two written libraries with OpenSTA and compares their difference with the DF 0.5 runs: 0.06 ps (rise) and 0.29 ps (fall) against bounds of 6.6 ps and 6.8 ps.

## Delay sigma

`jiwear monte-carlo --samples 100 --seed 20261219` draws 100 samples at the largest slew and load of two arcs. In every sample each transistor's shift is an AT-B draw at its own duty (DF 0.5, 10⁸ s) plus a normal process deviation of sigma 10 mV, applied through the gate sources. The calculator gives the mean at the mean shifts and a first-order sigma, which treats the BTI shift as normal (equation 8 of the paper). `monte_carlo_nand3_2.csv` and `monte_carlo_o21ai_1.csv` hold the rows.

| arc | quantity | sampled mean (ps) | model mean (ps) | sampled sigma (ps) | model sigma (ps) | sampled skew |
|---|---|---|---|---|---|---|
| nand3_2 A to Y, 1.5 ns, 278 fF | cell_rise | 1816.9 | 1816.5 | 18.51 | 15.75 | −0.12 |
| | rise_transition | 1549.4 | 1548.8 | 15.79 | 13.48 | −0.07 |
| | cell_fall | 1649.0 | 1651.8 | 14.33 | 12.87 | 0.06 |
| | fall_transition | 1529.6 | 1530.8 | 7.66 | 7.19 | −0.10 |
| o21ai_1 A1 to Y, 1.5 ns, 69 fF | cell_rise | 1793.6 | 1794.1 | 24.59 | 20.49 | −0.03 |
| | rise_transition | 1577.0 | 1577.3 | 19.44 | 17.35 | 0.00 |
| | cell_fall | 867.2 | 867.8 | 14.58 | 14.43 | 0.16 |
| | fall_transition | 652.2 | 652.1 | 2.98 | 2.95 | −0.10 |

Every model sigma lies within the 20% bound. The skews are small, so the normal approximation holds at these points. The model sigma of both rising delays lies 15% to 17% below the sample, which leaves less than a quarter of the bound as margin. Both arcs draw from the same seed, so a low draw can show on both, and a 100-sample sigma has a standard error of about 7%.

The plus and minus 3 sigma delays at these points come from `jiwear delay --kit kits/sky130hd.toml --corner tt --duty 0.5 --time 1e8 --slew-ps 1500` with `--load-ff 278.403` (nand3_2) and `--load-ff 69.05` (o21ai_1, just inside the end of its load axis):

| arc | edge | fresh −3σ | fresh | fresh +3σ | aged −3σ | aged | aged +3σ |
|---|---|---|---|---|---|---|---|
| nand3_2 A to Y | rise | 1707.2 | 1750.4 | 1793.5 | 1769.3 | 1816.5 | 1863.8 |
| nand3_2 A to Y | fall | 1547.7 | 1583.6 | 1619.4 | 1613.2 | 1651.8 | 1690.4 |
| o21ai_1 A1 to Y | rise | 1652.3 | 1709.1 | 1765.8 | 1732.6 | 1794.0 | 1855.5 |
| o21ai_1 A1 to Y | fall | 776.5 | 818.4 | 860.3 | 824.5 | 867.8 | 911.1 |

All delays are in ps. The fresh figures carry process sigma only.
