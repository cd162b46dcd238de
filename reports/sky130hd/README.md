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
