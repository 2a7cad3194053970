PYTHON ?= python3
CONFIGS := $(wildcard signoff/*.toml)
SIGNOFF_CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
BENCH ?= ac
CORNER ?= typical

.PHONY: all cells test pytest signoff sim crossings clean

all: test

# GENERATED NETLISTS
cells: cells/integrator_1.spice cells/integrator_2.spice cells/integrator_3.spice \
       cells/moccii_input.spice cells/moccii_feedback.spice

cells/integrator_%.spice: scripts/gen_integrators.py
	$(PYTHON) scripts/gen_integrators.py

cells/moccii_input.spice cells/moccii_feedback.spice: scripts/gen_conveyors.py cells/moccii.spice
	$(PYTHON) scripts/gen_conveyors.py

# TESTS AND SIGN-OFF
pytest:
	$(PYTHON) -m pytest -q tests

signoff: cells
	@for config in $(SIGNOFF_CONFIGS); do \
	  echo "signoff run $$config"; \
	  signoff run $$config || exit 1; \
	done

test: pytest signoff

# ONE BENCH AT ONE CORNER, WHILE DESIGNING
sim: cells
	signoff sim signoff/hammer_pole.toml $(BENCH) --corner $(CORNER)

# CROSSINGS OF THE RANGES, OUTSIDE CI
CROSSING_CORNERS := ss_hot ff_cold_low fast_hot_low sf fs ss_low_passives ff_high_passives
CROSSING_BENCHES := moccii_window startup ac agnd trim

crossings: cells
	@mkdir -p build
	@for corner in $(CROSSING_CORNERS); do for bench in $(CROSSING_BENCHES); do \
	  signoff sim crossings/hammer_pole_crossings.toml $$bench --corner $$corner 2>&1 | grep -v '^Not a sign-off'; \
	done; done | tee build/crossings.log

clean:
	rm -rf build
