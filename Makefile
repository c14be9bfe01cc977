SIGNOFF ?= signoff
CONFIG := signoff/bilt.toml
PYTHON ?= python3

.PHONY: all check pytest signoff capture ports crossings layout layout-png clean

all: check

# CI
check: pytest layout signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff:
	$(SIGNOFF) run $(CONFIG)

# DESIGN RUNS
capture:
	$(SIGNOFF) sim $(CONFIG) capture --corner tt --samples 0

ports:
	for corner in ss_cold tt ff_cold; do \
		$(SIGNOFF) sim $(CONFIG) ports --corner $$corner --samples 0 || exit 1; \
	done

# LAYOUT
# The drawn core, Magic's extraction of it and the netlist with the tub diodes, all in build/layout.
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

layout:
	mkdir -p build/layout
	cd build/layout && $(MAGIC) ../../layout/bilt_core.tcl > draw.log 2>&1 && grep -q "Generating output for cell bilt_core" draw.log
	cd build/layout && $(MAGIC) ../../layout/extract.tcl > extract.log 2>&1 && grep -q "exttospice finished" extract.log
	$(PYTHON) layout/tub_diodes.py build/layout/bilt_core.gds build/layout/bilt_core.tubs \
		build/layout/bilt_core.magic.spice build/layout/bilt_core.spice

layout-png: layout
	klayout -zz -rd gds=build/layout/bilt_core.gds -rd png=doc/layout.png -r layout/plot.py

clean:
	rm -rf build .pytest_cache
