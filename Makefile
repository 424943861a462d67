# Coord make targets

PYTHON ?= python3
CONFIG := signoff/coord.toml
STAMP := build/python.stamp

.PHONY: all typical test sweep sizes layout signoff clean

all: typical

# Python packages, installed once before the first job that needs them
$(STAMP): requirements.txt
	$(PYTHON) -m pip install -q --disable-pip-version-check -r requirements.txt
	mkdir -p build && touch $@

# whole detector at typical, both ranges
typical: $(STAMP)
	signoff sim $(CONFIG) conformance_low --corner tt
	signoff sim $(CONFIG) conformance_high --corner tt
	$(PYTHON) -m scripts.transfer doc/transfer.png

test: $(STAMP)
	$(PYTHON) -m pytest -q tests

# gm/ID tables and device sizes
sweep: build/sweep/summary.csv

build/sweep/summary.csv: scripts/sweep.py $(STAMP)
	$(PYTHON) -m scripts.sweep

sizes: build/sweep/summary.csv scripts/targets.csv
	$(PYTHON) -m scripts.size

# drawn core and its picture
layout: $(STAMP)
	$(PYTHON) layout/coord_core.py --out build/gds

doc/coord_core_layout.png: $(STAMP)
	$(PYTHON) layout/coord_core.py --out build/gds --picture $@

signoff: $(STAMP) layout
	signoff run signoff/coord_core.toml
	signoff run $(CONFIG)

clean:
	rm -rf build
