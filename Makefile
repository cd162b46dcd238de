# jiwear build, characterisation and tests

# kits whose libraries are built, and kits whose slew axis is searched
KITS := sky130hd
AXIS_KITS := sky130hd sg13g2

# The fixed list that make libs, and so CI, refits afresh: one cell a kit, the cheapest that runs the core of the
# method, a series stack with couplings, both edges and ramp-end knots (nand2_1; inv_1 has no stack). The two-state,
# two-stage and three-state steps are covered by the committed models and the checks. Every other cell's library
# comes from its committed model in char/<kit>/.
FIXED_CELLS := sky130hd:sky130_fd_sc_hd__nand2_1

# refitted models that make place compares with their committed bytes
REFITTED ?= $(FIXED_CELLS)

BUILD := build/cmake
PYTHON := .venv/bin/python
WORKERS ?= $(shell nproc)

.PHONY: all deps build libs characterise refit place axis-check devices test checks signoff samples clean

all: libs

deps: build/.deps

build/.deps: scripts/install_deps.sh requirements.txt
	bash scripts/install_deps.sh
	mkdir -p build && touch $@

# Objects go through a compiler cache inside build/, so that a planted fault's build in a copy of the project
# recompiles only the files that its patch touches. tests/faults/check.sh uses the same settings. The cache hashes the
# locale variables, so they are fixed here: signoff runs the faults with a locale that CI's shell may not have.
CCACHE := env -u LC_CTYPE -u LC_MESSAGES LANG=C LC_ALL=C CCACHE_DIR=$(CURDIR)/build/ccache CCACHE_BASEDIR=$(CURDIR) \
  CCACHE_NOHASHDIR=true

build: deps
	$(CCACHE) cmake -S . -B $(BUILD) -DCMAKE_BUILD_TYPE=Release -DCMAKE_CXX_COMPILER_LAUNCHER=ccache > /dev/null
	$(CCACHE) cmake --build $(BUILD) -j $(WORKERS)

BUILD_LIBS = JIWEAR=$(BUILD)/jiwear PYTHON=$(PYTHON) WORKERS=$(WORKERS) bash scripts/build_libs.sh

# the libraries from a refit of the fixed list and the committed models of every other cell
libs: build
	$(MAKE) devices
	$(MAKE) refit
	$(MAKE) place
	$(MAKE) axis-check

# every cell of every kit refitted into char/<kit>/, after a new search of each kit's slew axis; for a release, a new
# cell or a change of method, kit or model files
characterise: build
	$(MAKE) devices
	for kit in $(AXIS_KITS); do $(BUILD)/jiwear slew-axis --kit kits/$$kit.toml --write yes --workers $(WORKERS) \
	  --work build/work/slew_axis/$$kit || exit 1; done
	for kit in $(KITS); do $(BUILD_LIBS) $$kit characterise || exit 1; done
	$(MAKE) place REFITTED=
	$(MAKE) axis-check

refit: build
	for kit in $(KITS); do $(BUILD_LIBS) $$kit refit $(FIXED_CELLS) || exit 1; done

place: build
	for kit in $(KITS); do $(BUILD_LIBS) $$kit place $(REFITTED) || exit 1; done

# no cell's output transition at its smallest load, driven at the axis start, lies below the start
axis-check: build
	for kit in $(AXIS_KITS); do $(BUILD)/jiwear axis-check --kit kits/$$kit.toml --workers $(WORKERS) \
	  --work build/work/axis_check/$$kit || exit 1; done

test: build
	cd $(BUILD) && ctest --output-on-failure -j $(WORKERS)
	JIWEAR=$(BUILD)/jiwear $(PYTHON) -m pytest -v tests/python

# extraction of every configured cell, the signoff netlists and the alpha-power fits of every device flavour and size
# that the cells use
DEVICE_CORNERS := sky130hd:tt sg13g2:typ
devices: build
	for kit in $(sort $(foreach pair,$(DEVICE_CORNERS),$(firstword $(subst :, ,$(pair))))); do \
	  PYTHON=$(PYTHON) bash scripts/extract_cells.sh $$kit || exit 1; done
	for kit in $(KITS); do $(PYTHON) scripts/reference_shifts.py netlists --kit kits/$$kit.toml || exit 1; done
	for pair in $(DEVICE_CORNERS); do kit=$${pair%%:*}; corner=$${pair##*:}; \
	  $(BUILD)/jiwear devices --kit kits/$$kit.toml --corner $$corner --out build/devices/$${kit}_$$corner.json \
	    --workers $(WORKERS) || exit 1; done
	$(PYTHON) scripts/report_devices.py --out reports/devices.md --commit "$$(git describe --always --dirty --abbrev=12 2>/dev/null || echo 'unknown, not a git checkout')" \
	  $(foreach pair,$(DEVICE_CORNERS),build/devices/$(subst :,_,$(pair)).json)

# the DF-and-time check of every arc of one cell: reference tables at DF 0, 0.5 and 1 after 1e8 s, then the check
# (cell without its library prefix, arcs as RELATED:OUTPUT or RELATED:OUTPUT:WHEN)
define duty_time_cell
	for duty in 0 0.5 1; do $(PYTHON) scripts/reference_shifts.py table --kit kits/sky130hd.toml \
	  --cell sky130_fd_sc_hd__$(1) --duty $$duty --time 1e8 --json build/checks/reference_$(1)_$$duty.json \
	  > /dev/null || exit 1; done
	$(BUILD)/jiwear duty-time --kit kits/sky130hd.toml --corner tt --cell sky130_fd_sc_hd__$(1) $(2) --time 1e8 \
	  --reference 0=build/checks/reference_$(1)_0.json --reference 0.5=build/checks/reference_$(1)_0.5.json \
	  --reference 1=build/checks/reference_$(1)_1.json --csv reports/sky130hd/duty_time_$(1).csv --pending signoff/pending \
	  --workers $(WORKERS)
endef

# Aged minus fresh delay read by OpenSTA from both written libraries at the DF-and-time points, the ramp-end corner
# points among them, on every unate arc of a cell that the aged library holds (cell without its prefix, its signal
# pins, its arcs as RELATED:OUTPUT). A cell that the aged library leaves out stands in signoff/pending.
define liberty_ageing_cell
	if grep -q "cell (sky130_fd_sc_hd__$(1))" build/lib/tt_aged/jiwear_sky130hd_tt_aged.lib; then \
	  for arc in $(3); do $(PYTHON) scripts/check_liberty_ageing.py --fresh build/lib/tt/jiwear_sky130hd_tt.lib \
	    --aged build/lib/tt_aged/jiwear_sky130hd_tt_aged.lib --cell sky130_fd_sc_hd__$(1) --pins $(2) \
	    --related $${arc%%:*} --output $${arc##*:} --reference reports/sky130hd/duty_time_$(1).csv --duty 0.5 \
	    --time 1e8 $(4) || exit 1; done; \
	else grep -q "^omitted:tt:sky130_fd_sc_hd__$(1):" signoff/pending || \
	  { echo "sky130_fd_sc_hd__$(1) is missing from the tt_aged library and no pending row leaves it out"; exit 1; }; \
	  echo "liberty ageing: sky130_fd_sc_hd__$(1) is left out of tt_aged, as signoff/pending lists it"; fi
endef

# project checks that signoff does not make: shift tables, chi-square p-value, time step of every arc, unseen points,
# the ramp-end knots, DF and time on every arc, Monte Carlo sigma, the ageing and sigma that OpenSTA reads from the
# written libraries and its POCV path sigma
checks: build
	mkdir -p build/checks
	$(PYTHON) scripts/check_shift_table.py --jiwear $(BUILD)/jiwear --cell sky130_fd_sc_hd__nand3_2 --work build/checks/shift_table
	$(PYTHON) scripts/check_shift_table.py --jiwear $(BUILD)/jiwear --kit kits/sg13g2.toml --cell sg13g2_nor2_1 \
	  --work build/checks/shift_table_sg13g2
	$(BUILD)/jiwear sample --length 150 --width 1000 --duty 0.5 --time 1e8 --count 10000 --seed 11 \
	  --chi-json build/checks/chi_square_nand3_2_pullup.json
	$(PYTHON) scripts/chi_square_reference.py build/checks/chi_square_nand3_2_pullup.json
	$(BUILD)/jiwear step-check --kit kits/sky130hd.toml --corner tt --workers $(WORKERS)
	$(BUILD)/jiwear unseen --kit kits/sky130hd.toml --corner tt --points 6 --seed 20261219 \
	  --csv reports/sky130hd/unseen_points.csv --pending signoff/pending --workers $(WORKERS)
	$(PYTHON) scripts/plot_errors.py reports/sky130hd/unseen_points.csv --out reports/sky130hd/errors.png --title sky130hd
	$(BUILD)/jiwear knot-check --kit kits/sky130hd.toml --corner tt --cell sky130_fd_sc_hd__inv_1 --arc A:Y \
	  --csv reports/sky130hd/knot_check.csv --workers $(WORKERS)
	$(call duty_time_cell,nand3_2,--arc A:Y --arc B:Y --arc C:Y)
	$(call duty_time_cell,o21ai_1,--arc A1:Y --arc A2:Y --arc B1:Y)
	$(call duty_time_cell,inv_1,--arc A:Y)
	$(call duty_time_cell,nand2_1,--arc A:Y --arc B:Y)
	$(call duty_time_cell,buf_8,--arc A:X)
	$(call duty_time_cell,mux2i_1,--arc A0:Y --arc A1:Y --arc 'S:Y:!A0&A1' --arc 'S:Y:A0&!A1')
	$(BUILD)/jiwear monte-carlo --kit kits/sky130hd.toml --corner tt --arc sky130_fd_sc_hd__nand3_2:A:Y \
	  --arc sky130_fd_sc_hd__o21ai_1:A1:Y --arc 'sky130_fd_sc_hd__mux2i_1:S:Y:!A0&A1' --samples 100 --seed 20261219 --duty 0.5 --time 1e8 \
	  --csv reports/sky130hd/monte_carlo.csv --workers $(WORKERS)
	$(call liberty_ageing_cell,nand3_2,A B C Y,A:Y B:Y C:Y,--monte-carlo reports/sky130hd/monte_carlo.csv)
	$(call liberty_ageing_cell,o21ai_1,A1 A2 B1 Y,A1:Y A2:Y B1:Y)
	$(call liberty_ageing_cell,inv_1,A Y,A:Y)
	$(call liberty_ageing_cell,nand2_1,A B Y,A:Y B:Y)
	$(call liberty_ageing_cell,buf_8,A X,A:X)
	$(call liberty_ageing_cell,mux2i_1,A0 A1 S Y,A0:Y A1:Y)
	# the POCV chain of nand3_2 in tt, and of inv_1 in both libraries, because tt_aged leaves nand3_2 out while
	# signoff/pending lists it
	$(PYTHON) scripts/check_pocv_chain.py --liberty build/lib/tt/jiwear_sky130hd_tt.lib \
	  --cell sky130_fd_sc_hd__nand3_2 --related A --output Y --side B=1 --side C=1 --slew 0.1 --load 0.02
	for corner in tt tt_aged; do $(PYTHON) scripts/check_pocv_chain.py --liberty build/lib/$$corner/jiwear_sky130hd_$$corner.lib \
	  --cell sky130_fd_sc_hd__inv_1 --related A --output Y --slew 0.1 --load 0.02 || exit 1; done
	# Yosys stops with "ABC failed with status B" on a library without a buffer, so tt_aged is mapped while it holds
	# buf_8, and stands in signoff/pending as check:smoke-map-tt_aged while a row leaves buf_8 out
	if grep -q "cell (sky130_fd_sc_hd__buf_8)" build/lib/tt_aged/jiwear_sky130hd_tt_aged.lib; then \
	  $(PYTHON) scripts/smoke_map.py --liberty build/lib/tt/jiwear_sky130hd_tt.lib \
	    --liberty build/lib/tt_aged/jiwear_sky130hd_tt_aged.lib --out build/checks/smoke; \
	else grep -q "^check:smoke-map-tt_aged " signoff/pending || \
	  { echo "tt_aged holds no buffer and signoff/pending has no check:smoke-map-tt_aged row"; exit 1; }; \
	  echo "smoke map: tt_aged holds no buffer, so it is not mapped (check:smoke-map-tt_aged in signoff/pending)"; \
	  $(PYTHON) scripts/smoke_map.py --liberty build/lib/tt/jiwear_sky130hd_tt.lib --out build/checks/smoke; fi
	for corner in tt tt_aged; do if grep -q "cell (sky130_fd_sc_hd__mux2i_1)" build/lib/$$corner/jiwear_sky130hd_$$corner.lib; \
	  then $(PYTHON) scripts/check_non_unate.py --liberty build/lib/$$corner/jiwear_sky130hd_$$corner.lib \
	  --cell sky130_fd_sc_hd__mux2i_1 --related S --output Y --slew 0.1 --load 0.005 || exit 1; \
	  else echo "non-unate check: mux2i_1 is left out of $$corner, as signoff/pending lists it"; fi; done

signoff:
	for kit in $(KITS); do signoff run signoff/$$kit.toml || exit 1; done

# copy the built libraries over the committed samples
samples:
	for kit in $(KITS); do for lib in build/lib/*/jiwear_$${kit}_*.lib; do \
	  mkdir -p lib/$$kit && cp $$lib lib/$$kit/; done; done

clean:
	rm -rf build
