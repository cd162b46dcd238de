# jiwear build, characterisation and tests

KITS := sky130hd
BUILD := build/cmake
PYTHON := .venv/bin/python
WORKERS ?= $(shell nproc)

.PHONY: all deps build libs devices test checks signoff samples clean

all: libs

deps: build/.deps

build/.deps: scripts/install_deps.sh requirements.txt
	bash scripts/install_deps.sh
	mkdir -p build && touch $@

build: deps
	cmake -S . -B $(BUILD) -DCMAKE_BUILD_TYPE=Release > /dev/null
	cmake --build $(BUILD) -j $(WORKERS)

libs: build
	for kit in $(KITS); do JIWEAR=$(BUILD)/jiwear PYTHON=$(PYTHON) WORKERS=$(WORKERS) bash scripts/build_libs.sh $$kit || exit 1; done

test: build
	cd $(BUILD) && ctest --output-on-failure -j $(WORKERS)
	JIWEAR=$(BUILD)/jiwear $(PYTHON) -m pytest -v tests/python

# alpha-power fits of every device flavour and size that the configured cells use
DEVICE_CORNERS := sky130hd:tt sg13g2:typ
devices: build
	for kit in $(sort $(foreach pair,$(DEVICE_CORNERS),$(firstword $(subst :, ,$(pair))))); do \
	  PYTHON=$(PYTHON) bash scripts/extract_cells.sh $$kit || exit 1; done
	for pair in $(DEVICE_CORNERS); do kit=$${pair%%:*}; corner=$${pair##*:}; \
	  $(BUILD)/jiwear devices --kit kits/$$kit.toml --corner $$corner --out build/devices/$${kit}_$$corner.json \
	    --workers $(WORKERS) || exit 1; done
	$(PYTHON) scripts/report_devices.py --out reports/devices.md $(foreach pair,$(DEVICE_CORNERS),build/devices/$(subst :,_,$(pair)).json)

# project checks that signoff does not make: the shift table and the chi-square p-value
checks: build
	mkdir -p build/checks
	$(PYTHON) scripts/check_shift_table.py --jiwear $(BUILD)/jiwear --cell sky130_fd_sc_hd__nand3_2 --work build/checks/shift_table
	$(PYTHON) scripts/check_shift_table.py --jiwear $(BUILD)/jiwear --kit kits/sg13g2.toml --cell sg13g2_nor2_1 \
	  --work build/checks/shift_table_sg13g2
	$(BUILD)/jiwear sample --length 150 --width 1000 --duty 0.5 --time 1e8 --count 10000 --seed 11 \
	  --chi-json build/checks/chi_square_nand3_2_pullup.json
	$(PYTHON) scripts/chi_square_reference.py build/checks/chi_square_nand3_2_pullup.json

signoff:
	for kit in $(KITS); do signoff run signoff/$$kit.toml || exit 1; done

# copy the built libraries over the committed samples
samples:
	for kit in $(KITS); do for lib in build/lib/*/jiwear_$${kit}_*.lib; do \
	  mkdir -p lib/$$kit && cp $$lib lib/$$kit/; done; done

clean:
	rm -rf build
