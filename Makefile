# riesel-guard

PYTHON ?= python3
CONFIG ?= signoff/riesel_guard.toml
CORNER ?= tt

.PHONY: all tables sizing wells test signoff sim clean

all: tables wells sizing

# Kit tables from ngspice, one file a corner; the committed copy in tables/ must match
tables:
	$(PYTHON) tools/kit_tables.py --out build/tables

# Well-diode settings of the transient benches; the committed copies in benches/ must match
wells:
	mkdir -p build
	$(PYTHON) benches/wells.py > build/wells.inc
	$(PYTHON) benches/wells.py --top detector --instance xstring > build/wells_string.inc

# First-cut sizes from the committed tables
sizing:
	$(PYTHON) tools/sizing.py --tables tables

# Zap bound of the RX arm per corner and candidate: a design print, left out of all
.PHONY: bound
bound:
	$(PYTHON) tools/bound.py --tables tables --netlists ip

test:
	$(PYTHON) -m pytest -v tests

signoff:
	signoff run $(CONFIG)

# One bench at one corner: make sim BENCH=sp CORNER=tt
sim:
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

clean:
	rm -rf build
