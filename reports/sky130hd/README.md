# sky130hd accuracy report

The arc models are the committed ones in `char/sky130hd/tt/`, written by `make characterise` on 6 workers for commit 25c23cb. `make checks` on 6 workers with the build of this commit remade the CSV files and the histogram of this folder, with the seeds that the Makefile passes. The report covers six cells: sky130_fd_sc_hd__nand3_2, o21ai_1, inv_1, nand2_1, buf_8 and mux2i_1. The trap density D, the step coefficient s and the time constants of the BTI model come from a high-k 45 nm study and are not calibrated for sky130. The BTI model has no temperature term and no gate-voltage term. D comes from trap counts in high-k pFETs and s from a TCAD study, both used in the paper's 45 nm study. The paper gives no values for the three time-constant ratios, so τcl is this project's choice and τeh and τch its fit to Table 4. The model's own 1000-sample draws fail the paper's chi-square normality test in 12.5% to 39% of runs, against 5% for a normal population, so Table 3's p-values are not expected to repeat. Model limits in *BTI threshold shift* gives each figure with the run that made it.

## Characterisation

The slew axis runs from 8.1 ps, the fastest output transition of any sky130hd cell at 0.5 fF (inv_1 A to Y falling, 8.109 ps), to the header's 1.5 ns. The models of commit f589a09 started it at 12.4 ps (o21ai_1 B1 to Y falling), and earlier models at the first slew of the header's driver waveform, 10 ps.

The S to Y arc of mux2i_1 is non-unate. Its model holds two timing groups, `when` "A0&!A1" (positive_unate) and "!A0&A1" (negative_unate), and each is its own state with its own tables. The A0 and A1 arcs of mux2i_1 each hold two side states.

| cell | transients | ngspice transient iterations | grid (slew by load) | transistor groups | time step | worst between points, as a share of 5% or 2 ps | worst aged minus fresh between points, every transistor at 80 mV, as a share of 10% or 0.5 ps |
|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__nand3_2 | 17,588 | 31.27 million | 16 by 16 | 6 | 2.5 ps | 0.29 (A cell_fall at 148 ps, 6.03 fF) | 4.14 (A rise_transition at 955 ps, 41.7 fF) |
| sky130_fd_sc_hd__o21ai_1 | 25,948 | 41.76 million | 16 by 16 | 6 | 2.5 ps | 0.31 (B1 cell_fall at 148 ps, 7.75 fF) | 3.80 (A2 rise_transition at 737 ps, 7.75 fF) |
| sky130_fd_sc_hd__inv_1 | 4,644 | 8.87 million | 16 by 16 | 2 | 2 ps | 0.39 (A cell_fall at 1391 ps, 1.78 fF) | 3.89 (A rise_transition at 491 ps, 11.7 fF) |
| sky130_fd_sc_hd__nand2_1 | 9,960 | 16.52 million | 16 by 16 | 4 | 2.5 ps | 0.31 (A cell_fall at 148 ps, 4.55 fF) | 3.95 (B rise_transition at 1173 ps, 25.6 fF) |
| sky130_fd_sc_hd__buf_8 | 4,360 | 5.54 million | 12 by 15 | 4 | 2.5 ps | 0.37 (A fall_transition at 846 ps, 200 fF) | 0.59 (A rise_transition at 78.2 ps, 1.32 fF) |
| sky130_fd_sc_hd__mux2i_1 | 38,500 | 67.07 million | 16 by 16 | 10 | 2.5 ps | 0.27 (A0 cell_fall at 148 ps, 3.38 fF) | 4.10 (A1 rise_transition at 737 ps, 6.73 fF) |

`make characterise` for commit 25c23cb took 34 min 44 s wall on 6 workers. The characterisation of the six cells took 1,915 s of it for 101,000 transients, and the whole run used 8,681 s of user and 274 s of system processor time, with the extraction, both kits' slew-axis searches, the libraries and the axis check. nand3_2 and o21ai_1 take the same transient counts as they did with commit f589a09, 17,588 and 25,948. mux2i_1, with six states over its three inputs and ten transistor groups, takes 38,500, more than a third of the total. With the code of commit a2aef18, nand3_2 and o21ai_1 took 5,496 and 9,924 transients. The rise has four causes, each added to bring the aged-minus-fresh slew change to 10% or 0.5 ps. Refinement runs every grid point and cell centre with every transistor at 80 mV as well as fresh, and splits the interval that missed by the largest factor first, up to 16 points an axis instead of 12. Related-pin groups run 40 mV as well as 80 mV at every grid point. Groups of two fingers are run with one finger alone at 80 mV.

The last column is a probe, not a gate. The aged-minus-fresh slew change has kinks along the line where the output transition equals the input slew, and bilinear tables on grids of this size do not follow them within 10% or 0.5 ps. Five of the six cells miss by 3.80 to 4.14 times the bound, and only buf_8 stays within it. `signoff/pending` keeps these figures as an open item. When the models of commit f589a09 were made, on the 12.4 ps axis start, two other settings were tried on nand3_2 alone. Twenty points an axis gave the same worst centre as 16 (3.99) for 28,060 transients. Sharing each axis's room over five rounds gave 2.53 at 16 points and 1.63 at 20, but both missed the CI draw of unseen points on two slew rows (up to 1.65 and 1.73 times the bound), where the setting that was kept missed one.

The job list gives the same models. `make libs` refits nand3_2 through `jiwear jobs` and `xargs`, and `make place` fails unless the refitted model is byte-identical to the committed one that the built-in runner wrote. CI does this on 2 workers.

*Fresh tables: one edge a transient against two* gives, for every arc and table of nand3_2 and o21ai_1, the largest change of the fresh tables when each edge began to run alone from its DC state, at the grid points that the two models share. It compares the models of commits be7b531 and 901b80c, both on the old 10 ps axis start. The largest change is o21ai_1 B1 to Y rise_transition, 9.0 ps (3.4%) at 1.5 ns and 0.5 fF, whose cause was not separated. The largest delay change is o21ai_1 A1 to Y cell_rise, 3.8 ps (1.3%) at 651 ps and 0.5 fF, on the arc whose second edge used to start from the internal charge that the first edge left. Every nand3_2 change is under 0.32 ps.

## Time step

`jiwear characterise` chose the step of each cell at the four corners and the centre of its first 7 by 7 grid, against 1 ps runs of every arc and edge (`time_step_trials` in the model). Each pair of columns gives the worst difference in ps and the ngspice iterations of the trial.

| maximum step | trtol | nand3_2 (ps) | iterations | o21ai_1 (ps) | iterations | inv_1 (ps) | iterations | nand2_1 (ps) | iterations | buf_8 (ps) | iterations | mux2i_1 (ps) | iterations |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 5 ps | 7 | 0.426 | 45,009 | 0.493 | 58,392 | 0.602 | 12,339 | 0.448 | 27,337 | 0.500 | 12,435 | 0.482 | 75,209 |
| 4 ps | 7 | 0.278 | 54,790 | 0.318 | 71,543 | 0.335 | 15,016 | 0.273 | 33,431 | 0.403 | 15,542 | 0.342 | 92,766 |
| 3 ps | 7 | 0.157 | 71,305 | 0.144 | 92,926 | 0.120 | 19,369 | 0.151 | 43,552 | 0.189 | 20,182 | 0.155 | 121,567 |
| 3 ps | 1 | 0.157 | 71,305 | 0.144 | 92,926 | 0.120 | 19,369 | 0.151 | 43,552 | 0.189 | 20,182 | 0.155 | 121,567 |
| 2.5 ps | 7 | 0.083 | 84,051 | 0.093 | 109,697 | 0.111 | 22,597 | 0.083 | 51,221 | 0.073 | 23,898 | 0.077 | 144,738 |
| 2 ps | 7 | 0.044 | 103,646 | 0.047 | 135,203 | 0.049 | 27,709 | 0.050 | 62,706 | 0.070 | 29,672 | 0.051 | 179,144 |
| 1 ps (reference) | 7 | 0 | 195,662 | 0 | 255,835 | 0 | 50,613 | 0 | 117,792 | 0 | 55,988 | 0 | 350,595 |

Every cell but inv_1 keeps 2.5 ps, the cheapest setting within 0.1 ps. inv_1 keeps 2 ps, because at 2.5 ps its A to Y fall_transition at 8.1 ps and 0.5 fF differs by 0.111 ps. Every worst difference of the coarser steps lies at the first slew, 8.1 ps, and a tighter `trtol` does not help, because the step is held by its maximum rather than by the truncation-error estimate. The axis start moves the choice. On the old 10 ps start nand3_2 and o21ai_1 both kept 2.5 ps, and on the 12.4 ps start of commit f589a09 nand3_2 kept 3 ps and o21ai_1 2 ps, with 27.14 million and 52.46 million iterations for the same transient counts as now. `jiwear step-check` in `make checks` reruns the chosen step of every arc against 1 ps at the same five points. The largest difference of any arc is 0.083 ps (nand2_1 B to Y cell_rise at 8.1 ps and 0.5 fF).

## Unseen points

`jiwear unseen --points 6 --seed 20261219` draws 6 points an arc between grid points and gives every transistor its own shift, drawn from 0 to 80 mV, so the two fingers of a device carry different shifts. Each state of mux2i_1 S to Y counts as an arc. `unseen_points.csv` holds every comparison and `errors.png` their histogram, each error as a share of its bound. Every delay and slew is held to 5% or 2 ps, and every aged-minus-fresh change of a delay or a slew to 10% or 0.5 ps.

| cell | comparisons | worst delay or slew error / bound | worst delay shift error / bound | worst slew shift error / bound |
|---|---|---|---|---|
| sky130_fd_sc_hd__nand3_2 | 72 | 0.25 | 0.46 (C cell_rise at 1453 ps, 144 fF) | 1.04 (B rise_transition at 1386 ps, 84.9 fF), listed miss |
| sky130_fd_sc_hd__o21ai_1 | 72 | 0.23 | 0.17 (A2 cell_fall at 149 ps, 1.71 fF) | 0.69 (A2 rise_transition at 1337 ps, 18.7 fF) |
| sky130_fd_sc_hd__inv_1 | 24 | 0.18 | 0.09 (A cell_rise at 923 ps, 50.5 fF) | 3.49 (A fall_transition at 1409 ps, 113 fF), listed miss |
| sky130_fd_sc_hd__nand2_1 | 48 | 0.24 | 0.21 (A cell_rise at 1375 ps, 78.8 fF) | 1.36 (A fall_transition at 1375 ps, 78.8 fF), listed miss |
| sky130_fd_sc_hd__buf_8 | 24 | 0.35 | 0.39 (A cell_rise at 65.1 ps, 3.72 fF) | 0.83 (A fall_transition at 1250 ps, 213 fF) |
| sky130_fd_sc_hd__mux2i_1 | 96 | 0.24 | 0.33 (S when A0&!A1 cell_fall at 1368 ps, 0.94 fF) | 3.84 (S when !A0&A1 fall_transition at 1415 ps, 0.98 fF), listed miss |

The slew shift figures of nand3_2, inv_1, nand2_1 and mux2i_1 include the listed misses below. Without them the worst slew shift errors of those cells are 0.82 (nand3_2 B fall_transition at the same point), 0.40, 0.56 and 0.96 (mux2i_1 A1 rise_transition at 1397 ps, 19.2 fF) of the bound.

An arc whose aged-minus-fresh change misses its bound stands in `signoff/pending` under the key `omitted:tt:CELL:RELATED:OUTPUT`, which names the fresh corner of its model, with its measured error. When this run was made, such a row left the arc out of the tt_aged library. `jiwear liberty` now leaves the arc's whole cell out of every aged library made from the tt models. `jiwear unseen --pending signoff/pending` and `jiwear duty-time --pending signoff/pending` print a shift-only miss of such an arc as LISTED MISS and do not count it, while any other miss of the arc still fails the check. The key names the arc and not its state, so both timing groups of mux2i_1 S to Y are left out, although only the `!A0&A1` state missed. With the A0 and A1 arcs also listed (see DF and stress time), the tt_aged library has no timing arc of inv_1 or mux2i_1, and nand3_2 and nand2_1 each lose one arc. The fresh tt library keeps every arc. This run of the unseen-point check prints five listed misses:

| arc | quantity | point | model shift (ps) | ngspice shift (ps) | error (ps) | allowed (ps) |
|---|---|---|---|---|---|---|
| nand3_2 B to Y | rise_transition | 1386 ps, 84.9 fF | 6.733 | 6.097 | 0.636 | 0.610 |
| inv_1 A to Y | fall_transition | 1409 ps, 113.0 fF | 2.954 | 1.207 | 1.747 | 0.5 |
| nand2_1 A to Y | fall_transition | 1375 ps, 78.8 fF | 14.942 | 13.149 | 1.793 | 1.315 |
| mux2i_1 S to Y when !A0&A1 | rise_transition | 1415 ps, 0.98 fF | 1.758 | 0.094 | 1.664 | 0.5 |
| mux2i_1 S to Y when !A0&A1 | fall_transition | 1415 ps, 0.98 fF | −0.926 | −2.846 | 1.920 | 0.5 |

Every listed miss, here and in the DF-and-time check, is a slew shift in the last slew interval, and `signoff/pending` puts them down to the same kinks as the probe column of the characterisation table.

The paragraph below is history. The slew shifts were not judged on the models of commit 8a056a1. Judged afterwards, the same draw missed three slew shifts, the worst 2.70 times its bound (nand3_2 C to Y fall_transition at 1219 ps and 7.05 fF, model −2.07 ps against ngspice −0.72 ps), and the draw with seed 7919 and 8 points an arc missed seven, the worst 2.26 times (nand3_2 A to Y fall_transition at 1364 ps and 30.7 fF, 4.82 ps against 6.23 ps). On the models of commit f589a09 the draw with seed 7919 missed one slew shift, o21ai_1 A1 to Y rise_transition at 1402 ps and 2.15 fF, 1.04 times (3.50 ps against 2.98 ps). Most of the misses of commit 8a056a1 came from the two fingers of one device. nand3_2 A to Y at 1.5 ns and 34 fF falls 48.6 ps slower with one finger of the A nMOS pair at 80 mV and 53.1 ps slower with both at 40 mV, which the width-weighted mean alone could not tell apart.

## DF and stress time

`jiwear duty-time` runs nand3_2 A to Y and every arc of inv_1, nand2_1, buf_8 and mux2i_1 (both states of S to Y) with the per-transistor shifts of `scripts/reference_shifts.py table` at DF 0, 0.5 and 1 after 10⁸ s. It compares the aged-minus-fresh delay and slew with the model at jiwear's own shifts, at the largest slew and load and at one point between grid points, 0.35 of the last slew interval and 0.7 of the last load interval. nand3_2 writes `duty_time.csv` and every other cell `duty_time_CELL.csv`. Every row is judged.

| cell | arcs | largest point | between grid points | comparisons | worst delay or slew error (ps of bound) | worst delay shift error (ps of bound) | worst slew shift error (ps of bound) |
|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__nand3_2 | A to Y | 1500 ps, 278.4 fF | 1358.3 ps, 251.2 fF | 24 | 4.26 of 67.1 (fall_transition, DF 0, between) | 0.27 of 6.20 (cell_fall, DF 0.5, between) | 0.25 of 5.12 (fall_transition, DF 1, largest) |
| sky130_fd_sc_hd__inv_1 | A to Y | 1500 ps, 141.6 fF | 1358.3 ps, 128.6 fF | 24 | 4.08 of 46.4 (cell_fall, DF 0, between) | 0.007 of 0.5 (cell_rise, DF 1, between) | 0.59 of 0.5 (fall_transition, DF 1, between), listed miss |
| sky130_fd_sc_hd__nand2_1 | A and B to Y | 1500 ps, 140.4 fF | 1358.3 ps, 127.6 fF | 48 | 3.38 of 50.3 (A fall_transition, DF 0, between) | 0.77 of 4.74 (A cell_fall, DF 0.5, between) | 0.22 of 3.02 (B fall_transition, DF 1, between) |
| sky130_fd_sc_hd__buf_8 | A to X | 1500 ps, 1134.7 fF | 1216.7 ps, 888.2 fF | 24 | 2.56 of 24.05 (fall_transition, DF 0, between) | 0.061 of 0.5 (cell_fall, DF 1, between) | 0.26 of 1.63 (fall_transition, DF 0.5, between) |
| sky130_fd_sc_hd__mux2i_1 | A0, A1 and S to Y | 1500 ps, 67.6 fF | 1358.3 ps, 62.0 fF | 96 | 2.90 of 40.5 (A0 cell_fall, DF 0, between) | 0.045 of 0.5 (S when A0&!A1 cell_fall, DF 1, largest) | 0.61 of 0.5 (A1 fall_transition, DF 1, between), listed miss |

Without the listed misses the worst slew shift errors are 0.014 ps of 0.5 ps on inv_1 (A rise_transition, DF 1, between) and 0.054 ps of 0.5 ps on mux2i_1 (A0 fall_transition, DF 0, between). The check prints six listed misses, all fall_transition shifts at the point between grid points. inv_1 A to Y also misses at an unseen point, but mux2i_1 A0 to Y and A1 to Y pass every unseen point and are left out of the tt_aged library for these misses alone.

| arc | point | DF | model shift (ps) | ngspice shift (ps) | error (ps) | allowed (ps) |
|---|---|---|---|---|---|---|
| inv_1 A to Y | 1358.3 ps, 128.6 fF | 0.5 | 4.602 | 4.047 | 0.555 | 0.5 |
| inv_1 A to Y | 1358.3 ps, 128.6 fF | 1 | 5.006 | 4.418 | 0.588 | 0.5 |
| mux2i_1 A0 to Y | 1358.3 ps, 62.0 fF | 0.5 | 3.967 | 3.430 | 0.537 | 0.5 |
| mux2i_1 A0 to Y | 1358.3 ps, 62.0 fF | 1 | 0.434 | −0.105 | 0.538 | 0.5 |
| mux2i_1 A1 to Y | 1358.3 ps, 62.0 fF | 0.5 | 3.930 | 3.396 | 0.534 | 0.5 |
| mux2i_1 A1 to Y | 1358.3 ps, 62.0 fF | 1 | 4.059 | 3.451 | 0.608 | 0.5 |

`scripts/check_liberty_ageing.py --duty 0.5 --time 1e8` reads nand3_2 A to Y from the two written libraries with OpenSTA at both points of the nand3_2 runs and compares their difference with the DF 0.5 runs, and the aged sigma with the Monte Carlo below. It passed in this run, and its log gives no differences.

## Delay sigma

`jiwear monte-carlo --samples 100 --seed 20261219` draws 100 samples at the largest slew and load of three arcs. Each arc draws from its own seed, the splitmix64 of the base XOR a 64-bit FNV-1a hash of `cell:related:output`, with `:when` added for a state of a non-unate arc. nand3_2 A to Y uses 10291277624913421849, o21ai_1 A1 to Y 16851077443547428430, and mux2i_1 S to Y when !A0&A1 (the hash of `sky130_fd_sc_hd__mux2i_1:S:Y:!A0&A1`) 9111033442674691021. Two arcs with one seed are refused. In every sample each transistor's shift is an AT-B draw at its own duty (DF 0.5, 10⁸ s) plus a normal process deviation of sigma 10 mV, applied through the gate sources. The calculator gives the mean at the mean shifts and a first-order sigma, which treats the BTI shift as normal (equation 8 of the paper). `monte_carlo.csv` holds the rows, and the standard error of each sample sigma comes from the sample's own fourth moment. The Monte Carlo runs on the model, so it covers mux2i_1 S to Y although the tt_aged library leaves that arc out.

| arc | quantity | model mean (ps) | model sigma (ps) | sample mean (ps) | sample sigma ± standard error (ps) | skew | model against sample |
|---|---|---|---|---|---|---|---|
| nand3_2 A to Y, 1.5 ns, 278.4 fF | cell_rise | 1816.51 | 15.75 | 1816.67 | 18.81 ± 1.15 | 0.09 | −16.3% |
| | rise_transition | 1548.83 | 13.48 | 1549.23 | 16.08 ± 0.99 | 0.13 | −16.1% |
| | cell_fall | 1651.74 | 12.87 | 1651.91 | 13.41 ± 0.96 | −0.16 | −4.1% |
| | fall_transition | 1530.78 | 7.19 | 1531.05 | 7.21 ± 0.57 | −0.35 | −0.3% |
| o21ai_1 A1 to Y, 1.5 ns, 69.05 fF | cell_rise | 1794.05 | 20.49 | 1796.37 | 20.42 ± 1.62 | −0.40 | +0.3% |
| | rise_transition | 1577.31 | 17.35 | 1578.93 | 18.20 ± 1.18 | 0.03 | −4.7% |
| | cell_fall | 867.83 | 14.43 | 863.74 | 13.86 ± 0.90 | −0.28 | +4.1% |
| | fall_transition | 652.07 | 2.95 | 651.82 | 2.55 ± 0.14 | −0.02 | +15.5% |
| mux2i_1 S to Y when !A0&A1, 1.5 ns, 67.62 fF | cell_rise | 1777.82 | 20.29 | 1781.93 | 17.85 ± 1.13 | −0.03 | +13.7% |
| | rise_transition | 1549.57 | 16.95 | 1552.04 | 14.79 ± 1.17 | −0.16 | +14.6% |
| | cell_fall | 859.83 | 14.43 | 858.35 | 14.49 ± 1.01 | 0.34 | −0.4% |
| | fall_transition | 648.80 | 2.89 | 648.64 | 3.02 ± 0.20 | 0.27 | −4.3% |

Every model sigma lies within 20% or 0.5 ps of its sample sigma. The closest to the bound are nand3_2's rising delay and slew, at 0.81 of it, with model sigmas 16% below the sample and a standard error of 1.15 ps on the sample's 18.81 ps. o21ai_1's fall_transition comes next at 0.77 of the bound, and mux2i_1's rising delay and slew lie 14% to 15% above the sample. The skews are at most 0.40 in size, so the normal approximation is reasonable at these points.

A run with `--samples 400` and `--csv` outside the repository was made on the models and the build of commit f589a09, before mux2i_1 was characterised. It has not been repeated on the current models. Its first 100 samples were those of that commit's CI run, because every arc's draws come from one stream. The last column compares the model sigma of commit f589a09 with that run.

| arc (models of commit f589a09) | quantity | 400 samples: mean (ps) | sigma ± standard error (ps) | skew | model of commit f589a09 against 400 samples |
|---|---|---|---|---|---|
| nand3_2 A to Y, 1.5 ns, 278 fF | cell_rise | 1817.3 | 16.36 ± 0.56 | 0.08 | −3.7% |
| | rise_transition | 1549.7 | 13.98 ± 0.48 | 0.12 | −3.6% |
| | cell_fall | 1652.3 | 12.69 ± 0.45 | −0.07 | +1.4% |
| | fall_transition | 1531.1 | 6.90 ± 0.26 | −0.13 | +4.2% |
| o21ai_1 A1 to Y, 1.5 ns, 69 fF | cell_rise | 1796.4 | 20.89 ± 0.69 | −0.12 | −1.9% |
| | rise_transition | 1578.9 | 17.96 ± 0.57 | 0.13 | −3.4% |
| | cell_fall | 867.0 | 15.19 ± 0.53 | −0.10 | −5.0% |
| | fall_transition | 652.0 | 2.71 ± 0.08 | 0.02 | +8.9% |

To make a 400-sample run on the current models, run:

```
build/cmake/jiwear monte-carlo --kit kits/sky130hd.toml --corner tt --arc sky130_fd_sc_hd__nand3_2:A:Y \
  --arc sky130_fd_sc_hd__o21ai_1:A1:Y --arc 'sky130_fd_sc_hd__mux2i_1:S:Y:!A0&A1' --samples 400 \
  --seed 20261219 --duty 0.5 --time 1e8 --csv /tmp/monte_carlo_400.csv --workers 6
```

The plus and minus 3 sigma delays at the Monte Carlo points come from `jiwear delay --kit kits/sky130hd.toml --corner tt --slew-ps 1500 --duty 0.5 --time 1e8` with the build of this commit, `--when '!A0&A1'` for mux2i_1, and `--load-ff` set to the last load of each model printed to 6 significant digits: 278.402 fF (nand3_2), 69.0507 fF (o21ai_1) and 67.6208 fF (mux2i_1).

| arc | edge | fresh −3σ | fresh | fresh +3σ | aged −3σ | aged | aged +3σ |
|---|---|---|---|---|---|---|---|
| nand3_2 A to Y | rise | 1707.21 | 1750.37 | 1793.53 | 1769.26 | 1816.51 | 1863.75 |
| nand3_2 A to Y | fall | 1547.67 | 1583.55 | 1619.43 | 1613.14 | 1651.74 | 1690.34 |
| o21ai_1 A1 to Y | rise | 1652.35 | 1709.10 | 1765.85 | 1732.57 | 1794.05 | 1855.53 |
| o21ai_1 A1 to Y | fall | 776.47 | 818.37 | 860.26 | 824.54 | 867.83 | 911.13 |
| mux2i_1 S to Y when !A0&A1 | rise | 1637.44 | 1693.72 | 1750.00 | 1716.96 | 1777.82 | 1838.69 |
| mux2i_1 S to Y when !A0&A1 | fall | 768.77 | 810.68 | 852.59 | 816.52 | 859.83 | 903.13 |

All delays are in ps. The fresh figures carry process sigma only.
