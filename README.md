# jiwear

jiwear characterises standard cells fresh and after bias temperature instability (BTI) ageing. It runs ngspice on the cells' extracted netlists, applies each transistor's threshold shift through a DC source in series with its gate, and writes Liberty that OpenSTA and Yosys read. The shifts follow the atomistic trap-based (AT-B) model of *Timing Analysis Considering Process Corner Model and BTI Variability* (Yabuuchi and Kobayashi, section 2.1), driven by a stress duty factor (DF) and a stress time.

The kits are sky130 (`sky130_fd_sc_hd`) and IHP SG13G2 (`sg13g2_stdcell`). This release characterises `sky130_fd_sc_hd__nand3_2`, `sky130_fd_sc_hd__o21ai_1`, `sky130_fd_sc_hd__mux2i_1` (whose select is a non-unate arc), `sky130_fd_sc_hd__buf_8` and the mapping cells `sky130_fd_sc_hd__inv_1` and `sky130_fd_sc_hd__nand2_1` at the corners `tt` (fresh) and `tt_aged` (DF 0.5 after 10⁸ s, about 3.2 years), and fits the device flavours of both kits. Given an arc, an input slew, a load, a DF and a stress time, `jiwear delay` returns the fresh and the aged delay and output slew, each as a mean and as plus and minus 3 sigma, with each transistor's shift. The libraries carry LVF sigma tables for OpenSTA's POCV mode. In this release the `tt_aged` library holds inv_1 alone, because every other cell has an arc whose aged-minus-fresh change misses its bound somewhere, and `signoff/pending` lists each such arc with its measured error (the fresh `tt` library and `jiwear delay` keep every cell and arc). What the specification asks for and is not built yet is listed there too.

The trap density D, the step coefficient s and the time constants come from a high-k 45 nm study and are not calibrated for sky130 or SG13G2. The model has no temperature term and no gate-voltage term, so a device gets the same shift at sky130's 1.8 V as at SG13G2's 1.2 V. D comes from trap counts in high-k pFETs and s from a TCAD study, both used in the paper's 45 nm study, and of the three time-constant ratios, which the paper does not give, τcl is this project's choice and τeh and τch its fit. The model's own 1000-sample draws fail the paper's chi-square normality test in 12.5% to 39% of runs, against 5% for a normal population, so the p-values of Table 3 are not expected to repeat (Model limits in `reports/bti/README.md`).

## Set-up and use

On a fresh machine with the process kits in `$PDK_ROOT`, two commands do all the set-up. Both install what they need (Debian packages and a Python venv in `.venv`) and build the C++ code in `build/cmake`.

| command | what it does |
|---|---|
| `make libs` | extracts the configured cells, fits the device flavours, writes the signoff netlists, refits the fixed list of cells through the job list, checks every committed arc model against its inputs, writes `build/lib/<corner>/jiwear_<kit>_<corner>.lib` for every corner and checks the slew axis |
| `make test` | runs the GoogleTest and pytest suites |

Run every command from the repository root. The paths in a kit file, the default model folder `build/char` of `--char` and the other default folders are relative to the working folder, and the Python scripts run with the project's venv (`.venv/bin/python scripts/...`). A written library names `make libs` as the command that remakes it.

`make characterise` refits every cell of every kit into the committed arc models in `char/<kit>/<corner>/`, after a new search of each kit's slew axis, and then does what `make libs` does after its refit. Run it for a release, a new cell, or any change of method, kit or model files, because `make libs` fails on a committed model whose inputs have changed. `make checks` runs the project's own checks that signoff does not make, `make signoff` signs off the written libraries, and `make samples` copies them over the committed samples in `lib/`. CI runs `.ci/run`, which does all of these except `make characterise`, prints the wall and processor time of each stage, and prints `signoff/pending` however the run ends.

## Checks

| check | reference | bound | where |
|---|---|---|---|
| sampler mean and sigma at L 45 nm, W 1000 nm, DF 0.1 and 1.0 | Nt·η·p̄ and η·√(2·Nt·p̄), p̄ by scipy quadrature | 3 standard errors of the run | `tests/python/test_sampler_acceptance.py` |
| shift table of nand3_2 and sg13g2_nor2_1 at DF 0, 0.5 and 1 after 10⁵ s and 10⁸ s | `scripts/reference_shifts.py` | 1% on µb and σb | `make checks` (`scripts/check_shift_table.py`) |
| chi-square p-value of 1000 pull-up shift samples of nand3_2 | scipy on the same classes | 10⁻⁹ | `make checks` (`scripts/chi_square_reference.py`) |
| delay and slew at unseen points (6 an arc, between grid points, the first in the last slew interval and the second in the last load interval, every transistor at its own shift drawn from 0 to 80 mV), and 2 more an arc on the ramp-end corner of the switching group's own shift (v_f = −x, one in the last slew interval on the falling edge, one in the middle slew interval on the rising edge, each on the other edge where its own has no corner) | direct ngspice | 5% or 2 ps, the larger | `make checks` (`jiwear unseen`) |
| aged minus fresh delay and slew at the same points | the same runs | 10% of ngspice's shift or 0.5 ps, the larger | `make checks` (`jiwear unseen`) |
| a placed ramp-end knot of inv_1 A to Y (the switching group at 80 mV), and the middle of the last slew interval at the largest load and of the first at the smallest load with every transistor at its own shift | direct ngspice | 0.05 ps on the knot's delay and slew change; 5% or 2 ps and 10% or 0.5 ps at the two ends | `make checks` (`jiwear knot-check`) |
| aged minus fresh delay and slew of every arc of every cell (each state of mux2i_1's select), at the largest slew and load, at one point between grid points (0.35 of the last slew interval, 0.7 of the last load interval) and at the ramp-end corner of each DF's own switching shift in the last and the middle slew interval, at DF 0, 0.5 and 1 after 10⁸ s | ngspice with the shifts of `scripts/reference_shifts.py` | 10% or 0.5 ps | `make checks` (`jiwear duty-time`) |
| delay and slew sigma of nand3_2 A to Y, o21ai_1 A1 to Y and mux2i_1 S to Y when `!A0&A1` at their largest slew and load (each delay sigma at least 2.5 ps) | a 100-sample Monte Carlo with AT-B and process draws, each arc seeded by base 20261219 and its own name | 20% or 0.5 ps, the larger | `make checks` (`jiwear monte-carlo`) |
| aged minus fresh delay read by OpenSTA from the written libraries on every unate arc that the aged library holds, at the DF-and-time points at DF 0.5 and the corner points of DF 0.5's own shift, and the aged delay and slew sigma of nand3_2 A to Y at the largest slew and load; the aged minus fresh output slew at the same points is measured and reported, not gated, because NLDM tables read bilinearly cannot follow the ramp-end corner and the fresh library's own interpolation error enters any difference of two libraries | the DF 0.5 ngspice runs and the Monte Carlo | 10% or 0.5 ps; 20% or 0.5 ps | `make checks` (`scripts/check_liberty_ageing.py`) |
| POCV path sigma that OpenSTA reads on a chain of three nand3_2 A to Y stages from the tt library and of three inv_1 A to Y stages from both written libraries, from a rising and a falling input at 100 ps and into 20 fF, timed by a virtual clock with no input or output delay (a report of "No paths found." or of an unconstrained endpoint fails the check) | the root-sum-square of the stage sigmas, each read by `scripts/check_pocv_chain.py` from the library's `ocv_sigma_cell_rise` or `ocv_sigma_cell_fall` table at the slew and load that OpenSTA gives the stage | 1% | `make checks` (`scripts/check_pocv_chain.py`) |
| the chosen time step, delay and slew of every arc at the four corners and the centre of the first grid | the same points at 1 ps | 0.1 ps | `jiwear characterise`, and `make checks` (`jiwear step-check`) |
| Yosys maps a small combinational module (`synth/smoke.v`) onto the written tt library, and onto tt_aged while it holds a buffer (Yosys stops with "ABC failed with status B" on a library without one, so the `check:smoke-map-tt_aged` row stands while buf_8 is left out) | Yosys `synth`, `dfflibmap` and `abc -liberty` | no error and no warning but ABC's note that the network is combinational, and no Yosys cell left unmapped | `make checks` (`scripts/smoke_map.py`) |
| section-only model library | the kit's combined library, three points of nand3_2 A to Y | identical delays and slews | `tests/cpp/test_runs.cpp` |
| transient count of a CI stage | `.ci/budget.toml` | the budgeted count | `.ci/run` (`scripts/check_budget.py`) |
| interpolation between grid points once refinement stops | ngspice at the centre of every grid cell | 5% or 2 ps, the larger | `jiwear characterise` |
| aged minus fresh delay and slew of every arc at the centre of every grid cell, every transistor at 30, 50 and 70 mV and at one fixed vector of unequal shifts (the stored centre figure) | ngspice at the same points | 10% or 0.5 ps: `jiwear liberty` refuses to write an aged library that holds an arc past it unless `signoff/pending` leaves the arc out | `jiwear characterise` (`centre_of_bound` of each arc in the model) |
| device shift slope | the fitted Vth moves by the value of the gate-series source that the shifted-netlist writer gives a one-transistor netlist | 1 within 2% | `jiwear devices` |
| gate-series source sign | a second simulation: a shifted nMOS slows the falling output, a shifted pMOS the rising one | | `tests/cpp/test_gate_source_sign.cpp` |
| Liberty, logic, arcs, kit median, rebuilt samples, planted faults | `signoff run signoff/sky130hd.toml` | signoff's own | `make signoff` |

The unseen-point check writes `reports/sky130hd/unseen_points.csv` and `reports/sky130hd/errors.png` (`scripts/plot_errors.py`) and names on its output every arc whose corner point it could not place, the knot check `reports/sky130hd/knot_check.csv`, the DF-and-time check `reports/sky130hd/duty_time_<cell>.csv`, and the Monte Carlo `reports/sky130hd/monte_carlo.csv`. All are remade by `make checks`, and `reports/sky130hd/README.md` sums them up.

An arc whose model misses a bound stands in `signoff/pending` under the key `omitted:CORNER:CELL:RELATED:OUTPUT`, where CORNER is the fresh corner of the model (`tt` for sky130), with its measured error. `jiwear liberty --pending signoff/pending`, which `make libs` runs, leaves the whole cell out of every aged library written from that corner's model, the kit's `tt_aged` and any aged corner of a copied kit alike, so that a netlist mapped on the fresh library fails to link against the aged one instead of losing its paths. OpenSTA reports "No paths found." with exit status 0 through a cell that has a function and no arc. The fresh library keeps every cell and arc. signoff fails on a cell missing from a library unless `signoff/pending` lists it as `sky130hd:liberty:CELL/tt_aged/present`, so each cell with an omitted row has such a row too. The command prints a line for each timing group and each cell that it leaves out, with the pending key, and a row leaves out every timing group of its pin pair, so both states of a non-unate arc. `jiwear delay` reads `signoff/pending` too (`--pending` names another file) and prints the row of an arc that it names on standard error, then answers as usual. A row keyed by an aged corner, a garbled row or a missing file fails both commands. `jiwear unseen --pending signoff/pending` and `jiwear duty-time --pending signoff/pending` print an aged-minus-fresh miss of a listed arc as a listed miss and do not count it, while any other miss of the arc still fails the check. `make checks` runs the Liberty-ageing check on every cell that `tt_aged` holds and names each cell that a row leaves out, and runs the POCV check on a chain of nand3_2 in `tt` and of inv_1 in both libraries, because `tt_aged` leaves nand3_2 out while its rows stand. `jiwear duty-time` and `jiwear monte-carlo` name a state of a non-unate arc after its pins (`--arc 'S:Y:!A0&A1'`, or `--arc 'sky130_fd_sc_hd__mux2i_1:S:Y:!A0&A1'` for the Monte Carlo).

The chi-square test follows section 2.2 and Table 2 of the paper: Sturges classes, the mean and variance estimated from the binned data, open first and last classes, classes merged while their expected count is at most 1, φ = m − 3 and α = 0.05. A run that leaves φ ≤ 0 is an error. The planted faults are patches in `tests/faults/`, and signoff's faults check applies each to a copy of the project, rebuilds it and runs the check that must catch it. The rebuild goes through the compiler cache that `make build` fills in `build/ccache`, so only the files that the patch touches are compiled again.

## Budget

CI must end within 60 minutes on a 2-core machine. It refits only the fixed list of cells (`FIXED_CELLS` in the Makefile, one cell a kit) and writes every other cell's library from its committed model, so its cost grows with the fixed list and the checks rather than with the library. The fixed list is sky130_fd_sc_hd__nand2_1, the cheapest cell that runs the core of the method: a series stack whose groups are screened for couplings, both edges, and ramp-end knots on both switching groups (inv_1 has no stack). The budget column is the plan's time budget for each stage. The other columns are the last run of `.ci/run` on a clean clone of commit 7995684, pinned to two cores (`taskset -c 0,1`, `WORKERS=2`) with an empty `HOME`, so its wall time is the 2-core figure. The stages that run ngspice also have a budgeted transient count in `.ci/budget.toml`, and CI fails when a stage's count passes it.

| CI stage | budget on 2 cores | wall | processor time (user + system) | transients (budget) |
|---|---|---|---|---|
| install, build | 8 min with the unit tests | 318 s | 553 s | |
| unit tests | | 126 s | 165 s | |
| extraction and device fits | 2 min | 8 s | 10 s | |
| characterisation of the fixed list (sky130_fd_sc_hd__nand2_1 through the job list) | 6 min | 226 s | 422 s | 14,636 (17,600) |
| Liberty from committed models, axis check | 1 min | 10 s | 10 s | 64 (77) |
| project checks on every cell | 10 min | 254 s | 365 s | 2,540 (3,050) |
| views, Yosys, OpenSTA, path runs | 4 min | not built | | |
| signoff, planted faults included | 12 min | 72 s | 129 s | |
| margin | 17 min | | | |
| whole run | 60 min | 1,018 s | | |

The checks stage runs 1,008 transients of the DF-and-time check on every arc with its ramp-end corner points, 560 of the unseen points with their corner points, 600 of the Monte Carlo, 360 of the step check and 12 of the knot check. For the whole brief (nine cells and three mapping cells on two kits) the same CI comes to about 30 minutes on 2 cores, if the fixed list gains one SG13G2 cell of about nand2_1's cost (226 s), ebufn_2 and the five SG13G2 cells add about as much to the checks as the six sky130 cells (254 s), signoff runs twice as long and the views and path runs take the plan's 4 minutes. That projection is an estimate from this run, not a measurement.

`make characterise` prints each cell's transients, wall time and the processor time of its ngspice runs. The committed models came from one run on 8 workers on the code of commit 901f57e (33 min wall, 180 min user and 6 min system processor time, with the extraction, both kits' slew-axis searches and the device fits); the figures before are each cell alone on 6 workers with the build of commit bdb06bd:

| cell | transients before | ngspice processor time before | transients | wall | ngspice processor time |
|---|---|---|---|---|---|
| sky130_fd_sc_hd__nand3_2 | 17,588 | 1,688 s | 25,911 | 352 s | 2,140 s |
| sky130_fd_sc_hd__o21ai_1 | 25,948 | 1,318 s | 38,182 | 342 s | 1,854 s |
| sky130_fd_sc_hd__inv_1 | 4,644 | 157 s | 6,843 | 57 s | 234 s |
| sky130_fd_sc_hd__nand2_1 | 9,960 | 435 s | 14,636 | 123 s | 619 s |
| sky130_fd_sc_hd__buf_8 | 4,360 | 531 s | 5,592 | 160 s | 776 s |
| sky130_fd_sc_hd__mux2i_1 | 38,500 | 3,576 s | 54,110 | 827 s | 4,840 s |

`make libs` refitted nand2_1 through the job list on 8 workers and found it byte-identical to the committed model, and so did the CI run above on 2.

## Sign-off

The project needs the `signoff` tool on the PATH. `signoff run signoff/sky130hd.toml` re-simulates the written libraries in ngspice, reads them with OpenSTA and Yosys, compares the fresh corner with the kit's own tables, holds the committed samples to the rebuilt ones and plants the faults of `tests/faults/` in copies of the project. Its last line is the verdict, and only `SIGNOFF PASS` means signed off. `signoff/sg13g2.toml` is written, but CI does not run it until the SG13G2 libraries exist.

## Commands

| command | use |
|---|---|
| `jiwear characterise --kit kits/sky130hd.toml --corner tt [--cell NAME] [--workers N] [--out DIR]` | runs the arc decks at a fresh corner and writes the arc model with its input digest, `DIR/<corner>/<cell>.json` |
| `jiwear jobs --kit kits/sky130hd.toml --corner tt [--cell NAME] [--phase setup\|sweep\|assemble]` | prints the same characterisation as a job list in three phases, one command a line (see Job list) |
| `jiwear models --kit kits/sky130hd.toml --corner tt [--refit FILE.json] [--out build/char]` | checks every committed model's digest against the current inputs, compares refitted models with their committed bytes and places the models where `jiwear liberty` and the checks read them |
| `jiwear slew-axis --kit kits/sky130hd.toml [--write yes]`, `jiwear axis-check --kit kits/sky130hd.toml` | searches the kit's slew axis and writes it into the kit file, or checks it |
| `jiwear liberty --kit kits/sky130hd.toml --corner tt_aged [--pending signoff/pending] --out FILE.lib` | checks each placed model's input digest as `jiwear models` does and writes the library of a corner from the models, at the corner's DF and stress time; an aged library leaves out every cell with an arc that the pending list names |
| `jiwear delay --kit kits/sky130hd.toml --corner tt --cell NAME --related A --output Y [--when COND] --edge fall --slew-ps 100 --load-ff 10 --duty 0.5 --time 1e8 [--pending signoff/pending]` | checks the model's input digest as `jiwear models` does and answers one query at a fresh corner: fresh and aged delay and slew, and the shift table; `--edge` is the edge of the output pin, and `--when` names the state of a non-unate arc as its Liberty `when`; an aged corner is refused, because `--duty` and `--time` give the stress, and the pending row of an arc that the aged libraries leave out goes to standard error |
| `jiwear devices --kit kits/sky130hd.toml --corner tt --out FILE.json` | sweeps every device flavour and size of the configured cells and fits the alpha-power law (see `reports/devices.md`) |
| `jiwear unseen ...`, `jiwear knot-check ...`, `jiwear duty-time ...`, `jiwear monte-carlo ...`, `jiwear step-check --kit kits/sky130hd.toml --corner tt [--cell NAME]` | the accuracy checks of the arc model (see Checks); each writes its run folders under `--work` (default `build/work`, `build/work/step_check` for the step check) |
| `jiwear bench --kit kits/sky130hd.toml --corner tt --cell NAME --related A --output Y --queries 2000000` | queries a second of the library call on one thread, with sigma as `jiwear delay` answers them and for the mean alone, their ratio, and one direct ngspice run; three runs on nand3_2 A to Y with the build of commit 06d2520, pinned to one core of an otherwise idle machine, gave 4.7e5 to 4.9e5 queries a second with sigma and 7.3e5 to 7.5e5 for the mean alone, a ratio of 0.63 to 0.66 |
| `jiwear shifts --kit kits/sky130hd.toml --cell NAME --duty DF --time SECONDS [--json FILE]` | prints each transistor's device duty, mean capture probability, mean shift and sigma |
| `jiwear sample --length NM --width NM --duty DF --time SECONDS --count N --seed SEED [--json FILE] [--chi-json FILE]` | samples one transistor's shift, prints the sample mean and sigma beside Nt·η·p̄ and η·√(2·Nt·p̄), runs the chi-square normality test on 1000 of the samples, and prints Tables 3 and 4 of the paper for comparison; lengths and widths are in nm, at least 1 nm, and a device may hold at most 100,000 traps on average |
| `scripts/reference_shifts.py table ...` | the same table as `jiwear shifts`, from the independent Python reference |
| `scripts/reference_shifts.py netlists --kit kits/sky130hd.toml` | writes `build/netlists/<corner>/<cell>.sp`, the netlists that signoff simulates |

`jiwear --help` lists the commands, and `jiwear COMMAND --help` gives a command's flags. A command exits with 0 when it is done, 1 when the run failed and 2 on a usage error (an unknown flag, cell, corner, pin or state, a missing flag, or a bad value). Numbers are written in plain decimal or exponent form (`1500`, `1.5e3`), and a slew or load within half a unit of the sixth significant digit of an axis end, as the library prints it, is taken as that end. Every file that a command writes, the transient log aside, is written beside its target and renamed once it is complete, so a failed command leaves an existing file as it was, and a missing folder is created. A command whose line cannot be appended to the transient log that `JIWEAR_TRANSIENT_LOG` names fails, because CI counts each stage's transients from that log.

The aged delay can be below the fresh one. An aged device is weaker, so it fights the opposite device less while a slow input ramp leaves both on, and at DF 0, where only the pMOS devices are stressed, a falling output can get faster. `jiwear delay` on nand3_2 A to Y with the models of commit 06d2520, output falling at a 1.5 ns input slew and 0.5 fF after 10⁸ s at DF 0, gives 42.0 ps fresh and 31.6 ps aged.

## Your own DF and stress time

`jiwear liberty` writes an aged library at the DF and stress time of an aged corner in the kit's limits file, and it does not take them as flags yet. To write a library at your own stress, copy the kit file and its limits file, point the copy at the copied limits file, and add an aged corner with its own `bti_duty` and `bti_stress_s`. The new corner must have the process, supply and temperature of the fresh corner whose models it reads. After `make libs` has placed the models in `build/char`, for DF 1 after 10 years:

    mkdir -p build/df1
    cp kits/sky130hd.toml build/df1/sky130hd.toml
    cp signoff/sky130hd.limits.toml build/df1/sky130hd.limits.toml
    sed -i 's|^limits = .*|limits = "build/df1/sky130hd.limits.toml"|' build/df1/sky130hd.toml
    printf '\n[[corner]]\nname = "tt_df1"\nprocess = "tt"\nvdd = 1.8\ntemp = 25\nparams = { bti_duty = 1.0, bti_stress_s = 3.15576e8 }\n' \
      >> build/df1/sky130hd.limits.toml
    build/cmake/jiwear liberty --kit build/df1/sky130hd.toml --corner tt_df1 --pending signoff/pending \
      --out build/lib/tt_df1/jiwear_sky130hd_tt_df1.lib

The placed models carry the digest of `kits/sky130hd.toml`, and `jiwear liberty` takes the copy because it differs from that kit only in its limits file and aged corners. Any other change to the copy, such as another model library, slew axis or fresh supply, is refused as a stale model. The pending rows of the fresh corner leave their cells out of this library as they do out of `tt_aged`.

## How a cell is characterised

The arc model is built at each fresh corner, on the extracted netlist that `signoff extract` writes, with a DC source of 0 V in series with every transistor's gate. An aged library is the model evaluated at every transistor's mean shift for the corner's DF and stress time, which the locked limits file sets as `bti_duty` and `bti_stress_s`.

A device's duty comes from its gate net. An nMOS device is stressed while its gate is high and a pMOS device while its gate is low. Every input is high with probability DF, independently, and internal nets follow from a switch-level evaluation of the netlist over all input vectors. The mean shift is Nt·η·p̄, where p̄ is the capture probability of equations 4 to 6 averaged over the log-uniform emission time τel, and its sigma is η·√(2·Nt·p̄). A device with a multiplier m counts as one device of m times its width, because the width-weighted mean shift of m fingers has the moments of one device of the total area. A stress time of 0 gives no shift.

| constant | value | source |
|---|---|---|
| D | 4×10⁻³ nm⁻² | section 2.1 of the paper |
| s | 9×10³ mV·nm² | section 2.1 |
| τel | log-uniform, 10⁻⁹ s to 10⁹ s | section 2.1 |
| τcl | 10⁴·τel | fixed, so that an unstressed device barely shifts |
| τeh, τch | 2.228·τel and 0.09155·τel | least-squares fit to the means of Table 4 (`scripts/fit_time_constants.py`, 0.31 mV rms) |

`decks/arc.sp` loads the models once per deck from a library file that holds only the corner's section of the kit's own library (`models/<kit>/<section>.lib.spice` under the run's work folder, written by `jiwear` with absolute include paths), because ngspice reads the included files of every section of sky130's combined library. A deck runs many transients, and before each one it sets the input waveforms, the loads and every gate source with `alter`, with no `reset`. After each transient its waveform is written and its plot is freed. Each output edge is its own transient from the DC state that its input level gives, and the run stops once the input ramp is over and the output is within 0.5% of its rail, or at the end of the settle window (five times the slowest output transition at that load, plus 300 ps). The first grid point runs to the end of its window, because the pin capacitance is the charge into the pin over a full edge. The side inputs sit at each state that sensitises the arc. A unate arc has one timing group whose tables hold the slowest state at every point. A non-unate arc, such as `sky130_fd_sc_hd__mux2i_1` S to Y, which falls when A0=0 and A1=1 and rises when A0=1 and A1=0, has one timing group a sensitising state, each with its own `timing_sense`, its `when` (`!A0&A1`) and its `sdf_cond` (`A0 == 1'b0 && A1 == 1'b1`). `jiwear delay --when '!A0&A1'` answers for one state, and a query on a non-unate arc without `--when`, or with a state that does not switch the output, is refused. A cell whose output floats in some input state is a three-state cell, which is not built yet, and the characteriser refuses it by name. Delay and slew are measured at the thresholds of the kit's own Liberty header, and the output must have settled within 0.5% of its rail, or within 2% and flat to 0.1% of the swing, when the run ends.

The time step is chosen for each cell by measurement. At the four corners and the centre of the first grid, every arc and edge runs at a 1 ps maximum step and at each candidate setting (maximum steps of 5, 4, 3, 2.5 and 2 ps, and 3 ps with `trtol=1`), and the candidate with the fewest ngspice transient iterations whose delays and slews all lie within 0.1 ps of the 1 ps runs is kept for every fitted run and for the checks' direct runs of that cell. The model stores the setting, the points and every trial, and `jiwear step-check` in `make checks` reruns the points at the kept setting and at 1 ps. The load search runs at a 20 ps maximum step, because it only places the end of the load axis.

The slew axis is one axis a kit, stored in the kit file's `[slew_axis]` table by `jiwear slew-axis`, which `make characterise` runs over every cell of the kit. It ends at the header's `default_max_transition` and starts at the fastest output transition that any cell reaches at the smallest load (0.5 fF), so that a cell driven by another cell of the library is never below the axis. The start is a fixed point: every arc, side state and edge of every cell is driven at the previous round's fastest transition (1 ps in the first round) at the 1 ps reference step, until the fastest transition moves by at most 1%, and it is rounded down to three significant digits. At the smallest load the output transition barely depends on the input slew (8.10 ps for sky130 inv_1 A to Y falling driven at 1 ps, and 8.11 ps driven at 8.1 ps), so two rounds suffice, and the sky130 axis starts at 8.1 ps. A last round at the rounded start must give no transition below it, and `jiwear axis-check` in `make libs` repeats that round and fails on any cell and edge below the start. The load axis starts at 0.5 fF and ends where the cell's slowest output transition reaches the last slew point, which a load search at the first slew finds. Both axes start with seven log-spaced points. Every grid point and the centre of every grid cell are simulated fresh and with every transistor at 80 mV. An interval is split where bilinear interpolation misses ngspice at a centre by more than 3% and 1.5 ps, or misses the aged-minus-fresh change there by more than 6% or 0.3 ps, the larger. The intervals that missed by the largest factor are split first, for at most four rounds and sixteen points an axis. The worst remaining misses are printed and stored in the model, and the characterisation fails where the fresh one exceeds 5% or 2 ps, the bound of the unseen-point check. The aged-minus-fresh change at 80 mV, read bilinearly, still misses near the ramp-end corner (below), which no grid of this size follows, so it only steers the splits. Without it, a trial refit of this method (on the working tree just before commit da33eda, its models not kept) placed 10 by 13 points on nand3_2 and left centre figures of 1.5 to 2.4 on nand3_2 and o21ai_1 from plain load interpolation between the coarser points (nand3_2 A to Y fall_transition at 78.2 ps and 2.1 fF, the A nMOS alone at 70 mV: model 0.27 ps against ngspice −0.30 ps), so it stays.

The transistors are grouped into the parallel fingers of one device (one type, one gate net and one unordered pair of source and drain nets). Each group is shifted alone by 80 mV at the middle and corner points, and an output edge that it moves by less than 0.05 ps at all of them takes no run of that group and has no response. A group with a response is shifted by 40 mV and by 80 mV at every other point of each axis and the last (the sensitivity grid), on the edges where it responds. Each nMOS and pMOS group on one gate net is shifted together by 80 mV at the screen points, and the pair is swept on the sensitivity grid only on an edge where the joint shift moves the arc by 0.05 ps or more beyond the sum of the two groups' own changes. Every other pair of groups in one stage (the nets that a group's source and drain reach over other sources and drains without crossing a supply) is screened the same way and swept where its joint excess reaches 0.25 ps, because series partners meet in one current path. At o21ai_1 A1 to Y, 1391 ps and 0.66 fF with every transistor at 70 mV, ngspice gives a rise_transition change of −1.94 ps, the form fitted at that exact point with gate-net pairs alone −1.15 ps and with a coupling for every pair −1.89 ps, the A2 pMOS X0 with its series partner, the A1 pMOS X4, and with the A1 nMOS X5 adding −0.26 ps each (trial models of the code of commit 29a173f, extracted netlist names). With the stage pairs the arc's stored centre figure fell from 1.76 in that trial to 0.84. Pairs across stages are not screened: at the unseen point of mux2i_1 S to Y when `!A0&A1` that missed on the models of commit 25c23cb (1415 ps and 0.98 fF), ngspice gives a fall_transition change of −2.85 ps, the form fitted there with gate-net pairs alone −0.93 ps and with every pair −2.45 ps, the largest coupling (−1.47 ps) being the select inverter's nMOS X1 with the output stage's S nMOS X8, which lie in two stages. A group on the related pin also takes 40 mV and 80 mV at every remaining grid point, on each edge where its 80 mV change reaches 0.25 ps somewhere on the sensitivity grid. A group of two or more fingers is run with its first finger alone at 80 mV at the corners and middle of the sensitivity grid, and on the whole sensitivity grid on an edge where that run moves the arc by 0.05 ps or more beyond the group's own response at the fingers' mean shift.
A quantity q of an arc then follows

    q(S, C, x) = q0(S, C) + Σ_g [a_g(S, C)·x_g + b_g(S, C)·x_g² + d_g(S, C)·v_g] + Σ_pairs c_gh(S, C)·x_g·x_h

where x_g is the width-weighted mean shift of group g and v_g the spread of its fingers' shifts, the sum over fingers of width share times (x_i − x_g)². Fingers at unequal shifts respond beyond their mean (nand3_2 A to Y cell_fall at 1.5 ns and 34 fF is 48.6 ps slower with one finger of the A nMOS pair at 80 mV, against 53.1 ps with both at 40 mV, and fall_transition 4.6 ps against 1.9 ps), and the unseen-point check draws every finger's shift apart. The spread d comes from the spread runs. Every device of the aged libraries and the calculator has its group's mean shift, so v_g is zero there, and the sigma's first-order derivatives do not depend on d. The coupling c comes from the sensitivity grid. The slope a and the curvature b of a group on the related pin come from every grid point, because its response has a kink where the arc turns from ramp-dominated to load-dominated. Read from every other point, the slope missed there by up to the whole bound of the aged-minus-fresh check, and the curvature missed nand3_2 B to Y rise_transition at 1.5 ns and 97 fF by 0.86 ps at 40 mV. Other groups take both from the sensitivity grid. All tables are read bilinearly in slew and load, as OpenSTA reads NLDM tables. The form is additive, so it holds arcs whose fresh delay is near zero or negative. A shift of Vdd − Vth or more, with Vth from the device fits, is refused, and so is a slew or load outside the axes.

Each transistor also carries a process threshold deviation of sigma 10 mV (section 3.2 of the paper), independent of its BTI shift, which is taken as normal with sigma η·√(2·Nt·p̄) (equation 8). The 10 mV is the paper's figure, not the kit's own mismatch model, and it is not calibrated for sky130 or SG13G2. Delay and slew sigma follow to first order, σq² = Σ_i (∂q/∂V_i)²·(σb,i² + σp²), where a transistor's derivative is its group's derivative times its width share, and the slowest side state carries it. The fresh figures have process sigma only. The libraries write them as `ocv_sigma_cell_rise`, `ocv_sigma_cell_fall`, `ocv_sigma_rise_transition` and `ocv_sigma_fall_transition` with `sigma_type : early_and_late`, which OpenSTA reads after `sta::set_pocv_mode normal`. The mode must be set before `read_liberty`. With OpenSTA 3.1.0, setting it after a first `report_checks` on a chain of inv_1 gave a data arrival time of −4.5·10³⁷ from the fresh sample library and a segmentation fault from the aged one.

### Ramp-end coordinate

The output-slew change of a switching group has a corner where the aged output's last slew crossing reaches the end of the input ramp, and past it the change grows over about one ramp delay, ΔV·S_full/VDD (S_full is the ramp's full duration). The corner runs diagonally through the slew and load grid, so no rectangular table follows it. It lies at a fixed value of the fresh ramp-end margin v_f = (t_last − t_end)·VDD/S_full, near v_f = −x for a shift x, whatever the slew. Each fresh run therefore records its last slew crossing less the end of the ramp, which the model stores as a table a state and edge like the fresh delay.

A switching group is a group on the related pin that drives the output net itself (its source or drain lies on a net that the output reaches over sources and drains without crossing a supply) and that the input edge turns on towards the output's new rail: the nMOS group for a falling output from a rising input and the pMOS group for a rising output from a falling input. A positive-unate edge has none, because its input reaches the output through an inner stage (buf_8 A to X, mux2i_1 S to Y when `A0&!A1`), and neither does an input that drives only an inner stage.

A switching group takes 40 mV and 80 mV at every grid point, and in every slew row more runs at knots where the row's fresh v_f equals −80, −60, −40, −20, 0 and +40 mV, placed linearly in log load between the grid loads. Where a neighbouring row's v_f at an end of the load axis lies from −80 to +40 mV and the row does not reach it, the row takes knots past that end, out to the neighbour's v_f and at most a factor of 4 in load past the end, which are simulated but never queried directly. A knot within 0.02 in log load of a grid load or of another knot is merged into it, and a knot whose measured v_f does not fall between those of its neighbours is dropped. Each knot holds its load, its measured v_f and the delay and slew coefficients a and b of the group's own 40 mV and 80 mV runs there, and the grid loads are knots too. A query reads v_f from the table, reads a and b in each of the two bracketing slew rows linearly in v_f between the knots that bracket it, and then linearly in slew. It reads in v_f from −160 mV (the 80 mV corner and one ramp delay below it) to 0 mV, at its own load more than 40 mV outside that span, and by a linear blend in between, because above it the output ends after the ramp with the group fully on, and where the rows lie far apart in v_f a row read at the query's v_f there would be read at another load (v_f is +1384 mV at 8.1 ps and 0.5 fF, +298 mV at 19.3 ps). Where both bracketing rows hold the query's v_f among their knots, their knots at that v_f lie at nearby loads, and the span reaches up to +200 mV (nand2_1 A to Y fall_transition at 1391 ps and 76 fF with the unequal vector missed by 1.20 of its bound when read at its load, and by 0.82 this way, in a trial reassembly of the runs of commit 27d6734). A row whose knots do not reach the query's v_f is read at its knot nearest in v_f, the nearest to the corner that it holds, with the same blend towards the query's load outside the span (in a trial refit with the code of commit 29a173f, whose models were not kept, nand3_2 B to Y rise_transition at 148 ps and 1.2 fF with every transistor at 70 mV missed by 1.37 of its bound when the 110 ps row, which ends at +93 mV, was read at the query's load, and by 0.95 this way). Every other group and every coupling stays on the slew and load tables. The model check refuses knots out of load order, a knot past a factor of 4 from an axis end, a row without a knot at each grid load and a v_f out of order.

`jiwear characterise` stores each arc's stored centre figure, its worst aged-minus-fresh delay or slew error at the centre of every grid cell over 10% or 0.5 ps, with every transistor at 30, 50 and 70 mV (corners that fall between knots) and at one fixed vector of unequal shifts (device k of the groups in order at 10 mV plus 70 mV times the fractional part of k times the golden ratio). `jiwear liberty` refuses to write an aged library that holds an arc whose figure is past 1, so the pending list and the models cannot disagree.

Pin capacitance is the charge into the pin over the swing of a full edge at the first grid point. On a net that drives many inputs this overstates the load of a fast falling edge and understates that of a slow rising one, so OpenSTA fails the 10% path bound there (`design:paths` in `signoff/pending`).

## Committed models and the job list

An arc model is a JSON file in `char/<kit>/<corner>/<cell>.json`. Its first line says that `make characterise` generated it, its second line holds the SHA-256 of the rest of its text, every number is stored to six significant digits, and it carries a SHA-256 digest of every input that made it:

| input | files |
|---|---|
| code | the deck templates and the characterisation code, a fixed list in `src/arc/committed.cpp` that is closed under its includes |
| kit, limits | the kit file with its slew axis, and the locked limits file with the corners |
| models | the kit's model library, every file that the corner's section includes, the `spiceinit` and every file that it loads (the OSDI models of SG13G2) |
| netlist | the extracted netlist of the cell |
| header | the kit's Liberty file up to its first cell group, which is all that is read |
| ngspice | the version line of `ngspice -v` |

Every command that reads a model (`models`, `liberty`, `delay`, `bench` and the checks) refuses a file whose text no longer hashes to its second line, a file that does not print back to the same bytes from the model read out of it (a repeated key, or a table under a group marked `"zero": true`), and a model whose cell is not its file name. `jiwear models`, which `make libs` runs, also recomputes the digest of every committed model and fails with the model and the input that differ, so a change of method, kit or model files must be followed by `make characterise` before it lands. `jiwear liberty` and `jiwear delay` recompute the digest of each placed model that they read, once a run, and refuse a stale model with the same message. They take a copy of the kit file whose only changes are its limits file and the aged corners in it, as long as the kit that the model was made from still matches the digest (see Your own DF and stress time). `make libs` refits the fixed list of cells that the Makefile names (one cell a kit, `FIXED_CELLS`) through the job list and requires the refitted model to be byte-identical to the committed one, which `make characterise` made with the built-in runner. signoff still re-simulates every cell of every library, and the unseen-point and DF-and-time checks run on every cell and the Monte Carlo on its named arcs, whichever cells were refitted.

`jiwear jobs` prints the characterisation of a corner as independent commands in three phases, each job with its own run folder under `build/work`. A setup job writes the cell's zero-shift netlist afresh, finds its load axis, grid and time step and writes `setup.json` with the digest of the model's inputs. A sweep job, one for each cell and related pin, reads that file, runs the screens and sensitivity runs and writes `sweep_<pin>.json` with the SHA-256 of the `setup.json` that it read. An assemble job reads both and writes the model. A sweep or assemble job refuses a `setup.json` made from other inputs than the current ones, and an assemble job refuses a sweep file made from another `setup.json`, naming both files. Every job of a phase can run at once, so the list runs unchanged under GNU parallel or `xargs`. The loop must stop at the first failed phase, because the next phase would read the files of an earlier run:

    ( set -eo pipefail
      for phase in setup sweep assemble; do
        build/cmake/jiwear jobs --kit kits/sky130hd.toml --corner tt --phase $phase | xargs -d '\n' -P 2 -I {} sh -c '{}'
      done )

Under Slurm, each phase is an array job that reads its line by `SLURM_ARRAY_TASK_ID`, and the next phase waits for it with `sbatch --dependency=afterok:<job id>`.

## Layout

| folder | contents |
|---|---|
| `include/jiwear/`, `src/` | the C++ library: `bti/` (AT-B model, chi-square test), `netlist/` (reader, stress mapping, shifted writer), `spice/` (job runner, measurement), `device/` (alpha-power fits), `arc/` (characterisation, a file a phase: `setup.cpp`, `sweep.cpp` and `assemble.cpp` over the runs, decks and measurement that they share in `runs.hpp` and `runs.cpp`; its phase files, committed models, arc model, transistor thresholds under stress, calculator, accuracy checks), `kit/` (kit configuration, Liberty header reader, LEF reader), `views/` (Liberty writer, arcs left out of a library) |
| `app/` | the `jiwear` command line (CLI11) |
| `decks/` | SPICE deck templates |
| `kits/` | one TOML per kit |
| `scripts/` | the Python references and the build scripts |
| `signoff/` | signoff configurations, the locked limits and the pending list |
| `char/` | committed arc models, generated by `make characterise` |
| `lib/` | committed Liberty samples, generated by `jiwear liberty` |
| `tests/` | GoogleTest (`cpp/`) and pytest (`python/`) suites, inputs written here (`cases/`) and files from elsewhere (`fixtures/`) |
| `doc/` | the design review table |
