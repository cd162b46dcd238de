# sky130hd accuracy report

Every figure on this page comes from one run of `make libs` and then `make checks` on 8 workers at commit b8a8292, on a machine with no other load. `make checks` remakes the CSV files and the histogram of this folder, and the seeds are the ones that the Makefile passes. The trap density D, the step coefficient s and the time constants of the BTI model come from a high-k 45 nm study and are not calibrated for sky130. The BTI model has no temperature term.

## Characterisation

`jiwear characterise --kit kits/sky130hd.toml --corner tt --workers 8`, which `make libs` runs, gave:

| cell | transients | grid (slew by load) | transistor groups | worst between points, as a share of 5% or 2 ps |
|---|---|---|---|---|
| sky130_fd_sc_hd__nand3_2 | 2,511 | 10 by 12 | 6 | 0.62 (B rise_transition at 87.8 ps, 1.20 fF) |
| sky130_fd_sc_hd__o21ai_1 | 4,876 | 12 by 12 | 6 | 0.55 (B1 cell_fall at 1288 ps, 49.7 fF) |

The two cells took 351 s on 8 workers.

## Time step

`jiwear step-check --kit kits/sky130hd.toml --corner tt --cell sky130_fd_sc_hd__nand3_2 --related A --output Y` runs the middle of the grid (282 ps, 11.8 fF) at the 5 ps maximum step and at 1 ps. The largest difference of delay and slew is 0.096 ps (rise_transition), against a bound of 0.1 ps. The delays differ by 0.01 ps.

## Unseen points

`jiwear unseen --points 6 --seed 20261219` draws 6 points an arc between grid points and gives every transistor its own shift, drawn from 0 to 80 mV. `unseen_points.csv` holds every comparison and `errors.png` their histogram, each error as a share of its bound.

| cell | comparisons | worst delay or slew error / bound (5% or 2 ps) | worst aged-minus-fresh delay error / bound (10% or 0.5 ps) |
|---|---|---|---|
| sky130_fd_sc_hd__nand3_2 | 72 | 0.60 | 0.90 |
| sky130_fd_sc_hd__o21ai_1 | 72 | 0.36 | 0.44 |

The worst delay-shift error, 0.90 of its bound, is nand3_2 A to Y falling at 1.33 ns and 146 fF, in the last load interval (97 fF to 278 fF). That interval is the widest of the axis, so its margin is the thinnest. The aged-minus-fresh change of the slews is written to the CSV but not judged.

## DF and stress time

`jiwear duty-time` runs nand3_2 A to Y at its largest slew and load with the per-transistor shifts of `scripts/reference_shifts.py table` at DF 0, 0.5 and 1 after 10⁸ s, and compares the aged-minus-fresh delay with the model at jiwear's own shifts (`duty_time.csv`). The worst error is 0.33 ps against a bound of 7.5 ps. `scripts/check_liberty_ageing.py --duty 0.5 --time 1e8` reads the same arc from the two written libraries with OpenSTA and compares their difference with the DF 0.5 runs: 0.06 ps (rise) and 0.30 ps (fall) against bounds of 6.6 ps and 6.8 ps.

## Delay sigma

`jiwear monte-carlo --samples 100 --seed 20261219` draws 100 samples at the largest slew and load of two arcs. In every sample each transistor's shift is an AT-B draw at its own duty (DF 0.5, 10⁸ s) plus a normal process deviation of sigma 10 mV, applied through the gate sources. The calculator gives the mean at the mean shifts and a first-order sigma, which treats the BTI shift as normal (equation 8 of the paper). `monte_carlo_nand3_2.csv` and `monte_carlo_o21ai_1.csv` hold the rows.

| arc | quantity | sampled mean (ps) | model mean (ps) | sampled sigma (ps) | model sigma (ps) | sampled skew |
|---|---|---|---|---|---|---|
| nand3_2 A to Y, 1.5 ns, 278 fF | cell_rise | 1816.9 | 1816.5 | 18.51 | 15.75 | −0.12 |
| | rise_transition | 1549.5 | 1548.9 | 15.79 | 13.48 | −0.07 |
| | cell_fall | 1649.0 | 1651.8 | 14.33 | 12.87 | 0.06 |
| | fall_transition | 1529.6 | 1530.8 | 7.66 | 7.19 | −0.10 |
| o21ai_1 A1 to Y, 1.5 ns, 69 fF | cell_rise | 1792.1 | 1792.5 | 24.56 | 20.47 | −0.03 |
| | rise_transition | 1577.3 | 1577.5 | 19.44 | 17.34 | 0.00 |
| | cell_fall | 867.2 | 867.9 | 14.58 | 14.43 | 0.16 |
| | fall_transition | 652.2 | 652.1 | 2.98 | 2.95 | −0.10 |

Every model sigma lies within the 20% bound. The skews are small, so the normal approximation holds at these points. The model sigma of both rising delays lies 15% to 17% below the sample, which leaves less than a quarter of the bound as margin. Both arcs draw from the same seed, so a low draw can show on both, and a 100-sample sigma has a standard error of about 7%.

The plus and minus 3 sigma delays at these points come from `jiwear delay --kit kits/sky130hd.toml --corner tt --duty 0.5 --time 1e8 --slew-ps 1500` with `--load-ff 278.409` (nand3_2) and `--load-ff 69.053` (o21ai_1, just inside the end of its load axis, which the CSV rounds up to 69.0535 fF):

| arc | edge | fresh −3σ | fresh | fresh +3σ | aged −3σ | aged | aged +3σ |
|---|---|---|---|---|---|---|---|
| nand3_2 A to Y | rise | 1707.2 | 1750.4 | 1793.6 | 1769.3 | 1816.5 | 1863.8 |
| nand3_2 A to Y | fall | 1547.7 | 1583.6 | 1619.5 | 1613.2 | 1651.8 | 1690.4 |
| o21ai_1 A1 to Y | rise | 1651.1 | 1707.7 | 1764.4 | 1731.1 | 1792.5 | 1853.9 |
| o21ai_1 A1 to Y | fall | 776.5 | 818.4 | 860.3 | 824.6 | 867.8 | 911.1 |

All delays are in ps. The fresh figures carry process sigma only.
