# Coord make targets

PYTHON ?= python3
CONFIG := signoff/coord.toml

.PHONY: all setup typical test sweep sizes signoff clean

all: typical

# install the Python side
setup:
	$(PYTHON) -m pip install -q -r requirements.txt
	$(PYTHON) -m pip install -q -e .

# whole detector at typical, both ranges
typical:
	signoff sim $(CONFIG) conformance_low --corner tt
	signoff sim $(CONFIG) conformance_high --corner tt
	$(PYTHON) scripts/transfer.py doc/transfer.png

test:
	$(PYTHON) -m pytest -q tests

# gm/ID tables and device sizes
sweep: build/sweep/summary.csv

build/sweep/summary.csv: scripts/sweep.py
	$(PYTHON) scripts/sweep.py

sizes: build/sweep/summary.csv scripts/targets.csv
	$(PYTHON) scripts/size.py

signoff:
	signoff run $(CONFIG)

clean:
	rm -rf build
