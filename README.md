# jiwear

jiwear characterises standard cells fresh and after bias temperature instability (BTI) ageing. It runs ngspice on the cells' extracted netlists, applies each transistor's threshold shift through a DC source in series with its gate, and writes Liberty that OpenSTA and Yosys read. The shifts follow the atomistic trap-based (AT-B) model of *Timing Analysis Considering Process Corner Model and BTI Variability* (Yabuuchi and Kobayashi, section 2.1), driven by a stress duty factor (DF) and a stress time.

The kits are sky130 (`sky130_fd_sc_hd`) and IHP SG13G2 (`sg13g2_stdcell`). This release characterises `sky130_fd_sc_hd__nand3_2` at the corners `tt` (fresh) and `tt_aged` (DF 0.5 after 10⁸ s). What the specification asks for and is not built yet is listed in `signoff/pending`.

The trap density D, the step coefficient s and the time constants come from a high-k 45 nm study and are not calibrated for sky130 or SG13G2. The model has no temperature term.

## Set-up and use

On a fresh machine with the process kits in `$PDK_ROOT`, two commands do all the set-up. Both install what they need (Debian packages and a Python venv in `.venv`) and build the C++ code in `build/cmake`.

| command | what it does |
|---|---|
| `make libs` | extracts the configured cells, writes the signoff netlists, characterises every corner and writes `build/lib/<corner>/jiwear_<kit>_<corner>.lib` |
| `make test` | runs the GoogleTest and pytest suites |

`make checks` runs the project's own checks that signoff does not make, `make signoff` signs off the written libraries, and `make samples` copies them over the committed samples in `lib/`. CI runs `.ci/run`, which does all of these and prints `signoff/pending`.

## Checks

| check | reference | bound | where |
|---|---|---|---|
| sampler mean and sigma at L 45 nm, W 1000 nm, DF 0.1 and 1.0 | Nt·η·p̄ and η·√(2·Nt·p̄), p̄ by scipy quadrature | 3 standard errors of the run | `tests/python/test_sampler_acceptance.py` |
| shift table of nand3_2 at DF 0, 0.5 and 1 after 10⁵ s and 10⁸ s | `scripts/reference_shifts.py` | 1% on µb and σb | `make checks` (`scripts/check_shift_table.py`) |
| chi-square p-value of 1000 pull-up shift samples of nand3_2 | scipy on the same classes | 10⁻⁹ | `make checks` (`scripts/chi_square_reference.py`) |
| gate-series source sign | a second simulation: a shifted nMOS slows the falling output, a shifted pMOS the rising one | | `tests/cpp/test_gate_source_sign.cpp` |
| Liberty, logic, arcs, kit median, rebuilt samples, planted faults | `signoff run signoff/sky130hd.toml` | signoff's own | `make signoff` |

The chi-square test follows section 2.2 and Table 2 of the paper: Sturges classes, the mean and variance estimated from the binned data, open first and last classes, classes merged while their expected count is at most 1, φ = m − 3 and α = 0.05. A run that leaves φ ≤ 0 is an error. The planted faults are patches in `tests/faults/`, and signoff's faults check applies each to a copy of the project, rebuilds it and runs the check that must catch it.

## Sign-off

The project needs the `signoff` tool on the PATH. `signoff run signoff/sky130hd.toml` re-simulates the written libraries in ngspice, reads them with OpenSTA and Yosys, compares the fresh corner with the kit's own tables and holds the committed samples to the rebuilt ones. Its last line is the verdict, and only `SIGNOFF PASS` means signed off.

## Commands

| command | use |
|---|---|
| `jiwear characterise --kit kits/sky130hd.toml --corner tt [--cell NAME] [--workers N]` | runs the arc decks and writes `build/char/<corner>/<cell>.json` |
| `jiwear liberty --kit kits/sky130hd.toml --corner tt --out FILE.lib` | writes the library of a corner from those results |
| `jiwear shifts --kit kits/sky130hd.toml --cell NAME --duty DF --time SECONDS [--json FILE]` | prints each transistor's device duty, mean capture probability, mean shift and sigma |
| `jiwear sample --length NM --width NM --duty DF --time SECONDS --count N --seed SEED [--json FILE] [--chi-json FILE]` | samples one transistor's shift, prints the sample mean and sigma beside Nt·η·p̄ and η·√(2·Nt·p̄), runs the chi-square normality test on 1000 of the samples, and prints Tables 3 and 4 of the paper for comparison |
| `scripts/reference_shifts.py table ...` | the same table as `jiwear shifts`, from the independent Python reference |
| `scripts/reference_shifts.py netlists --kit kits/sky130hd.toml` | writes `build/netlists/<corner>/<cell>.sp`, the netlists that signoff simulates |

## How a cell is characterised

The fresh corner characterises the extracted netlist that `signoff extract` writes. For an aged corner every transistor gets its mean shift for the corner's DF and stress time, which the locked limits file sets as `bti_duty` and `bti_stress_s`.

A device's duty comes from its gate net. An nMOS device is stressed while its gate is high and a pMOS device while its gate is low. Every input is high with probability DF, independently, and internal nets follow from a switch-level evaluation of the netlist over all input vectors. The mean shift is Nt·η·p̄, where p̄ is the capture probability of equations 4 to 6 averaged over the log-uniform emission time τel, and its sigma is η·√(2·Nt·p̄).

| constant | value | source |
|---|---|---|
| D | 4×10⁻³ nm⁻² | section 2.1 of the paper |
| s | 9×10³ mV·nm² | section 2.1 |
| τel | log-uniform, 10⁻⁹ s to 10⁹ s | section 2.1 |
| τcl | 10⁴·τel | fixed, so that an unstressed device barely shifts |
| τeh, τch | 2.228·τel and 0.09155·τel | least-squares fit to the means of Table 4 (`scripts/fit_time_constants.py`, 0.31 mV rms) |

`decks/arc.sp` loads the models once per deck and runs one transient a point, with `alterparam` for the input ramp, the load and the settle time, and `alter` for the gate sources after each `reset`. The related pin rises and then falls in one transient, so each run gives both output edges. The side inputs sit at the state that sensitises the arc, the maximum time step is 5 ps, and delay and slew are measured at the thresholds of the kit's own Liberty header.

The slew axis runs from the first slew of the kit header's driver waveform to its `default_max_transition`. The load axis starts at 0.5 fF and ends where the cell's slowest output transition reaches the last slew point, which a load search at the first slew finds. Both axes start with seven log-spaced points. Points between grid points are simulated, and an interval whose linear interpolation misses ngspice by more than 2% and 1 ps is split, for at most three rounds and twelve points an axis. The aged corner reuses the fresh axes and is checked at the centre of every grid cell.

Pin capacitance is the charge into the pin over the swing at the first grid point.

## Layout

| folder | contents |
|---|---|
| `include/jiwear/`, `src/` | the C++ library: `bti/` (AT-B model), `netlist/` (reader, stress mapping, shifted writer), `spice/` (kit configuration, job runner, measurement), `arc/` (characterisation), `views/` (Liberty header and LEF readers, Liberty writer) |
| `app/` | the `jiwear` command |
| `decks/` | SPICE deck templates |
| `kits/` | one TOML per kit |
| `scripts/` | the Python references and the build scripts |
| `signoff/` | signoff configurations, the locked limits and the pending list |
| `lib/` | committed Liberty samples, generated by `jiwear liberty` |
| `tests/` | GoogleTest (`cpp/`) and pytest (`python/`) suites, inputs written here (`cases/`) and files from elsewhere (`fixtures/`) |
| `doc/` | the design review table |
