# =============================================================================
# Makefile  benches, tests and sign-off of nisko-phase
# =============================================================================

PYTHON  ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCH   ?= whole
CORNER  ?= tt
SIM_LOG  = build/signoff/pi.sim.$(BENCH)/spec/$(BENCH)/$(CORNER)/post.log

.PHONY: sim bench step test pytest signoff stimuli deps clean

# -----------------------------------------------------------------------------
# Simulation
# -----------------------------------------------------------------------------

sim: BENCH = whole
sim: bench
	@grep -h "phase of code" $(SIM_LOG)

bench: deps stimuli
	signoff sim signoff/pi.toml $(BENCH) --corner $(CORNER)

stimuli:
	$(PYTHON) tools/schedule.py

# settling after the largest code steps, a datasheet figure outside CI
step:
	@for corner in tt ss_cold ss_hot ff_cold; do \
	    signoff sim signoff/pi.toml step --corner $$corner || exit 1; \
	done

# -----------------------------------------------------------------------------
# Tests and sign-off
# -----------------------------------------------------------------------------

test: deps pytest signoff

deps:
	$(PYTHON) -m pip install --no-cache-dir -q --disable-pip-version-check -r requirements.txt

pytest:
	$(PYTHON) -m pytest -q tests

signoff:
	@for config in $(CONFIGS); do \
	    echo "== signoff run $$config"; \
	    signoff run $$config || exit 1; \
	done

clean:
	rm -rf build
