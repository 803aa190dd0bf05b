# riesel-guard

PYTHON ?= python3
CONFIG ?= signoff/riesel_guard.toml
CORNER ?= tt

.PHONY: all tables sizing test signoff sim clean

all: sizing

# Kit tables from ngspice, one file a corner
tables:
	$(PYTHON) tools/kit_tables.py --out build/tables

# First-cut sizes from the committed tables
sizing:
	$(PYTHON) tools/sizing.py --tables tables

test:
	$(PYTHON) -m pytest -v tests

signoff:
	signoff run $(CONFIG)

# One bench at one corner: make sim BENCH=sp CORNER=tt
sim:
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

clean:
	rm -rf build
