# jiwear build, characterisation and tests

KITS := sky130hd
BUILD := build/cmake
PYTHON := .venv/bin/python
WORKERS ?= $(shell nproc)

.PHONY: all deps build libs test signoff samples clean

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
	$(PYTHON) -m pytest -v tests/python

signoff:
	for kit in $(KITS); do signoff run signoff/$$kit.toml || exit 1; done

# copy the built libraries over the committed samples
samples:
	for kit in $(KITS); do for lib in build/lib/*/jiwear_$${kit}_*.lib; do \
	  mkdir -p lib/$$kit && cp $$lib lib/$$kit/; done; done

clean:
	rm -rf build
