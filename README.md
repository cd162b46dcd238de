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

`make signoff` then signs off the written libraries, and `make samples` copies them over the committed samples in `lib/`. CI runs `.ci/run`, which does all of these and prints `signoff/pending`.

## Sign-off

The project needs the `signoff` tool on the PATH. `signoff run signoff/sky130hd.toml` re-simulates the written libraries in ngspice, reads them with OpenSTA and Yosys, compares the fresh corner with the kit's own tables and holds the committed samples to the rebuilt ones. Its last line is the verdict, and only `SIGNOFF PASS` means signed off.

## Commands

| command | use |
|---|---|
| `jiwear characterise --kit kits/sky130hd.toml --corner tt [--cell NAME] [--workers N]` | runs the arc decks and writes `build/char/<corner>/<cell>.json` |
| `jiwear liberty --kit kits/sky130hd.toml --corner tt --out FILE.lib` | writes the library of a corner from those results |
| `jiwear shifts --kit kits/sky130hd.toml --cell NAME --duty DF --time SECONDS [--json FILE]` | prints each transistor's device duty, mean capture probability, mean shift and sigma |
| `scripts/reference_shifts.py table ...` | the same table from the independent Python reference |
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
