PYTHON ?= python3
CONFIGS := $(wildcard signoff/*.toml)
SIGNOFF_CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
BENCH ?= ac
CORNER ?= typical

.PHONY: all cells test pytest signoff sim clean

all: test

# GENERATED NETLISTS
cells: cells/integrator_1.spice cells/integrator_2.spice cells/integrator_3.spice

cells/integrator_%.spice: scripts/gen_integrators.py
	$(PYTHON) scripts/gen_integrators.py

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

clean:
	rm -rf build
