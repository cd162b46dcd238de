# sky130hd accuracy report

The arc models are the committed ones in `char/sky130hd/tt/`, written by `make characterise` on 8 workers on the code of commit 901f57e. `make checks` on 8 workers with the build of commit 3413105, whose C++ code differs from that of 901f57e only in the knot check, remade the CSV files and the histogram of this folder on these models, with the seeds that the Makefile passes, and ended with exit status 0. The report covers six cells: sky130_fd_sc_hd__nand3_2, o21ai_1, inv_1, nand2_1, buf_8 and mux2i_1. The trap density D, the step coefficient s and the time constants of the BTI model come from a high-k 45 nm study and are not calibrated for sky130. The BTI model has no temperature term and no gate-voltage term. D comes from trap counts in high-k pFETs and s from a TCAD study, both used in the paper's 45 nm study. The paper gives no values for the three time-constant ratios, so τcl is this project's choice and τeh and τch its fit to Table 4. The model's own 1000-sample draws fail the paper's chi-square normality test in 12.5% to 39% of runs, against 5% for a normal population, so Table 3's p-values are not expected to repeat. Model limits in *BTI threshold shift* gives each figure with the run that made it.

A figure called "before" belongs to the models of commit 25c23cb, characterised with the build of commit bdb06bd. Those models had no ramp-end coordinate, no stored centre figure and no coupling screen of the pairs of one stage (see *jiwear*, section How a cell is characterised). The before figures of the checks come from `make checks` on 6 workers with the build of commit bdb06bd on those models.

## Characterisation

The slew axis runs from 8.1 ps, the fastest output transition of any sky130hd cell at 0.5 fF (inv_1 A to Y falling, 8.109 ps), to the header's 1.5 ns.

The S to Y arc of mux2i_1 is non-unate. Its model holds two timing groups, `when` "A0&!A1" (positive_unate) and "!A0&A1" (negative_unate), and each is its own state with its own tables. The A0 and A1 arcs of mux2i_1 each hold two side states.

The figures of this section come from the `make characterise` run named above.

| cell | transients | ngspice transient iterations | grid (slew by load) | transistor groups | time step | ramp-end knots besides the grid loads, per state and edge | worst between points, as a share of 5% or 2 ps | worst aged minus fresh between points, every transistor at 80 mV, as a share of 10% or 0.5 ps |
|---|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__nand3_2 | 25,911 | 45.53 million | 16 by 16 | 6 | 2.5 ps | 55 to 59 | 0.29 (A cell_fall at 148 ps, 6.03 fF) | 4.14 (A rise_transition at 955 ps, 41.7 fF) |
| sky130_fd_sc_hd__o21ai_1 | 38,182 | 61.57 million | 16 by 16 | 6 | 2.5 ps | 41 to 64 | 0.31 (B1 cell_fall at 148 ps, 7.75 fF) | 3.80 (A2 rise_transition at 737 ps, 7.75 fF) |
| sky130_fd_sc_hd__inv_1 | 6,843 | 12.86 million | 16 by 16 | 2 | 2 ps | 60 and 73 | 0.39 (A cell_fall at 1391 ps, 1.78 fF) | 3.89 (A rise_transition at 491 ps, 11.7 fF) |
| sky130_fd_sc_hd__nand2_1 | 14,636 | 23.88 million | 16 by 16 | 4 | 2.5 ps | 53 to 63 | 0.31 (A cell_fall at 148 ps, 4.55 fF) | 3.95 (B rise_transition at 1173 ps, 25.6 fF) |
| sky130_fd_sc_hd__buf_8 | 5,592 | 6.85 million | 12 by 15 | 4 | 2.5 ps | none (no switching group) | 0.37 (A fall_transition at 846 ps, 200 fF) | 0.59 (A rise_transition at 78.2 ps, 1.32 fF) |
| sky130_fd_sc_hd__mux2i_1 | 54,110 | 94.40 million | 16 by 16 | 10 | 2.5 ps | 44 to 58, none on S to Y when A0&!A1 | 0.27 (A0 cell_fall at 148 ps, 3.38 fF) | 4.10 (A1 rise_transition at 737 ps, 6.73 fF) |

A knot holds the margin v_f and the switching group's slope and curvature at one load of a slew row. Every row also holds a knot at each grid load, so a state and edge of a 16 by 16 model carries 256 grid knots besides the count above. The grids, time steps and the two share columns are the same as those of the models before. The last column is a probe, not a gate. The 80 mV refinement only steers the splits, and near the ramp-end corner the knots carry the switching group's response instead of the grid. The gate on the aged-minus-fresh change is the stored centre figure (see Stored centre figure).

The transients rose by 44% and the ngspice processor time by 36%. The before figures come from each cell run alone through `jiwear characterise` on 6 workers with the build of commit bdb06bd. The figures now come from the `make characterise` run above, where the cells ran one after another.

| cell | transients before | transients now | ngspice processor time before | ngspice processor time now | wall time now |
|---|---|---|---|---|---|
| sky130_fd_sc_hd__nand3_2 | 17,588 | 25,911 | 1,688 s | 2,140 s | 352 s |
| sky130_fd_sc_hd__o21ai_1 | 25,948 | 38,182 | 1,318 s | 1,854 s | 342 s |
| sky130_fd_sc_hd__inv_1 | 4,644 | 6,843 | 157 s | 234 s | 57 s |
| sky130_fd_sc_hd__nand2_1 | 9,960 | 14,636 | 435 s | 619 s | 123 s |
| sky130_fd_sc_hd__buf_8 | 4,360 | 5,592 | 531 s | 776 s | 160 s |
| sky130_fd_sc_hd__mux2i_1 | 38,500 | 54,110 | 3,576 s | 4,840 s | 827 s |
| all six | 101,000 | 145,274 | 7,705 s | 10,462 s | 1,862 s |

The whole `make characterise` took 33 min 3 s wall on 8 workers, with 179.8 min of user and 5.8 min of system processor time, including the extraction, both kits' slew-axis searches and the libraries. Before, `make characterise` for commit 25c23cb took 34 min 44 s on 6 workers, 1,915 s of it for the six cells, with 8,681 s of user and 274 s of system time. Of the 145,274 transients now, the grid-cell centres of the stored centre figure take 31,832, the ramp-end knots 5,295 and the pair screens 1,245. `signoff/pending` keeps the cost as the open item `arc:characterisation-cpu`.

The run ended at `jiwear liberty`, which refused to write tt_aged because o21ai_1 A2 to Y had a stored centre figure of 1.053 and no pending row yet. The rows of `signoff/pending` were written after it (see Cells left out of tt_aged).

The job list gives the same models. `make libs` on 8 workers refitted nand2_1, the cell of the fixed list, through `jiwear jobs` in 14,636 transients, and `make place` found the refitted model byte-identical to the committed one that the built-in runner wrote.

## Stored centre figure

`jiwear characterise` stores, for every timing group, its worst aged-minus-fresh delay or slew error at the centre of every grid cell as a share of 10% or 0.5 ps. The shift sets are every transistor at 30, 50 and 70 mV and one fixed vector of unequal shifts. `jiwear liberty` refuses to write an aged library that holds an arc whose figure is past 1. The figures below come from the `make characterise` run.

| arc | figure | quantity and point | shift set | model shift (ps) | ngspice shift (ps) |
|---|---|---|---|---|---|
| nand3_2 A to Y | 0.94 | fall_transition at 1391 ps, 142.4 fF | every transistor at 30 mV | 15.265 | 13.952 |
| nand3_2 B to Y | 0.95 | rise_transition at 148.5 ps, 2.10 fF | every transistor at 70 mV | −0.355 | −0.830 |
| nand3_2 C to Y | 0.91 | rise_transition at 148.5 ps, 0.734 fF | every transistor at 70 mV | −0.876 | −1.331 |
| o21ai_1 A1 to Y | 0.84 | rise_transition at 1391 ps, 0.659 fF | every transistor at 50 mV | 0.019 | −0.400 |
| o21ai_1 A2 to Y | 1.05 | rise_transition at 308.8 ps, 0.659 fF | every transistor at 50 mV | −0.711 | −0.185 |
| o21ai_1 B1 to Y | 1.20 | rise_transition at 224.9 ps, 0.659 fF | every transistor at 70 mV | −4.052 | −3.454 |
| inv_1 A to Y | 0.74 | rise_transition at 1173 ps, 11.70 fF | every transistor at 50 mV | 6.161 | 5.734 |
| nand2_1 A to Y | 0.82 | fall_transition at 1173 ps, 46.5 fF | every transistor at 70 mV | 6.985 | 6.454 |
| nand2_1 B to Y | 0.83 | fall_transition at 1391 ps, 46.5 fF | every transistor at 50 mV | 8.239 | 7.607 |
| buf_8 A to X | 1.26 | rise_transition at 1282 ps, 39.45 fF | every transistor at 70 mV | 3.990 | 3.358 |
| mux2i_1 A0 to Y | 2.44 | rise_transition at 308.8 ps, 0.658 fF | every transistor at 70 mV | −1.263 | −0.042 |
| mux2i_1 A1 to Y | 1.79 | rise_transition at 308.8 ps, 1.312 fF | every transistor at 70 mV | −3.797 | −4.690 |
| mux2i_1 S to Y when A0&!A1 | 0.88 | fall_transition at 1391 ps, 6.73 fF | every transistor at 70 mV | 4.486 | 4.046 |
| mux2i_1 S to Y when !A0&A1 | 9.02 | fall_transition at 1391 ps, 0.658 fF | every transistor at 70 mV | 0.637 | −3.872 |

Every worst centre is a slew change, and none lies at the vector of unequal shifts. Six timing groups of three cells are past 1: o21ai_1 A2 and B1, buf_8 A to X, and mux2i_1 A0, A1 and S when !A0&A1. Eight of the fourteen worst centres lie at loads of 2.1 fF or less.

## Two misses traced

Both traces are fits of the form at one exact point from that point's own ngspice runs, made as trials during this work and not kept.

The listed miss of mux2i_1 S to Y when !A0&A1 before lay at 1415.43 ps and 0.975 fF, with the shifts that the unseen-point check drew. There ngspice gave a fall_transition change of −2.846 ps and a rise_transition change of 0.094 ps. The form fitted at that point with the couplings of gate-net pairs only, as the old model had them, gave −0.934 ps and 1.738 ps, close to what the old model read (−0.926 ps and 1.758 ps). With a coupling for every pair of groups it gave −2.447 ps and 0.186 ps, and the largest coupling was X1 with X8, −1.47 ps on fall_transition. The miss was therefore the form's and not the interpolation's, and the characterisation now screens every pair of groups of one stage for a coupling and sweeps it where the joint excess reaches 0.25 ps. The new model still misses at that point (−0.955 ps and 1.770 ps in the unseen-point check below) and has a stored centre figure of 9.02. In the extracted netlist X1 is the S nMOS that drives the inner net a_283_205 and X8 the S nMOS in series with the A1 nMOS X3. The pair is neither a gate-net pair nor a pair of one stage, and the model's state `!A0&A1` holds no coupling for it. Whether a coupling of that pair would close the miss in the model was not tried.

buf_8 A to X misses its stored centre figure at 1282.07 ps and 39.45 fF with every transistor at 70 mV. The form fitted at that exact point gave a rise_transition change of 3.39 ps against ngspice 3.358 ps, while the model read 3.99 ps, so this miss is the interpolation between grid points, in the slew interval from 1064 to 1500 ps and the load interval from 23.8 to 55.1 fF. The input of buf_8 drives an inner stage, so the arc has no switching group and no ramp-end knots, and every group is read from the slew and load tables.

## Cells left out of tt_aged

An arc that misses a bound stands in `signoff/pending` under `omitted:tt:CELL:RELATED:OUTPUT` with its measured error, and `jiwear liberty` then leaves the arc's whole cell out of every aged library made from the tt models. A row leaves out both timing groups of a non-unate arc. The fresh tt library keeps every cell and arc. The figures below come from the `make checks` run and the stored centre figures above.

| cell | arcs listed | why |
|---|---|---|
| sky130_fd_sc_hd__nand3_2 | A to Y | DF-and-time corner point at 1391.0 ps and 93.8 fF: fall_transition at DF 1, 7.225 ps against ngspice 6.522 ps, 1.08 of the bound |
| | B to Y | unseen corner point at 1377.0 ps and 100.5 fF: fall_transition 17.920 ps against ngspice 16.263 ps, 1.02 of the bound |
| sky130_fd_sc_hd__nand2_1 | A to Y | unseen corner point at 1337.1 ps and 63.05 fF: fall_transition 8.949 ps against ngspice 8.009 ps, 1.17 of the bound |
| sky130_fd_sc_hd__o21ai_1 | A2 and B1 to Y | stored centre figures 1.05 and 1.20 |
| sky130_fd_sc_hd__buf_8 | A to X | stored centre figure 1.26 |
| sky130_fd_sc_hd__mux2i_1 | S, A0 and A1 to Y | stored centre figures 9.02 (S when !A0&A1), 2.44 and 1.79 |

The tt_aged library therefore holds inv_1 alone. The three arcs of nand3_2 and nand2_1 pass their stored centre figure (0.94, 0.95 and 0.82) and miss only at the checks' corner points, and those misses were not traced to the form or to interpolation. Before, the listed arcs were nand3_2 B to Y, inv_1 A to Y, nand2_1 A to Y and the three arcs of mux2i_1, all for slew shifts in the last slew interval, and there was no stored centre figure to list o21ai_1 or buf_8. inv_1 now passes every gated check of this report.

## Time step

`jiwear characterise` chose the step of each cell at the four corners and the centre of its first 7 by 7 grid, against 1 ps runs of every arc and edge (`time_step_trials` in the model). Each pair of columns gives the worst difference in ps and the ngspice iterations of the trial. The trials of the `make characterise` run are the same as those of the models before.

| maximum step | trtol | nand3_2 (ps) | iterations | o21ai_1 (ps) | iterations | inv_1 (ps) | iterations | nand2_1 (ps) | iterations | buf_8 (ps) | iterations | mux2i_1 (ps) | iterations |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 5 ps | 7 | 0.426 | 45,009 | 0.493 | 58,392 | 0.602 | 12,339 | 0.448 | 27,337 | 0.500 | 12,435 | 0.482 | 75,209 |
| 4 ps | 7 | 0.278 | 54,790 | 0.318 | 71,543 | 0.335 | 15,016 | 0.273 | 33,431 | 0.403 | 15,542 | 0.342 | 92,766 |
| 3 ps | 7 | 0.157 | 71,305 | 0.144 | 92,926 | 0.120 | 19,369 | 0.151 | 43,552 | 0.189 | 20,182 | 0.155 | 121,567 |
| 3 ps | 1 | 0.157 | 71,305 | 0.144 | 92,926 | 0.120 | 19,369 | 0.151 | 43,552 | 0.189 | 20,182 | 0.155 | 121,567 |
| 2.5 ps | 7 | 0.083 | 84,051 | 0.093 | 109,697 | 0.111 | 22,597 | 0.083 | 51,221 | 0.073 | 23,898 | 0.077 | 144,738 |
| 2 ps | 7 | 0.044 | 103,646 | 0.047 | 135,203 | 0.049 | 27,709 | 0.050 | 62,706 | 0.070 | 29,672 | 0.051 | 179,144 |
| 1 ps (reference) | 7 | 0 | 195,662 | 0 | 255,835 | 0 | 50,613 | 0 | 117,792 | 0 | 55,988 | 0 | 350,595 |

Every cell but inv_1 keeps 2.5 ps, the cheapest setting within 0.1 ps. inv_1 keeps 2 ps, because at 2.5 ps its A to Y fall_transition at 8.1 ps and 0.5 fF differs by 0.111 ps. Every worst difference of the coarser steps lies at the first slew, 8.1 ps, and a tighter `trtol` does not help, because the step is held by its maximum rather than by the truncation-error estimate. `jiwear step-check` in `make checks` reran the chosen step of every arc against 1 ps at the same five points. The largest difference of any arc is 0.083 ps (nand2_1 B to Y cell_rise at 8.1 ps and 0.5 fF).

## Unseen points

`jiwear unseen --points 6 --seed 20261219` in `make checks` draws 6 points an arc between grid points and gives every transistor its own shift, drawn from 0 to 80 mV, so the two fingers of a device carry different shifts. Each state of mux2i_1 S to Y counts as an arc. Two more points an arc lie on the ramp-end corner of the switching group's own shift (v_f = −x), one in the last slew interval on the falling edge and one in the middle slew interval on the rising edge, each on the other edge where its own has no corner. `unseen_points.csv` holds every comparison and `errors.png` their histogram, each error as a share of its bound. Every delay and slew is held to 5% or 2 ps, and every aged-minus-fresh change of a delay or a slew to 10% or 0.5 ps. The check passed with 432 comparisons, and the six misses of listed arcs are printed and not counted.

| cell | comparisons at regular and corner points | worst delay or slew error / bound | worst delay shift error / bound | worst slew shift error / bound, regular points | worst slew shift error / bound, corner points |
|---|---|---|---|---|---|
| sky130_fd_sc_hd__nand3_2 | 72 and 24 | 0.25 | 0.46 (C cell_rise at 1453 ps, 144 fF) | 0.86 (B fall_transition at 1386 ps, 84.9 fF) | 1.02 (B fall_transition, X6+X9 at 24.8 mV, 1377 ps, 100.5 fF), listed miss |
| sky130_fd_sc_hd__o21ai_1 | 72 and 24 | 0.20 | 0.17 (A2 cell_fall at 149 ps, 1.71 fF) | 0.42 (B1 rise_transition at 86.6 ps, 4.75 fF) | 1.13 (A2 rise_transition, X0 at 56.5 mV, 306 ps, 0.57 fF), listed miss |
| sky130_fd_sc_hd__inv_1 | 24 and 8 | 0.18 | 0.09 (A cell_rise at 923 ps, 50.5 fF) | 0.24 (A rise_transition at 730 ps, 3.04 fF) | 0.15 (A rise_transition, X1 at 21.9 mV, 330 ps, 6.75 fF) |
| sky130_fd_sc_hd__nand2_1 | 48 and 16 | 0.24 | 0.42 (A cell_rise, X1 at 27.9 mV, 1337 ps, 63.1 fF) | 0.70 (A fall_transition at 1375 ps, 78.8 fF) | 1.17 (A fall_transition, X1 at 27.9 mV, 1337 ps, 63.1 fF), listed miss |
| sky130_fd_sc_hd__buf_8 | 24 and none | 0.35 | 0.39 (A cell_rise at 65.1 ps, 3.72 fF) | 0.83 (A fall_transition at 1250 ps, 213 fF) | none placed |
| sky130_fd_sc_hd__mux2i_1 | 96 and 24 | 0.23 | 0.33 (S when A0&!A1 cell_fall at 1368 ps, 0.94 fF) | 3.78 (S when !A0&A1 fall_transition at 1415 ps, 0.98 fF), listed miss | 1.62 (A0 rise_transition, X4 at 63.3 mV, 322 ps, 0.88 fF), listed miss |

A corner point is named by its switching group and the shift whose corner it lies on. Without the listed misses the worst slew shift errors at corner points are 0.97 on nand3_2 (A fall_transition, X5+X11 at 27.9 mV, 1337 ps, 90.7 fF), 0.48 on o21ai_1, 0.89 on nand2_1 (B fall_transition, X2 at 63.3 mV, 1422 ps, 71.2 fF) and 0.69 on mux2i_1, and at the regular points of mux2i_1 0.91 (S when !A0&A1 rise_transition at 897 ps, 1.05 fF).

Four corner points could not be placed, both of buf_8 A to X and both of mux2i_1 S to Y when A0&!A1, because neither timing group has a switching group on either edge. The six listed misses of this run are the following.

| arc | quantity | point | model shift (ps) | ngspice shift (ps) | error (ps) | allowed (ps) |
|---|---|---|---|---|---|---|
| nand3_2 B to Y | fall_transition | corner of X6+X9 at 24.8 mV, last slew interval (1377.0 ps, 100.5 fF) | 17.920 | 16.263 | 1.657 | 1.626 |
| o21ai_1 A2 to Y | rise_transition | corner of X0 at 56.5 mV, middle slew interval (305.9 ps, 0.575 fF) | 0.001 | 0.567 | 0.566 | 0.5 |
| nand2_1 A to Y | fall_transition | corner of X1 at 27.9 mV, last slew interval (1337.1 ps, 63.05 fF) | 8.949 | 8.009 | 0.940 | 0.801 |
| mux2i_1 A0 to Y | rise_transition | corner of X4 at 63.3 mV, middle slew interval (321.6 ps, 0.875 fF) | −2.419 | −1.607 | 0.812 | 0.5 |
| mux2i_1 S to Y when !A0&A1 | rise_transition | point 0 (1415.4 ps, 0.975 fF) | 1.770 | 0.094 | 1.676 | 0.5 |
| mux2i_1 S to Y when !A0&A1 | fall_transition | point 0 (1415.4 ps, 0.975 fF) | −0.955 | −2.846 | 1.891 | 0.5 |

The regular points of this seed are the same draws as before, so the five listed misses of the models before can be read again at the same points. Three of them now pass, and the two of mux2i_1 S to Y when !A0&A1 still miss by about the same amount (see Two misses traced).

| arc | quantity | point | model shift before (ps) | model shift now (ps) | ngspice shift (ps) | error now (ps) | allowed (ps) |
|---|---|---|---|---|---|---|---|
| nand3_2 B to Y | rise_transition | 1386 ps, 84.9 fF | 6.733 | 6.160 | 6.097 | 0.064 | 0.610 |
| inv_1 A to Y | fall_transition | 1409 ps, 113.0 fF | 2.954 | 1.164 | 1.207 | 0.043 | 0.5 |
| nand2_1 A to Y | fall_transition | 1375 ps, 78.8 fF | 14.942 | 14.067 | 13.149 | 0.918 | 1.315 |
| mux2i_1 S to Y when !A0&A1 | rise_transition | 1415 ps, 0.98 fF | 1.758 | 1.770 | 0.094 | 1.676 | 0.5 |
| mux2i_1 S to Y when !A0&A1 | fall_transition | 1415 ps, 0.98 fF | −0.926 | −0.955 | −2.846 | 1.891 | 0.5 |

## Second unseen-point run

`jiwear unseen --points 12 --seed 20261221 --pending signoff/pending` on 6 workers ran on the same models with 12 points an arc and the two corner points. It passed with 768 comparisons, and four misses of listed arcs were printed and not counted. The draws of this seed were read during this work, because the models before missed six of them, so this run is a second sample and not an untouched one.

| cell | comparisons at regular and corner points | worst delay or slew error / bound | worst delay shift error / bound | worst slew shift error / bound, regular points | worst slew shift error / bound, corner points |
|---|---|---|---|---|---|
| sky130_fd_sc_hd__nand3_2 | 144 and 24 | 0.21 | 0.40 (C cell_rise, X0+X2 at 39.1 mV, 1372 ps, 111 fF) | 0.56 (A fall_transition at 1422 ps, 162 fF) | 1.09 (A fall_transition, X5+X11 at 61.5 mV, 1453 ps, 92.5 fF), listed miss |
| sky130_fd_sc_hd__o21ai_1 | 144 and 24 | 0.17 | 0.23 (A2 cell_fall at 158 ps, 11.9 fF) | 0.81 (A1 fall_transition at 1004 ps, 24.3 fF) | 0.62 (A2 rise_transition, X0 at 39.2 mV, 316 ps, 0.88 fF) |
| sky130_fd_sc_hd__inv_1 | 48 and 8 | 0.19 | 0.10 (A cell_rise at 600 ps, 1.50 fF) | 0.15 (A rise_transition at 318 ps, 1.80 fF) | 0.19 (A fall_transition, X0 at 61.5 mV, 1453 ps, 102 fF) |
| sky130_fd_sc_hd__nand2_1 | 96 and 16 | 0.20 | 0.51 (A cell_rise, X1 at 61.5 mV, 1453 ps, 64.3 fF) | 0.53 (A fall_transition at 1422 ps, 85.3 fF) | 1.26 (A fall_transition, X1 at 61.5 mV, 1453 ps, 64.3 fF), listed miss |
| sky130_fd_sc_hd__buf_8 | 48 and none | 0.28 | 0.13 (A cell_fall at 1367 ps, 4.87 fF) | 0.52 (A fall_transition at 864 ps, 34.9 fF) | none placed |
| sky130_fd_sc_hd__mux2i_1 | 192 and 24 | 0.22 | 0.45 (A1 cell_rise at 220 ps, 1.58 fF) | 0.62 (S when !A0&A1 fall_transition at 220 ps, 0.59 fF) | 2.55 (A0 rise_transition, X4 at 60.5 mV, 295 ps, 0.54 fF), listed miss |

Every regular point passes, and every listed miss lies on a corner point of an arc that `signoff/pending` already names. The same four corner points as in the first run could not be placed.

| arc | quantity | point | model shift (ps) | ngspice shift (ps) | error (ps) | allowed (ps) |
|---|---|---|---|---|---|---|
| nand3_2 A to Y | fall_transition | corner of X5+X11 at 61.5 mV, last slew interval (1452.8 ps, 92.5 fF) | 10.573 | 9.534 | 1.038 | 0.953 |
| nand3_2 B to Y | fall_transition | corner of X6+X9 at 20.4 mV, last slew interval (1417.4 ps, 104.6 fF) | 14.285 | 12.958 | 1.327 | 1.296 |
| nand2_1 A to Y | fall_transition | corner of X1 at 61.5 mV, last slew interval (1452.8 ps, 64.29 fF) | 9.677 | 8.591 | 1.086 | 0.859 |
| mux2i_1 A0 to Y | rise_transition | corner of X4 at 60.5 mV, middle slew interval (294.6 ps, 0.543 fF) | −0.126 | 1.147 | 1.273 | 0.5 |

Six slew shifts of this seed missed on the models before. They are matched here by arc, quantity and point number, and the slew and load are those of the point in this run. All six pass.

| arc | quantity | point | slew and load | model shift (ps) | ngspice shift (ps) | error (ps) | allowed (ps) |
|---|---|---|---|---|---|---|---|
| nand3_2 A to Y | rise_transition | 3 | 1184.7 ps, 57.68 fF | 3.000 | 2.860 | 0.139 | 0.5 |
| o21ai_1 B1 to Y | rise_transition | 6 | 700.5 ps, 8.51 fF | 0.274 | 0.287 | 0.014 | 0.5 |
| inv_1 A to Y | rise_transition | 6 | 569.9 ps, 13.49 fF | 0.952 | 0.919 | 0.033 | 0.5 |
| nand2_1 A to Y | fall_transition | 0 | 1421.5 ps, 85.34 fF | 8.380 | 7.961 | 0.419 | 0.796 |
| nand2_1 A to Y | rise_transition | 6 | 1184.7 ps, 34.05 fF | 3.475 | 3.437 | 0.038 | 0.5 |
| mux2i_1 A0 to Y | rise_transition | 4 | 408.6 ps, 2.96 fF | −1.513 | −1.495 | 0.019 | 0.5 |

## Knot check

`jiwear knot-check` in `make checks` runs inv_1 A to Y at a placed ramp-end knot with its switching group at 80 mV, where the model must give ngspice's delay and slew change within 0.05 ps. It also runs both ends of the slew axis with every transistor at its own shift, at the middle of the last slew interval and the largest load and at the middle of the first slew interval and the smallest load, under the bounds of the unseen-point check. `knot_check.csv` holds the 10 comparisons, and none failed.

| point | quantity | model shift (ps) | ngspice shift (ps) | error (ps) | allowed (ps) |
|---|---|---|---|---|---|
| knot at −41.37 mV, X1 at 80 mV (1500 ps, 35.0 fF) | cell_rise | 108.525 | 108.535 | 0.010 | 0.05 |
| | rise_transition | 3.344 | 3.370 | 0.026 | 0.05 |
| last slew interval, largest load (1391 ps, 141.6 fF) | fall_transition, the worst share of its bound | 1.818 | 1.833 | 0.015 | 0.5 |
| first slew interval, smallest load (13.7 ps, 0.5 fF) | rise_transition, the worst share of its bound | 1.320 | 1.294 | 0.027 | 0.5 |

The largest delay or slew error of the ten is 0.30 ps of 2 ps (fall_transition at 13.7 ps and 0.5 fF).

## DF and stress time

`jiwear duty-time` in `make checks` runs every arc of every cell (both states of mux2i_1 S to Y) with the per-transistor shifts of `scripts/reference_shifts.py table` at DF 0, 0.5 and 1 after 10⁸ s. It compares the aged-minus-fresh delay and slew with the model at jiwear's own shifts at the largest slew and load, at one point between grid points (0.35 of the last slew interval and 0.7 of the last load interval), and at the ramp-end corner of each DF's own switching shift in the last and the middle slew interval. Every corner point is run at all three DFs. Each cell writes `duty_time_CELL.csv`, and every row is judged against 10% or 0.5 ps. Every cell passed, with the misses of listed arcs printed and not counted.

| cell | largest point | between grid points | comparisons | worst delay or slew error (ps of bound) | worst delay shift error (ps of bound) | worst slew shift error, largest and between points (ps of bound) | worst slew shift error, corner points (ps of bound) |
|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__nand3_2 | 1500 ps, 278.4 fF | 1358.3 ps, 251.2 fF | 288 | 6.67 of 37.26 (C rise_transition, DF 0.5, corner of DF 0.5, last) | 2.16 of 4.39 (C cell_rise, DF 0, corner of DF 0.5, last) | 0.15 of 4.53 (B fall_transition, DF 0.5, between) | 1.11 of 1.03 (B fall_transition, DF 1, corner of DF 1, last), listed miss |
| sky130_fd_sc_hd__o21ai_1 | 1500 ps, 69.05 fF | 1358.3 ps, 63.25 fF | 264 | 1.00 of 5.56 (A2 rise_transition, DF 0.5, corner of DF 0, middle) | 0.045 of 0.5 (A2 cell_rise, DF 1, corner of DF 0, last) | 0.095 of 0.5 (B1 fall_transition, DF 1, between) | 0.39 of 0.5 (A2 rise_transition, DF 0.5, corner of DF 0, middle) |
| sky130_fd_sc_hd__inv_1 | 1500 ps, 141.6 fF | 1358.3 ps, 128.6 fF | 96 | 0.48 of 4.89 (cell_fall, DF 0, corner of DF 0.5, middle) | 0.025 of 0.5 (cell_rise, DF 1, corner of DF 0, last) | 0.077 of 0.5 (fall_transition, DF 0.5, between) | 0.053 of 0.5 (fall_transition, DF 0.5, corner of DF 0, last) |
| sky130_fd_sc_hd__nand2_1 | 1500 ps, 140.4 fF | 1358.3 ps, 127.6 fF | 192 | 8.72 of 41.21 (A cell_fall, DF 0, corner of DF 0.5, last) | 2.02 of 4.03 (A cell_rise, DF 0.5, corner of DF 0.5, last) | 0.068 of 2.74 (B fall_transition, DF 0.5, between) | 0.45 of 0.5 (A fall_transition, DF 1, corner of DF 0.5, last) |
| sky130_fd_sc_hd__buf_8 | 1500 ps, 1134.7 fF | 1216.7 ps, 888.2 fF | 24 | 2.56 of 24.05 (fall_transition, DF 0, between) | 0.061 of 0.5 (cell_fall, DF 1, between) | 0.26 of 1.63 (fall_transition, DF 0.5, between) | none placed |
| sky130_fd_sc_hd__mux2i_1 | 1500 ps, 67.6 fF | 1358.3 ps, 61.95 fF | 276 | 1.39 of 7.04 (A0 rise_transition, DF 0, corner of DF 0, middle) | 0.11 of 0.5 (A0 cell_rise, DF 1, corner of DF 0, last) | 0.11 of 0.5 (A1 fall_transition, DF 1, between) | 0.63 of 0.5 (S when !A0&A1 fall_transition, DF 1, corner of DF 0, last), listed miss |

Without the listed misses the worst slew shift errors at corner points are 0.622 ps of 0.629 ps on nand3_2 (A fall_transition, DF 0.5, corner of DF 0.5, last, 1391 ps and 93.8 fF) and 0.496 ps of 0.5 ps on mux2i_1 (A0 rise_transition, DF 0.5, corner of DF 0.5, middle, 309 ps and 1.01 fF). Both lie within their bounds by less than 2%.

Seventeen corner points could not be placed. Those of buf_8 A to X and mux2i_1 S to Y when A0&!A1 (six each) have no switching group. At the others the switching group's shift at that DF lies outside the span of the ramp-end corner at that slew: o21ai_1 A1 and A2 at DF 1 in the last slew interval, mux2i_1 A1 at DF 0 in the middle slew interval, and mux2i_1 S to Y when !A0&A1 at DF 0 in the middle and at DF 1 in the last slew interval.

The check prints eleven listed misses. The two of nand3_2 A to Y are the reason its row stands in `signoff/pending`, and the other arcs were listed already.

| arc | quantity | point | DF | model shift (ps) | ngspice shift (ps) | error (ps) | allowed (ps) |
|---|---|---|---|---|---|---|---|
| nand3_2 A to Y | fall_transition | corner of DF 0.5, last slew interval (1391.0 ps, 93.80 fF) | 1 | 7.225 | 6.522 | 0.703 | 0.652 |
| nand3_2 A to Y | fall_transition | corner of DF 1, last slew interval (1391.0 ps, 93.28 fF) | 1 | 7.197 | 6.512 | 0.685 | 0.651 |
| nand3_2 B to Y | fall_transition | corner of DF 0.5, last slew interval (1391.0 ps, 100.4 fF) | 0.5 | 10.519 | 9.511 | 1.008 | 0.951 |
| nand3_2 B to Y | fall_transition | corner of DF 0.5, last slew interval (1391.0 ps, 100.4 fF) | 1 | 11.484 | 10.365 | 1.120 | 1.036 |
| nand3_2 B to Y | fall_transition | corner of DF 1, last slew interval (1391.0 ps, 99.78 fF) | 0.5 | 10.442 | 9.446 | 0.997 | 0.945 |
| nand3_2 B to Y | fall_transition | corner of DF 1, last slew interval (1391.0 ps, 99.78 fF) | 1 | 11.397 | 10.286 | 1.111 | 1.029 |
| mux2i_1 A0 to Y | rise_transition | corner of DF 0, middle slew interval (308.8 ps, 0.980 fF) | 0 | −0.565 | −0.016 | 0.550 | 0.5 |
| mux2i_1 A0 to Y | rise_transition | corner of DF 0, middle slew interval (308.8 ps, 0.980 fF) | 0.5 | −0.103 | 0.412 | 0.516 | 0.5 |
| mux2i_1 S to Y when !A0&A1 | fall_transition | corner of DF 0, last slew interval (1391.0 ps, 17.47 fF) | 0.5 | −0.155 | 0.345 | 0.501 | 0.5 |
| mux2i_1 S to Y when !A0&A1 | fall_transition | corner of DF 0, last slew interval (1391.0 ps, 17.47 fF) | 1 | 0.227 | 0.858 | 0.631 | 0.5 |
| mux2i_1 S to Y when !A0&A1 | fall_transition | corner of DF 0.5, last slew interval (1391.0 ps, 17.61 fF) | 1 | 0.260 | 0.865 | 0.605 | 0.5 |

Before, the check ran nand3_2 A to Y and every arc of inv_1, nand2_1, buf_8 and mux2i_1 at the largest and the between points only, and printed six listed misses, all fall_transition shifts at the point between grid points. All six now pass.

| arc | point | DF | model shift before (ps) | model shift now (ps) | ngspice shift (ps) | error now (ps) |
|---|---|---|---|---|---|---|
| inv_1 A to Y | 1358.3 ps, 128.6 fF | 0.5 | 4.602 | 4.124 | 4.047 | 0.077 |
| inv_1 A to Y | 1358.3 ps, 128.6 fF | 1 | 5.006 | 4.491 | 4.418 | 0.073 |
| mux2i_1 A0 to Y | 1358.3 ps, 62.0 fF | 0.5 | 3.967 | 3.516 | 3.430 | 0.086 |
| mux2i_1 A0 to Y | 1358.3 ps, 62.0 fF | 1 | 0.434 | −0.131 | −0.105 | 0.026 |
| mux2i_1 A1 to Y | 1358.3 ps, 62.0 fF | 0.5 | 3.930 | 3.483 | 3.396 | 0.088 |
| mux2i_1 A1 to Y | 1358.3 ps, 62.0 fF | 1 | 4.059 | 3.564 | 3.451 | 0.113 |

Each error is allowed 0.5 ps.

## Liberty ageing and the library checks

`scripts/check_liberty_ageing.py --duty 0.5 --time 1e8` reads every unate arc that tt_aged holds from the two written libraries with OpenSTA, at the DF-and-time points and the corner points of DF 0.5's own shift, and compares the aged-minus-fresh delay with the DF 0.5 runs. With tt_aged holding inv_1 alone, `make checks` ran it on inv_1 A to Y only and named the other five cells as left out. It passed. The largest delay error is 0.079 ps of 6.058 ps (cell_rise between grid points, 1358.35 ps and 128.6 fF).

The output slew shift is measured and reported, not gated, because NLDM tables read bilinearly cannot follow the ramp-end corner. On inv_1 it misses at two points although the model itself passes there:

| point | OpenSTA fall_transition shift (ps) | ngspice (ps) | model in the DF-and-time check (ps) | OpenSTA error / bound |
|---|---|---|---|---|
| between grid points (1358.35 ps, 128.6 fF) | 4.602 | 4.047 | 4.124 | 1.11 |
| ramp-end corner at DF 0.5, last slew interval (1391.04 ps, 104.6 fF) | 1.122 | 0.281 | 0.243 | 1.68 |

The other inv_1 slew shifts read from the libraries lie within 0.18 of their bounds. The aged sigma of nand3_2 A to Y, which this check compares with the Monte Carlo, was not read, because nand3_2 is left out of tt_aged. Before, the check ran on nand3_2 A to Y and passed.

The POCV path check passed on three chains: nand3_2 A to Y in tt, and inv_1 A to Y in tt and in tt_aged. The path sigmas that OpenSTA reports lie within 1.3·10⁻⁸ ns of the root-sum-square of the table sigmas. Yosys mapped `synth/smoke.v` onto tt (25 cells) without an error, and tt_aged was not mapped because it holds no buffer (`check:smoke-map-tt_aged` in `signoff/pending`). The non-unate check read all four delays of mux2i_1 S to Y from tt within 0.5% of their tables, and mux2i_1 is left out of tt_aged.

## Delay sigma

`jiwear monte-carlo --samples 100 --seed 20261219` in `make checks` draws 100 samples at the largest slew and load of three arcs. Each arc draws from its own seed, the splitmix64 of the base XOR a 64-bit FNV-1a hash of `cell:related:output`, with `:when` added for a state of a non-unate arc. nand3_2 A to Y uses 10291277624913421849, o21ai_1 A1 to Y 16851077443547428430, and mux2i_1 S to Y when !A0&A1 9111033442674691021. In every sample each transistor's shift is an AT-B draw at its own duty (DF 0.5, 10⁸ s) plus a normal process deviation of sigma 10 mV, applied through the gate sources. The calculator gives the mean at the mean shifts and a first-order sigma, which treats the BTI shift as normal (equation 8 of the paper). `monte_carlo.csv` holds the rows, and the standard error of each sample sigma comes from the sample's own fourth moment. The Monte Carlo runs on the model, so it covers all three arcs although tt_aged leaves their cells out. The samples are the same draws as before, so only the model columns moved.

| arc | quantity | model mean (ps) | model sigma (ps) | sample mean (ps) | sample sigma ± standard error (ps) | skew | model against sample |
|---|---|---|---|---|---|---|---|
| nand3_2 A to Y, 1.5 ns, 278.4 fF | cell_rise | 1816.51 | 15.75 | 1816.67 | 18.81 ± 1.15 | 0.09 | −16.3% |
| | rise_transition | 1548.83 | 13.48 | 1549.23 | 16.08 ± 0.99 | 0.13 | −16.1% |
| | cell_fall | 1652.01 | 12.92 | 1651.91 | 13.41 ± 0.96 | −0.16 | −3.6% |
| | fall_transition | 1530.97 | 7.23 | 1531.05 | 7.21 ± 0.57 | −0.35 | +0.3% |
| o21ai_1 A1 to Y, 1.5 ns, 69.05 fF | cell_rise | 1794.39 | 20.65 | 1796.37 | 20.42 ± 1.62 | −0.40 | +1.1% |
| | rise_transition | 1577.67 | 17.50 | 1578.93 | 18.20 ± 1.18 | 0.03 | −3.8% |
| | cell_fall | 867.83 | 14.43 | 863.74 | 13.86 ± 0.90 | −0.28 | +4.1% |
| | fall_transition | 652.07 | 2.95 | 651.82 | 2.55 ± 0.14 | −0.02 | +15.5% |
| mux2i_1 S to Y when !A0&A1, 1.5 ns, 67.62 fF | cell_rise | 1778.16 | 20.44 | 1781.93 | 17.85 ± 1.13 | −0.03 | +14.5% |
| | rise_transition | 1549.94 | 17.11 | 1552.04 | 14.79 ± 1.17 | −0.16 | +15.7% |
| | cell_fall | 859.83 | 14.44 | 858.35 | 14.49 ± 1.01 | 0.34 | −0.4% |
| | fall_transition | 648.79 | 2.88 | 648.64 | 3.02 ± 0.20 | 0.27 | −4.3% |

Every model sigma lies within 20% or 0.5 ps of its sample sigma. The closest to the bound are nand3_2's rising delay and slew, at 0.81 of it, as before. mux2i_1's rise_transition comes next at 0.78, then o21ai_1's fall_transition at 0.77 and mux2i_1's cell_rise at 0.73. mux2i_1's rising delay and slew lie 14.5% and 15.7% above the sample, where they lay 13.7% and 14.6% above it before. The skews are at most 0.40 in size, so the normal approximation is reasonable at these points.

To make a 400-sample run on the current models, run:

```
build/cmake/jiwear monte-carlo --kit kits/sky130hd.toml --corner tt --arc sky130_fd_sc_hd__nand3_2:A:Y \
  --arc sky130_fd_sc_hd__o21ai_1:A1:Y --arc 'sky130_fd_sc_hd__mux2i_1:S:Y:!A0&A1' --samples 400 \
  --seed 20261219 --duty 0.5 --time 1e8 --csv /tmp/monte_carlo_400.csv --workers 8
```
