# riesel-guard

PYTHON ?= python3
CONFIG ?= signoff/riesel_guard.toml
CORNER ?= tt

.PHONY: all tables sizing wells layout test signoff sim clean

all: tables wells sizing layout

# Kit tables from ngspice, one file a corner; the committed copy in tables/ must match
tables:
	$(PYTHON) tools/kit_tables.py --out build/tables

# Well-diode settings of the transient benches; the committed copies in benches/ must match
wells:
	mkdir -p build
	$(PYTHON) benches/wells.py > build/wells.inc
	$(PYTHON) benches/wells.py --top detector --instance xstring > build/wells_string.inc
	$(PYTHON) benches/wells.py --top rx_core rx_core rx_core tx_series tx_series tx_shunt tx_shunt \
		--instance xrxs xrxr xrsh xtxs xtxr xtsh xtshon > build/wells_arms.inc

# RX core layout and the schematic that LVS compares, both from the core's schematic,
# then Magic's extraction and the netlist that the switch simulates
CORE ?= ip/rx_core.spice ip/detector.spice
MAGICRC ?= $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

layout:
	$(PYTHON) layout/netlist.py --netlist $(CORE) --out build/layout/rx_core_lvs.spice
	$(PYTHON) layout/rx_core.py --netlist $(CORE) --out build/layout/rx_core.gds
	mkdir -p build/layout/magic
	cd build/layout/magic && magic -dnull -noconsole -rcfile $(MAGICRC) ../../../layout/extract.tcl > extract.log 2>&1
	grep -q "exttospice finished" build/layout/magic/extract.log
	$(PYTHON) layout/extracted.py --magic build/layout/magic/rx_core_magic.spice \
		--netlist $(CORE) --out build/layout/rx_core_extracted.spice

# Wiring drop of the zap path: Magic's extraction with wire resistance against the netlist
# that the switch simulates; a design print, left out of all
.PHONY: metal
metal: layout
	signoff extract signoff/rx_core.toml rx_core --to build/extracted
	$(PYTHON) tools/metal_drop.py --rc build/extracted/rx_core.spice \
		--c build/layout/rx_core_extracted.spice

# Effective antenna capacitance of the schematic and of the drawn core, both modes and bands:
# sp runs of both configurations, then the difference; a design print, left out of all.
# signoff sim exits non-zero on a missed row; the script fails on any run that is missing.
.PHONY: capacitance
capacitance: layout
	-signoff sim signoff/riesel_guard.toml sp --corner $(CORNER) --out build/sim/capacitance_schematic
	-signoff sim doc/extracted.toml sp --corner $(CORNER) --out build/sim/capacitance_drawn
	$(PYTHON) tools/antenna_cap.py --schematic build/sim/capacitance_schematic/spec/sp/$(CORNER) \
		--drawn build/sim/capacitance_drawn/spec/sp/$(CORNER)

# First-cut sizes from the committed tables
sizing:
	$(PYTHON) tools/sizing.py --tables tables

# Zap bound of the RX arm per corner and candidate against the esd and sp figures of a sign-off
# run (make signoff first): a design print, left out of all
RUN ?= build/signoff/riesel_guard
.PHONY: bound
bound:
	$(PYTHON) tools/bound.py --tables tables --netlists ip --run $(RUN)

test:
	$(PYTHON) -m pytest -v tests

signoff:
	signoff run $(CONFIG)

# The zap powered in RX mode, TX on 50 ohm: a recorded run, left out of the sign-off
.PHONY: zaprx
zaprx:
	signoff sim $(CONFIG) zaptx --corner $(CORNER) --at txmode=0 --out build/zaprx/$(CORNER)

# One bench at one corner: make sim BENCH=sp CORNER=tt
sim:
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

clean:
	rm -rf build
