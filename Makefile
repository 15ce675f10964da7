# Build, test and sign-off of quickreceiver_cells

PYTHON ?= python3
SIZING_JOBS ?= 2
export SIZING_JOBS

CELLS := box_tia
CONFIGS := primitives box_tia

# The sizing simulates the netlist of the box TIA as drawn, so it depends on the drawing code too.
SIZING_SOURCES := $(filter-out quickreceiver/build.py quickreceiver/cells/primitives.py,\
	$(wildcard quickreceiver/*.py quickreceiver/*/*.py))

.PHONY: all build signoff test clean

all: build signoff

build: build/sizes.json
	$(PYTHON) -m quickreceiver.build --sizes build/sizes.json --out build --cells $(CELLS)
	$(PYTHON) -m quickreceiver.cells.primitives --out build

build/sizes.json: $(SIZING_SOURCES)
	mkdir -p build
	$(PYTHON) -m quickreceiver.sizing --out build

# Every configuration runs even after one fails, and the target fails at the end if any did.
signoff:
	@command -v signoff >/dev/null || { echo "signoff is not on PATH; it is the project's sign-off command" >&2; exit 127; }
	@status=0; \
	for config in $(CONFIGS); do \
		echo "signoff run signoff/$$config.toml"; \
		signoff run signoff/$$config.toml || status=1; \
	done; \
	exit $$status

test: build
	$(PYTHON) -m pytest -q tests
	$(MAKE) signoff

clean:
	rm -rf build
