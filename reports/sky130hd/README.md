# sky130hd accuracy report

These figures come from `make libs` and `make checks` on 8 workers, run on the commit that added this file. `make checks` remakes the CSV files and the histogram. The trap density D, the step coefficient s and the time constants of the BTI model come from a high-k 45 nm study and are not calibrated for sky130. The BTI model has no temperature term.

## Characterisation

| cell | transients | grid (slew by load) | transistor groups |
|---|---|---|---|
| sky130_fd_sc_hd__nand3_2 | 2,511 | 10 by 12 | 6 |
| sky130_fd_sc_hd__o21ai_1 | 4,876 | 12 by 12 | 6 |

The two cells took 588 s on 8 workers, or 47 minutes of processor time.

## Unseen points

`jiwear unseen` draws 6 points an arc between grid points with seed 20261219 and gives every transistor its own shift, drawn from 0 to 80 mV. `unseen_points.csv` holds every comparison and `errors.png` their histogram, each error as a share of its bound.

| cell | comparisons | worst delay or slew error / bound (5% or 2 ps) | worst aged-minus-fresh delay error / bound (10% or 0.5 ps) |
|---|---|---|---|
| sky130_fd_sc_hd__nand3_2 | 72 | 0.60 | 0.90 |
| sky130_fd_sc_hd__o21ai_1 | 72 | 0.36 | 0.44 |

The worst delay-shift error, 0.90 of its bound, is nand3_2 A to Y falling at 1.33 ns and 146 fF, in the last load interval (97 fF to 278 fF). That interval is the widest of the axis, so its margin is the thinnest.

## DF and stress time

`jiwear duty-time` runs nand3_2 A to Y at its largest slew and load with the per-transistor shifts of `scripts/reference_shifts.py` at DF 0, 0.5 and 1 after 10⁸ s, and compares the aged-minus-fresh delay with the model at jiwear's own shifts (`duty_time.csv`). The worst error is 0.33 ps against a bound of 7.5 ps. `scripts/check_liberty_ageing.py` reads the same arc from the two written libraries with OpenSTA and compares their difference with the DF 0.5 runs: 0.06 ps (rise) and 0.30 ps (fall) against bounds of 6.6 ps and 6.8 ps.

## Delay sigma

`jiwear monte-carlo` draws 100 samples with seed 20261219 at the largest slew and load of two arcs. In every sample each transistor's shift is an AT-B draw at its own duty (DF 0.5, 10⁸ s) plus a normal process deviation of sigma 10 mV, applied through the gate sources. The calculator gives the mean at the mean shifts and a first-order sigma, which treats the BTI shift as normal (equation 8 of the paper). `monte_carlo_nand3_2.csv` and `monte_carlo_o21ai_1.csv` hold the rows.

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

Every model sigma lies within the 20% bound. The skews are small, so the normal approximation holds at these points. The model sigma of both rising delays lies 15% to 17% below the sample. A direct probe of nand3_2 A to Y rising at the same point (the pull-up fingers X4 and X10 moved by ±10 mV and ±30 mV one at a time) gave a linear response of 1.09 ps/mV a finger, which puts the first-order sigma at 15.8 ps, as the model does. A second draw of 120 samples with only those fingers varied gave 17.7 ps, and one with every transistor varied gave 14.0 ps, so the gap is within the spread of a 100-sample sigma, whose standard error is about 7%. It leaves less than a quarter of the bound as margin.

The plus and minus 3 sigma delays from `jiwear delay` at these points:

| arc | edge | fresh −3σ | fresh | fresh +3σ | aged −3σ | aged | aged +3σ |
|---|---|---|---|---|---|---|---|
| nand3_2 A to Y | rise | 1707.2 | 1750.4 | 1793.6 | 1769.3 | 1816.5 | 1863.8 |
| nand3_2 A to Y | fall | 1547.7 | 1583.6 | 1619.5 | 1613.2 | 1651.8 | 1690.4 |
| o21ai_1 A1 to Y | rise | 1651.1 | 1707.7 | 1764.4 | 1731.1 | 1792.5 | 1853.9 |
| o21ai_1 A1 to Y | fall | 776.5 | 818.4 | 860.3 | 824.6 | 867.8 | 911.1 |

All delays are in ps. The fresh figures carry process sigma only.
