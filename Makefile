# Build, test and sign-off of quickreceiver_cells

PYTHON ?= python3
SIZING_JOBS ?= 2
export SIZING_JOBS

CELLS := box_tia
SOURCES := $(wildcard quickreceiver/*.py quickreceiver/cells/*.py)

.PHONY: all build signoff test clean

all: build signoff

build: build/sizes.json
	$(PYTHON) -m quickreceiver.build --sizes build/sizes.json --out build --cells $(CELLS)

build/sizes.json: $(wildcard quickreceiver/sizing/*.py) quickreceiver/spice.py
	mkdir -p build
	$(PYTHON) -m quickreceiver.sizing --out build

signoff:
	@command -v signoff >/dev/null || { echo "signoff is not on PATH; it is the project's sign-off command" >&2; exit 127; }
	signoff run signoff/box_tia.toml

test: build
	$(PYTHON) -m pytest -q tests
	$(MAKE) signoff

clean:
	rm -rf build
