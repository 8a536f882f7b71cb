# =============================================================================
# Makefile  benches, tests and sign-off of nisko-phase
# =============================================================================

PYTHON  ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCH   ?= whole
CORNER  ?= tt
SIM_LOG  = build/signoff/pi.sim.$(BENCH)/spec/$(BENCH)/$(CORNER)/post.log

MAGICRC  = $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

.PHONY: sim bench step crossings accuracy accuracy-table layout layout-plot extracted test pytest signoff stimuli deps clean

# -----------------------------------------------------------------------------
# Simulation
# -----------------------------------------------------------------------------

sim: BENCH = whole
sim: bench
	@grep -h "^code " $(SIM_LOG)

bench: deps stimuli extracted
	signoff sim signoff/pi.toml $(BENCH) --corner $(CORNER)

stimuli:
	$(PYTHON) tools/schedule.py

# settling after the largest code steps, a datasheet figure outside CI
step: extracted
	@for corner in tt ss_cold ss_hot ff_cold; do \
	    signoff sim signoff/pi.toml step --corner $$corner || exit 1; \
	done

# Crossed corners, outside CI: the shortest bench of each block at the five
# corners of crossings/crossed.toml, with their figures in
# build/crossings/spec/table.md.
CROSSED_CORNERS = ss_cold_fastpass,ff_hot_low,sf,fs,tt_hot_high
CROSSED_BENCHES = dac_dc stability loads d2s_delay

crossings: deps stimuli extracted
	signoff sim crossings/crossed.toml $(CROSSED_BENCHES) --corner $(CROSSED_CORNERS) \
	    -j 8 --out build/crossings

# -----------------------------------------------------------------------------
# Transient accuracy
# -----------------------------------------------------------------------------
# The whole chain at codes 0, 64 and 127 and tt, the hand-run bench accuracy
# with a 90-minute limit, under each candidate setting and under the
# reference at a 0.125 ps step. A 0.25 ps run at the configuration's reltol
# of 1e-4 is itself about 0.1 LSB off at code 0, so it is a candidate here
# (failure note 4.9). Parameters of one candidate are joined by '+'.
# Neither reltol nor the method is a candidate: the .option line of [spice]
# in signoff/pi.toml comes first in a run and wins over a deck's, and the
# control block of the stimulus sets the method.

ACCURACY_DIR        = build/accuracy
ACCURACY_REFERENCE  = tmax_ps=0.125
ACCURACY_CANDIDATES = tmax_ps=0.25 tmax_ps=1 tmax_ps=2

accuracy: deps stimuli extracted
	@for setting in $(ACCURACY_REFERENCE) $(ACCURACY_CANDIDATES); do \
	    at=$$(echo $$setting | tr '+' ' ' | sed 's/[^ ]*/--at &/g'); \
	    signoff sim signoff/pi.toml accuracy --corner tt $$at \
	        --out $(ACCURACY_DIR)/$$setting > /dev/null; \
	done
	@$(MAKE) --no-print-directory accuracy-table

# The table alone, from runs already in ACCURACY_DIR
accuracy-table:
	@for setting in $(ACCURACY_REFERENCE) $(ACCURACY_CANDIDATES); do \
	    echo "== $$setting"; \
	    $(PYTHON) tools/phase.py accuracy --vdd 1.2 --dir $(ACCURACY_DIR)/$$setting/spec/accuracy/tt* \
	        --reference $(ACCURACY_DIR)/$(ACCURACY_REFERENCE)/spec/accuracy/tt* | tail -1; \
	done

# -----------------------------------------------------------------------------
# Layout
# -----------------------------------------------------------------------------

layout: build/gds/pi_core.gds

# Magic exits 0 after a script error, so its log is read as well.
build/gds/pi_core.gds: layout/pi_core.tcl
	@mkdir -p build/gds
	@rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/pi_core.tcl > build/pi_core.magic.log 2>&1
	@if grep -q "^Error" build/pi_core.magic.log || ! test -s $@; then \
	    grep -A3 "^Error" build/pi_core.magic.log; rm -f $@; echo "layout/pi_core.tcl failed"; exit 1; fi

# picture of the layout for the docs, committed as doc/pi_core_layout.png
layout-plot: build/gds/pi_core.gds
	klayout -zz -r layout/plot.py -rd gds=build/gds/pi_core.gds -rd out=doc/pi_core_layout.png

# The extracted core with its parallel fingers merged, which ngspice runs
# several times faster than Magic's netlist of single fingers. Both
# configurations simulate it, and signoff names its nets after the schematic.
CORE_SCHEMATIC = circuits/pi_core.sp circuits/pi_dac.sp circuits/pi_dac_cell.sp \
                 circuits/pi_dac_driver.sp circuits/pi_interp.sp

extracted: build/extracted/pi_core_merged.spice

build/extracted/pi_core_merged.spice: build/gds/pi_core.gds $(CORE_SCHEMATIC) tools/fingers.py
	signoff extract -D merged= signoff/pi_core.toml pi_core
	$(PYTHON) tools/fingers.py build/extracted/pi_core.spice $@

# -----------------------------------------------------------------------------
# Tests and sign-off
# -----------------------------------------------------------------------------

test: deps pytest layout extracted signoff

deps:
	$(PYTHON) -m pip install --no-cache-dir -q --disable-pip-version-check -r requirements.txt

pytest:
	$(PYTHON) -m pytest -q tests

signoff: extracted
	@for config in $(CONFIGS); do \
	    echo "== signoff run $$config"; \
	    signoff run $$config || exit 1; \
	done

clean:
	rm -rf build
