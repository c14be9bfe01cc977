SIGNOFF ?= signoff
CONFIG := signoff/bilt.toml
PYTHON ?= python3

.PHONY: all check pytest signoff capture ports ets frequencies loop-plot crossings layout layout-png clean

all: check

# CI
check: pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

# Every configuration in signoff/ runs, and a failure of one fails the target after the rest.
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

signoff: layout
	status=0; for config in $(CONFIGS); do $(SIGNOFF) run $$config || status=1; done; exit $$status

# DESIGN RUNS
capture: layout
	$(SIGNOFF) sim $(CONFIG) capture --corner tt --samples 0

ports: layout
	for corner in ss_cold tt ff_cold; do \
		$(SIGNOFF) sim $(CONFIG) ports --corner $$corner --samples 0 || exit 1; \
	done

# EQUIVALENT TIME
# The model's and the transistors' reconstruction of the Gaussian edge at tt, and its plot.
ets: layout
	$(SIGNOFF) sim ets/bilt.toml ets --corner tt --samples 0
	cp build/signoff/bilt_ets.sim.ets/spec/ets/tt/ets_edge.png doc/ets_edge.png

# SNDR AGAINST FREQUENCY
# The model's curve and transistor captures at three input frequencies at tt, and its plot.
frequencies: layout
	$(SIGNOFF) sim ets/bilt.toml frequencies --corner tt --samples 0
	cp build/signoff/bilt_ets.sim.frequencies/spec/frequencies/tt/sndr_frequency.png doc/sndr_frequency.png

# LOOP GAIN
loop-plot: layout
	$(SIGNOFF) sim ets/bilt.toml loop_plot --corner tt --samples 0
	cp build/signoff/bilt_ets.sim.loop_plot/spec/loop_plot/tt/loop.png doc/loop_tt.png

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

# CROSSINGS
# Each block's shortest bench at the corners that CI leaves out, once before the corners count as
# closed. Benches run side by side (make -j4 crossings) and the corners one after another, because
# a bench's run folder is shared by its corners.
CROSSING_CORNERS := ff_hot_low ff_hot_high ss_low_rc ff_high_rc
CROSSING_BENCHES := clocks core loop startup

crossings: $(CROSSING_BENCHES:%=build/crossings/%.txt)

build/crossings/%.txt: FORCE
	mkdir -p build/crossings
	rm -f $@.part
	for corner in $(CROSSING_CORNERS); do \
		$(SIGNOFF) sim crossings/bilt.toml $* --corner $$corner --samples 0 >> $@.part 2>&1 || echo "$* $$corner: run failed" >> $@.part; \
	done
	mv $@.part $@

FORCE:

clean:
	rm -rf build .pytest_cache
