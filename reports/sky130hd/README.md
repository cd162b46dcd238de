# sky130hd accuracy report

The arc models are the committed ones in `char/sky130hd/tt/`, written by `make characterise` on 6 workers with the code of commit f589a09, and `make checks` on 6 workers with the same build remade the CSV files and the histogram of this folder. The seeds are the ones that the Makefile passes. The trap density D, the step coefficient s and the time constants of the BTI model come from a high-k 45 nm study and are not calibrated for sky130. The BTI model has no temperature term and no gate-voltage term. D comes from trap counts in high-k pFETs and s from a TCAD study, both used in the paper's 45 nm study. The paper gives no values for the three time-constant ratios, so τcl is this project's choice and τeh and τch its fit to Table 4. The model's own 1000-sample draws fail the paper's chi-square normality test in 12.5% to 39% of runs, against 5% for a normal population, so Table 3's p-values are not expected to repeat. Model limits in `reports/bti/README.md` gives each figure with the run that made it.

## Characterisation

The slew axis runs from 12.4 ps, the fastest output transition of any sky130hd cell at 0.5 fF (o21ai_1 B1 to Y falling, 12.45 ps), to the header's 1.5 ns. It used to start at the first slew of the header's driver waveform, 10 ps.

| cell | transients | ngspice transient iterations | grid (slew by load) | transistor groups | time step | worst between points, as a share of 5% or 2 ps | worst aged minus fresh between points, every transistor at 80 mV, as a share of 10% or 0.5 ps |
|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__nand3_2 | 17,588 | 27.14 million | 16 by 16 | 6 | 3 ps | 0.31 (A fall_transition at 80 ps, 0.73 fF) | 3.99 (B rise_transition at 984 ps, 41.7 fF) |
| sky130_fd_sc_hd__o21ai_1 | 25,948 | 52.46 million | 16 by 16 | 6 | 2 ps | 0.28 (B1 cell_fall at 178 ps, 7.7 fF) | 3.91 (A2 rise_transition at 778 ps, 7.7 fF) |

`make characterise` spent 696 s on the characterisation of both cells on 6 workers, and 721 s wall and 3,128 CPU-s in all, with the extraction, both kits' slew-axis searches, the libraries and the axis check. With the code of commit a2aef18 the same cells took 5,496 and 9,924 transients. The rise has four causes, each added to bring the aged-minus-fresh slew change to 10% or 0.5 ps. Refinement now runs every grid point and cell centre with every transistor at 80 mV as well as fresh, and splits the interval that missed by the largest factor first, up to 16 points an axis instead of 12. Related-pin groups run 40 mV as well as 80 mV at every grid point. Groups of two fingers are run with one finger alone at 80 mV.

The last column is a probe, not a gate. The aged-minus-fresh slew change has kinks along the line where the output transition equals the input slew, and bilinear tables on a 16 by 16 grid do not follow them within 10% or 0.5 ps. Two other settings were tried on nand3_2 alone. Twenty points an axis gave the same worst centre (3.99) for 28,060 transients. Sharing each axis's room over five rounds gave 2.53 at 16 points and 1.63 at 20, but both missed the CI draw of unseen points on two slew rows (up to 1.65 and 1.73 times the bound), where the committed setting misses one. `signoff/pending` keeps the probe's figure as an open item.

The job list gives the same models. `make libs` refits nand3_2 through `jiwear jobs` and `xargs` (one setup job, three sweep jobs and one assembly), and `make place` fails unless its model is byte-identical to the committed one that the built-in runner wrote. CI does this on 2 workers.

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

`jiwear unseen --points 6 --seed 20261219` draws 6 points an arc between grid points and gives every transistor its own shift, drawn from 0 to 80 mV, so the two fingers of a device carry different shifts. `unseen_points.csv` holds every comparison and `errors.png` their histogram, each error as a share of its bound. Every delay and slew is held to 5% or 2 ps, and every aged-minus-fresh change of a delay or a slew to 10% or 0.5 ps.

| cell | comparisons | worst delay or slew error / bound | worst delay shift error / bound | worst slew shift error / bound |
|---|---|---|---|---|
| sky130_fd_sc_hd__nand3_2 | 72 | 0.25 | 0.46 (C cell_rise at 1456 ps, 144 fF) | 1.06 (B rise_transition at 1392 ps, 84.9 fF) |
| sky130_fd_sc_hd__o21ai_1 | 72 | 0.19 | 0.26 (B1 cell_fall at 109 ps, 4.8 fF) | 0.69 (A2 rise_transition at 1345 ps, 18.7 fF) |

nand3_2 B to Y rise_transition misses its shift by 0.638 ps where 0.602 ps is allowed (model 6.655 ps, ngspice 6.016 ps). That arc is left out of the tt_aged library, and `signoff/pending` lists it with this error. `jiwear unseen --pending signoff/pending` prints the row as a listed miss and does not count it, and any other miss of that arc still fails.

The slew shifts were not judged before this change. On the models of commit 8a056a1 the same draw missed three slew shifts, the worst 2.70 times its bound (nand3_2 C to Y fall_transition at 1219 ps and 7.05 fF, model −2.07 ps against ngspice −0.72 ps), and the draw with seed 7919 and 8 points an arc missed seven, the worst 2.26 times (nand3_2 A to Y fall_transition at 1364 ps and 30.7 fF, 4.82 ps against 6.23 ps). On the committed models the draw with seed 7919 misses one slew shift, o21ai_1 A1 to Y rise_transition at 1402 ps and 2.15 fF, 1.04 times (3.50 ps against 2.98 ps). Most of the old misses came from the two fingers of one device: nand3_2 A to Y at 1.5 ns and 34 fF falls 48.6 ps slower with one finger of the A nMOS pair at 80 mV and 53.1 ps slower with both at 40 mV, which the width-weighted mean alone could not tell apart.

## DF and stress time

`jiwear duty-time` runs nand3_2 A to Y with the per-transistor shifts of `scripts/reference_shifts.py table` at DF 0, 0.5 and 1 after 10⁸ s, and compares the aged-minus-fresh delay and slew with the model at jiwear's own shifts (`duty_time.csv`). It runs at the largest slew and load, 1500 ps and 278.4 fF, and between grid points at 0.35 of the last slew interval and 0.7 of the last load interval, 1365.9 ps and 251.2 fF. Every row is judged. The worst error is 0.33 ps (cell_fall at DF 1 at the largest point) against a bound of 7.5 ps, and between grid points 0.30 ps against 6.8 ps. `scripts/check_liberty_ageing.py --duty 0.5 --time 1e8` reads the same arc from the two written libraries with OpenSTA at both points and compares their difference with the DF 0.5 runs: 0.06 ps (rise) and 0.30 ps (fall) against bounds of 6.6 ps and 6.8 ps at the largest point, and 0.06 ps and 0.27 ps against 6.0 ps and 6.2 ps between grid points.

## Delay sigma

`jiwear monte-carlo --samples 100 --seed 20261219` draws 100 samples at the largest slew and load of two arcs. Each arc draws from its own seed, the splitmix64 of the base XOR a 64-bit FNV-1a hash of `cell:related:output`, so nand3_2 A to Y uses 10291277624913421849 and o21ai_1 A1 to Y 16851077443547428430, and two arcs with one seed are refused. In every sample each transistor's shift is an AT-B draw at its own duty (DF 0.5, 10⁸ s) plus a normal process deviation of sigma 10 mV, applied through the gate sources. The calculator gives the mean at the mean shifts and a first-order sigma, which treats the BTI shift as normal (equation 8 of the paper). `monte_carlo.csv` holds the rows, and the standard error of each sample sigma comes from the sample's own fourth moment.

The same command with `--samples 400` and `--csv` outside the repository, on the committed models and the build of commit f589a09, gave the second set of columns. Its first 100 samples are those of the CI run, because every arc's draws come from one stream.

| arc | quantity | model mean (ps) | model sigma (ps) | 100 samples: mean (ps) | sigma (ps) | skew | 400 samples: mean (ps) | sigma ± standard error (ps) | skew | model against 400 samples |
|---|---|---|---|---|---|---|---|---|---|---|
| nand3_2 A to Y, 1.5 ns, 278 fF | cell_rise | 1816.5 | 15.75 | 1816.7 | 18.81 | 0.09 | 1817.3 | 16.36 ± 0.56 | 0.08 | −3.7% |
| | rise_transition | 1548.8 | 13.48 | 1549.2 | 16.08 | 0.13 | 1549.7 | 13.98 ± 0.48 | 0.12 | −3.6% |
| | cell_fall | 1651.7 | 12.87 | 1651.9 | 13.41 | −0.16 | 1652.3 | 12.69 ± 0.45 | −0.07 | +1.4% |
| | fall_transition | 1530.8 | 7.19 | 1531.0 | 7.21 | −0.35 | 1531.1 | 6.90 ± 0.26 | −0.13 | +4.2% |
| o21ai_1 A1 to Y, 1.5 ns, 69 fF | cell_rise | 1794.0 | 20.49 | 1796.4 | 20.42 | −0.40 | 1796.4 | 20.89 ± 0.69 | −0.12 | −1.9% |
| | rise_transition | 1577.3 | 17.35 | 1578.9 | 18.20 | 0.03 | 1578.9 | 17.96 ± 0.57 | 0.13 | −3.4% |
| | cell_fall | 867.8 | 14.43 | 863.7 | 13.86 | −0.28 | 867.0 | 15.19 ± 0.53 | −0.10 | −5.0% |
| | fall_transition | 652.1 | 2.95 | 651.8 | 2.55 | −0.02 | 652.0 | 2.71 ± 0.08 | 0.02 | +8.9% |

Every model sigma lies within the 20% bound of both runs. In the 100-sample run the model sigma of nand3_2's rising delay lies 16% below the sample, with a standard error of 1.15 ps on the sample's 18.81 ps, and the 400-sample run puts it 3.7% below. The largest difference against 400 samples is o21ai_1's fall_transition, 8.9% above a sample sigma of 2.71 ± 0.08 ps. The skews are small, so the normal approximation holds at these points.

To repeat the 400-sample run, run:

```
build/cmake/jiwear monte-carlo --kit kits/sky130hd.toml --corner tt --arc sky130_fd_sc_hd__nand3_2:A:Y \
  --arc sky130_fd_sc_hd__o21ai_1:A1:Y --samples 400 --seed 20261219 --duty 0.5 --time 1e8 \
  --csv /tmp/monte_carlo_400.csv --workers 6
```

The plus and minus 3 sigma delays at these points come from `jiwear delay --kit kits/sky130hd.toml --corner tt --duty 0.5 --time 1e8 --slew-ps 1500` with `--load-ff 278.398` (nand3_2, just inside the end of its load axis) and `--load-ff 69.05` (o21ai_1, just inside the end of its load axis):

| arc | edge | fresh −3σ | fresh | fresh +3σ | aged −3σ | aged | aged +3σ |
|---|---|---|---|---|---|---|---|
| nand3_2 A to Y | rise | 1707.2 | 1750.4 | 1793.5 | 1769.3 | 1816.5 | 1863.8 |
| nand3_2 A to Y | fall | 1547.7 | 1583.5 | 1619.4 | 1613.1 | 1651.7 | 1690.3 |
| o21ai_1 A1 to Y | rise | 1652.3 | 1709.1 | 1765.8 | 1732.6 | 1794.0 | 1855.5 |
| o21ai_1 A1 to Y | fall | 776.5 | 818.4 | 860.3 | 824.5 | 867.8 | 911.1 |

All delays are in ps. The fresh figures carry process sigma only.
