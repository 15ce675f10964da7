# Build, test and sign-off of quickreceiver_cells

PYTHON ?= python3
SIZING_JOBS ?= 2
export SIZING_JOBS

CELLS := box_tia tia_single
CONFIGS := primitives box_tia

# The sizing simulates the netlist of the box TIA as drawn, so it depends on the drawing code too.
SIZING_SOURCES := $(filter-out quickreceiver/build.py quickreceiver/cells/primitives.py quickreceiver/mirror.py quickreceiver/studies/% quickreceiver/checks/% \
	quickreceiver/cells/photocurrent.py quickreceiver/sizing/photocurrent.py,\
	$(wildcard quickreceiver/*.py quickreceiver/*/*.py))

# The res_* and cap_* test cells hold no transistor, which the guard-ring check fails, so they are left out.
GUARDED := box_tia tia_single $(sort $(shell grep -oE 'prim_([np]fet|group|mirror)_[a-z0-9_]*' signoff/primitives.toml))

# Every group and mirror test cell, read back from its GDS against the patterns that the build declared beside it
MATCHED := $(sort $(shell grep -oE 'prim_(group|mirror)_[a-z0-9_]*' signoff/primitives.toml))

.PHONY: all build signoff check-guard check-pattern prediction resistance supply photocurrent test clean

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

check-guard:
	@test -n "$(filter prim_%,$(GUARDED))" || { echo "no prim_nfet_*, prim_pfet_*, prim_group_* or prim_mirror_* cell found in signoff/primitives.toml" >&2; exit 1; }
	$(PYTHON) -m quickreceiver.checks.guard_ring $(GUARDED:%=build/gds/%.gds)

# Every cell is checked even after one fails, and the target fails at the end if any did.
check-pattern:
	@test -n "$(MATCHED)" || { echo "no prim_group_* or prim_mirror_* cell found in signoff/primitives.toml" >&2; exit 1; }
	@status=0; \
	for cell in $(MATCHED); do \
		$(PYTHON) -m quickreceiver.checks.pattern build/gds/$$cell.gds --expect build/gds/$$cell.pattern.json || status=1; \
	done; \
	exit $$status

# The sizing's predictions against the box TIA's last sign-off run, at the seven corners with typical passives.
# The model holds typical passives, so the sign-off's passive corners are left out.
PREDICTED := tt tt_cold tt_hot ss_cold ss_hot ff_cold ff_hot
prediction:
	$(PYTHON) -m quickreceiver.sizing.prediction build/sizes.json build/signoff/box_tia/spec/values.csv $(addprefix --corner ,$(PREDICTED))

# Wiring resistance from each pin of the box TIA to its device terminals, on the netlist extracted with R and C
resistance: build
	signoff extract signoff/box_tia.toml box_tia
	set -o pipefail; $(PYTHON) -m quickreceiver.studies.resistance build/extracted/box_tia.spice --schematic build/spice/box_tia.spice | tee build/resistance.md

# Supply ripple at tt through a package model, with and without the decoupling array
# The recipe sets pipefail, because tee would otherwise hide a failed study.
supply: build/sizes.json
	set -o pipefail; $(PYTHON) -m quickreceiver.studies.supply --sizes build/sizes.json --out build/supply | tee build/supply.md

# The photocurrent sizing reads the box TIA's schematic netlist, so that netlist is rebuilt when it is stale.
build/spice/box_tia.spice: build/sizes.json quickreceiver/build.py $(SIZING_SOURCES)
	$(PYTHON) -m quickreceiver.build --sizes build/sizes.json --out build --cells $(CELLS)

# The photocurrent loop, sized on the schematic box TIA at the sign-off's corners; it is not part of the build yet.
photocurrent: build/sizes.json build/spice/box_tia.spice
	set -o pipefail; $(PYTHON) -m quickreceiver.sizing.photocurrent --sizes build/sizes.json --out build/photocurrent | tee build/photocurrent.txt

test: build
	$(PYTHON) -m pytest -q tests
	$(MAKE) check-guard
	$(MAKE) check-pattern
	$(MAKE) signoff
	$(MAKE) prediction

clean:
	rm -rf build
