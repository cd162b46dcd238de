# BTI threshold shift

jiwear gives every transistor a threshold shift from the atomistic trap-based (AT-B) model of *Timing Analysis Considering Process Corner Model and BTI Variability* (Yabuuchi and Kobayashi, section 2.1). A device of L × W nm² holds a Poisson number of traps with mean L·W·D, each trap moves the threshold by an exponential step of mean s/(L·W), and a trap is occupied with the capture probability of equations 4 to 6 of the paper. The emission time τel of each trap is log-uniform between 10⁻⁹ s and 10⁹ s, and the other three time constants are fixed multiples of it.

D, s and the time constants come from a high-k 45 nm study and are not calibrated for sky130 or SG13G2. The model has no temperature term, so the shifts are the same at every corner temperature, and no gate-voltage term. Model limits below gives where each parameter comes from and how far the model's draws are from normal.

## Time constants

| constant | value | how it was chosen |
|---|---|---|
| τcl | 10⁴·τel | fixed, so that a device that is never stressed barely shifts |
| τeh | 2.228·τel | least-squares fit to the means of Table 4 of the paper |
| τch | 0.09155·τel | the same fit |

The fit leaves 0.31 mV rms between the model means and Table 4 (0.3129 mV, rerun at commit b8a8292). To see it, run:

```
python scripts/fit_time_constants.py
```

The script starts the fit from four points, prints where each one ends and then prints the comparison below. The two ratios are stated to four significant digits in `scripts/reference_shifts.py` and in the C++ sampler, and `tests/python/test_fit_time_constants.py` fails when the sampler's ratios and the fit disagree.

## Model against Table 4

The conditions are those of Table 4 (L = 45 nm, W = 1000 nm, stress time 10⁸ s). The model columns are the moments Nt·η·p̄ and η·√(2·Nt·p̄) as printed by `python scripts/fit_time_constants.py`. `scripts/reference_shifts.py`, which integrates p̄ numerically, gives the same values to four decimals.

| DF | Table 4 mean (mV) | model mean (mV) | Table 4 sigma (mV) | model sigma (mV) |
|---|---|---|---|---|
| 0.1 | 19.26 | 18.74 | 2.81 | 2.74 |
| 0.2 | 24.88 | 25.03 | 3.20 | 3.16 |
| 0.3 | 27.95 | 28.22 | 3.37 | 3.36 |
| 0.4 | 29.90 | 30.15 | 3.49 | 3.47 |
| 0.5 | 31.22 | 31.45 | 3.60 | 3.55 |
| 0.6 | 32.21 | 32.38 | 3.65 | 3.60 |
| 0.7 | 33.00 | 33.08 | 3.65 | 3.64 |
| 0.8 | 33.57 | 33.63 | 3.68 | 3.67 |
| 0.9 | 34.19 | 34.07 | 3.72 | 3.69 |
| 1.0 | 35.10 | 34.43 | 3.78 | 3.71 |

The largest misses of the mean are at the ends, 0.52 mV low at DF 0.1 and 0.67 mV low at DF 1.0. The sigma was not part of the fit and comes out 0.01 mV to 0.07 mV below Table 4 at every DF. At DF 0 the model mean is 0.0034 mV, which is what an nMOS device whose gate never goes high receives.

## Plots

The plots and their table are written by `scripts/plot_bti.py` from `jiwear sample` runs at the conditions of Table 4, one run for each DF from 0.1 to 1.0:

```
python scripts/plot_bti.py --jiwear build/cmake/jiwear --out reports/bti --count 10000 --seed 1
```

| file | contents |
|---|---|
| `cdf.png` | cumulative distribution of the sampled shift for each DF, as in Fig. 2 of the paper |
| `mean_sigma.png` | sample mean and sigma against DF, with the model moments as lines and Table 4 as markers |
| `summary.csv` | DF, sample mean and sigma, model mean and sigma, Table 4 mean and sigma, all in mV |

The committed files were made with seed 1, and a rerun with the build of commit b8a8292 gave the same `summary.csv`. Every run uses the same seed. The script checks that the mean and sigma that jiwear reports agree with its own samples to 10⁻⁶ relative, and it writes nothing when a run fails or its output cannot be read. The footer of each plot and the first line of the CSV name the script, the sample count and the seed.

## Per-transistor shift table

`scripts/check_shift_table.py` holds jiwear's per-transistor table against the reference in `scripts/reference_shifts.py`, which computes the stress mapping and p̄ independently. For each cell, each DF of 0, 0.5 and 1 and each stress time of 10⁵ s and 10⁸ s, µb and σb of every transistor must agree within 1% relative and the device duty within 10⁻⁹.

```
python scripts/check_shift_table.py --cell sky130_fd_sc_hd__nand3_2 --jiwear build/cmake/jiwear
```

The check prints one line per value, starting with `PASS` or `FAIL`, then a summary with the largest error of each quantity, and exits with 1 on any miss. A transistor found in only one table, a repeated name, a file that does not parse, a missing field or a value that is not finite fails the check. Note that the bound stays relative for an nMOS device at DF 0, whose µb is only 0.0034 mV, because both programs evaluate the same formula.

## Model limits

The trap density D = 4×10⁻³ nm⁻² comes from the trap counts reported for HfSiO2 high-k pFETs (about 800 traps in 280 × 720 nm² and 12 in 35 × 90 nm²), and the step coefficient s = 9×10³ mV·nm² from a TCAD study. The paper uses both for its 45 nm bulk inverter (section 2.1 and Table 1 of *Timing Analysis Considering Process Corner Model and BTI Variability*). Neither value is calibrated for sky130 or SG13G2, so you should read an aged delay as the paper's model applied to the kit's cells, not as a prediction for the kit's silicon.

The paper takes τcl, τeh and τch as fixed multiples of τel but gives no values for the three ratios. τcl = 10⁴·τel is this project's choice, and τeh and τch are its fit to the means of Table 4 (see Time constants above).

The model has no temperature term and no gate-voltage term. The paper notes that traps capture more readily and emit less readily at a higher gate voltage or temperature (section 1), but its equations 4 to 6 depend only on DF, stress time and the time constants. A device of a given size, duty and stress time therefore receives the same shift at sky130's 1.8 V as at SG13G2's 1.2 V, and at every corner temperature.

The plus and minus 3 sigma figures treat the BTI shift as normal (equation 8), which the paper supports with the chi-square test of section 2.2. Its Table 3 covers one device (L = 45 nm, W = 1000 nm) stressed for 10⁸ s at DF 0.1 to 1.0, tests 1000 samples picked from 10,000 draws at each DF, and gives p-values from 0.10 to 0.98, so every DF accepts normality at α = 0.05. The model's own draws do not repeat that. A shift is the sum of a Poisson number of exponential steps, and the skew of that sum falls only as 3/√(2·Nt·p̄), so a sample of 1000 shows it often. The table gives the share of 200 runs of `jiwear sample` that reject normality at α = 0.05, each run drawing 1000 shifts and testing all of them, with seeds 1 to 200 and the build of commit 8a056a1. A normal population is rejected in 5% of runs. The last row is one pull-up pFET of sky130_fd_sc_hd__nand3_2.

| L (nm) | W (nm) | DF | Nt·p̄ | skew of the model | runs rejecting | share |
|---|---|---|---|---|---|---|
| 45 | 1000 | 0.1 | 93.7 | 0.219 | 78 | 39.0% ± 3.4% |
| 45 | 1000 | 0.2 | 125.2 | 0.190 | 70 | 35.0% ± 3.4% |
| 45 | 1000 | 0.3 | 141.1 | 0.179 | 58 | 29.0% ± 3.2% |
| 45 | 1000 | 0.4 | 150.8 | 0.173 | 44 | 22.0% ± 2.9% |
| 45 | 1000 | 0.5 | 157.2 | 0.169 | 41 | 20.5% ± 2.9% |
| 45 | 1000 | 0.6 | 161.9 | 0.167 | 38 | 19.0% ± 2.8% |
| 45 | 1000 | 0.7 | 165.4 | 0.165 | 32 | 16.0% ± 2.6% |
| 45 | 1000 | 0.8 | 168.2 | 0.164 | 57 | 28.5% ± 3.2% |
| 45 | 1000 | 0.9 | 170.4 | 0.163 | 47 | 23.5% ± 3.0% |
| 45 | 1000 | 1.0 | 172.2 | 0.162 | 45 | 22.5% ± 3.0% |
| 150 | 1000 | 0.5 | 524.2 | 0.093 | 25 | 12.5% ± 2.3% |

The share carries its binomial standard error, and every DF uses the same seeds, so the rows are not independent. The skew is 3/√(2·Nt·p̄), and the sample skew of the runs' own draws was within 0.01 of it. A single p-value is one draw, so the ten values of Table 3 are not expected to repeat, and the normal approximation is weakest for small devices at low DF, where Nt·p̄ is smallest. To repeat a row, run:

```
seq 1 200 | xargs -P 4 -I{} build/cmake/jiwear sample --length 45 --width 1000 --duty 0.1 --time 1e8 \
  --count 1000 --chi-count 1000 --seed {} | grep -c 'not normal at alpha 0.05'
```
