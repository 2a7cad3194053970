SHELL := bash
PYTHON ?= python3
PYTHON_EXE ?= /opt/eda/bin/python3
CONFIGS := $(wildcard signoff/*.toml)
SIGNOFF_CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all setup cells layout leaf-layout extracted leaf-extracted wiring plots test pytest signoff sim crossings tied offset-300 model-records datasheet clean

all: test

# PYTHON PACKAGES
setup:
	$(PYTHON) -m pip install -q --no-cache-dir --root-user-action=ignore -r requirements.txt

# GENERATED NETLISTS
cells: cells/integrator_1.spice cells/integrator_2.spice cells/integrator_3.spice \
       cells/moccii_input.spice cells/moccii_feedback.spice

# Grouped targets (&:), so that make -j runs each generator once.
cells/integrator_1.spice cells/integrator_2.spice cells/integrator_3.spice &: scripts/gen_integrators.py scripts/drawn_finger.py
	$(PYTHON) scripts/gen_integrators.py

cells/moccii_input.spice cells/moccii_feedback.spice cells/moccii_tap.spice cells/moccii_lowpass.spice &: scripts/gen_conveyors.py scripts/drawn_finger.py cells/moccii.spice
	$(PYTHON) scripts/gen_conveyors.py

# LAYOUT (klayout.db, so the Python that carries the klayout module)
LEAF_GDS := build/gds/integrator_1.gds build/gds/integrator_2.gds build/gds/integrator_3.gds build/gds/agnd.gds \
            build/gds/bias.gds build/gds/moccii.gds build/gds/moccii_input.gds build/gds/moccii_tap.gds build/gds/moccii_lowpass.gds

layout: leaf-layout build/gds/hammer_pole.gds

# The leaves alone, for the filter's configuration, whose planted faults redraw leaves that the
# macro's fixed floor plan is not drawn for
leaf-layout: $(LEAF_GDS)

build/gds/integrator_1.gds: layout/integrator_1.py layout/integrator.py layout/bank.py layout/conveyor.py layout/devices.py \
                            cells/integrator_1.spice cells/moccii_feedback.spice cells/res_50k.spice
	$(PYTHON_EXE) layout/integrator_1.py

build/gds/integrator_2.gds: layout/integrator_2.py layout/integrator.py layout/bank.py layout/conveyor.py layout/devices.py \
                            cells/integrator_2.spice cells/moccii_feedback.spice cells/res_50k.spice
	$(PYTHON_EXE) layout/integrator_2.py

build/gds/integrator_3.gds: layout/integrator_3.py layout/integrator.py layout/bank.py layout/conveyor.py layout/devices.py \
                            cells/integrator_3.spice cells/moccii_feedback.spice cells/res_50k.spice
	$(PYTHON_EXE) layout/integrator_3.py

build/gds/agnd.gds: layout/agnd.py layout/conveyor.py layout/devices.py cells/agnd.spice
	$(PYTHON_EXE) layout/agnd.py

# One run draws the four conveyors and res_50k, the X load of their window bench.
build/gds/moccii.gds build/gds/moccii_input.gds build/gds/moccii_tap.gds build/gds/moccii_lowpass.gds &: \
        layout/conveyors.py layout/conveyor.py layout/devices.py cells/res_50k.spice \
        cells/moccii.spice cells/moccii_input.spice cells/moccii_tap.spice cells/moccii_lowpass.spice
	$(PYTHON_EXE) layout/conveyors.py

build/gds/bias.gds: layout/bias.py layout/conveyor.py layout/devices.py cells/bias.spice
	$(PYTHON_EXE) layout/bias.py

# The whole filter as one macro, with its LEF abstract; it prints its area and agnd branches.
build/gds/hammer_pole.gds build/lef/hammer_pole.lef &: layout/hammer_pole.py layout/lef.py layout/devices.py \
        cells/hammer_pole.spice $(LEAF_GDS) build/gds/res_50k.gds
	$(PYTHON_EXE) layout/hammer_pole.py

# EXTRACTED AND REDUCED NETLISTS OF THE DRAWN BLOCKS
# Magic's netlist in build/extracted, parallel fingers merged in build/reduced.
DRAWN := moccii moccii_input moccii_tap moccii_lowpass res_50k integrator_1 integrator_2 integrator_3 bias agnd hammer_pole
drawn_config = signoff/$(if $(filter moccii% res_50k,$(1)),conveyors,$(if $(filter hammer_pole,$(1)),hammer_pole_macro,$(1))).toml

extracted: cells layout $(DRAWN:%=build/reduced/%.spice)
leaf-extracted: cells leaf-layout $(filter-out build/reduced/hammer_pole.spice,$(DRAWN:%=build/reduced/%.spice))
.SECONDARY: $(DRAWN:%=build/extracted/%.spice)

build/extracted/%.spice: build/gds/%.gds cells/%.spice
	signoff extract $(call drawn_config,$*) $* $(if $(filter hammer_pole,$*),-D reduced=)

build/reduced/%.spice: build/extracted/%.spice layout/reduce.py
	$(PYTHON) layout/reduce.py $< $@

# Wiring that the macro's top level adds to each net, against the leaves' own extractions
wiring: extracted
	$(PYTHON) layout/wiring.py build/reduced/hammer_pole.spice

# COMMITTED PLOTS (generated; rerun after a change that moves them)
plots: layout
	klayout -zz -r layout/plot.py

# TESTS AND SIGN-OFF
pytest: setup
	$(PYTHON) -m pytest -q tests

# The configurations run side by side, each into its own log, printed in turn when all have ended,
# then each one's wall time and the CPU time of its processes (user and sys).
signoff: setup cells layout extracted
	@mkdir -p build/logs && rm -f build/logs/*.status build/logs/*.time
	@for config in $(SIGNOFF_CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  ( TIMEFORMAT="$$name: %R s wall, %U s user, %S s sys"; \
	    time { signoff run $$config > build/logs/$$name.log 2>&1; echo $$? > build/logs/$$name.status; } \
	  ) 2> build/logs/$$name.time & \
	done; wait; \
	failed=0; \
	for config in $(SIGNOFF_CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  echo "signoff run $$config"; cat build/logs/$$name.log; \
	  [ "$$(cat build/logs/$$name.status 2>/dev/null)" = 0 ] || failed=1; \
	done; \
	echo; echo "Time per configuration (side by side):"; cat build/logs/*.time; \
	exit $$failed

test: setup pytest signoff

# MAIN BENCHES, OR ONE BENCH, AT ONE CORNER WHILE DESIGNING
SIM_BENCHES := ac trim thd power offset noise
BENCH ?=
CORNER ?= typical
SAMPLES ?= 0

# A bench's figure line ("ac typical: name=value, ...", or "agnd typical cpd=2p: ...") becomes
# one "ac.name = value" line each, with the sweep point in parentheses.
FIGURES_AWK = 'index($$0, bench " " corner ":") == 1 || index($$0, bench " " corner " ") == 1 { \
  colon = index($$0, ": "); head = substr($$0, 1, colon - 1); \
  at = substr(head, length(bench " " corner) + 2); \
  count = split(substr($$0, colon + 2), items, ", "); \
  for (i = 1; i <= count; i++) { \
    equal = index(items[i], "="); \
    printf "%s.%s = %s%s\n", bench, substr(items[i], 1, equal - 1), substr(items[i], equal + 1), \
      (at == "" ? "" : " (" at ")"); \
  } \
  found = 1 \
} \
END { exit !found }'

sim: setup cells layout extracted
	@mkdir -p build/sim
	@rm -f build/sim/figures.txt
	@for bench in $(or $(BENCH),$(SIM_BENCHES)); do \
	  echo "signoff sim $$bench --corner $(CORNER) --samples $(SAMPLES)"; \
	  signoff sim signoff/hammer_pole.toml $$bench --corner $(CORNER) --samples $(SAMPLES) \
	    > build/sim/$$bench.log 2>&1 || { cat build/sim/$$bench.log; exit 1; }; \
	  cat build/sim/$$bench.log; \
	  awk -v bench=$$bench -v corner=$(CORNER) $(FIGURES_AWK) build/sim/$$bench.log >> build/sim/figures.txt \
	    || { echo "sim: $$bench printed no figures at $(CORNER)" >&2; exit 1; }; \
	done
	@echo
	@echo "Figures at $(CORNER):"
	@cat build/sim/figures.txt

# CROSSINGS OF THE RANGES, OUTSIDE CI
CROSSING_CORNERS := ss_hot ff_cold_low fast_hot_low sf fs ss_low_passives ff_high_passives
CROSSING_BENCHES := moccii_window startup ac agnd trim source codewrite psrr op_codes

# The nominal runs only: the mismatch rows are left out (--samples 0).
comma := ,
empty :=
space := $(empty) $(empty)
CROSSING_JOBS ?= 2

crossings: setup cells layout extracted
	@mkdir -p build
	signoff sim crossings/hammer_pole_crossings.toml $(CROSSING_BENCHES) \
	  --corner $(subst $(space),$(comma),$(CROSSING_CORNERS)) --samples 0 -j $(CROSSING_JOBS) 2>&1 | tee build/crossings.log

# LOW-PASS ROWS WITH THE OTHER OUTPUTS TIED TO AGND, OUTSIDE CI
# A copy of the committed tree whose benches tie iout_bp, iout_br and iout_hp to agnd.
TIED_BENCHES := ac trim held thd offset power psrr source swing
tied: setup cells layout extracted
	rm -rf build/tied && mkdir -p build/tied/build
	git archive HEAD | tar -x -C build/tied
	cp -r build/gds build/reduced build/tied/build/
	sed -i 's/^\.param tie_others = 0$$/.param tie_others = 1/' build/tied/benches/frontend.spice
	grep -q '^\.param tie_others = 1$$' build/tied/benches/frontend.spice
	cd build/tied && signoff sim signoff/hammer_pole.toml $(TIED_BENCHES) --samples 0 -j $(CROSSING_JOBS) 2>&1 | tee ../tied.log

# OFFSET OVER 300 MISMATCH SAMPLES, OUTSIDE CI
offset-300: setup cells layout extracted
	@mkdir -p build
	signoff sim signoff/hammer_pole.toml offset --corner typical --samples 300 2>&1 | tee build/offset-300.log
	signoff sim signoff/hammer_pole.toml moccii_offset --corner typical --samples 300 2>&1 | tee -a build/offset-300.log

# FILTER MODEL AGAINST THE TRANSISTORS, OUTSIDE CI
# Every code at 27 C and the held code at 0 and 85 C, at each corner's process and supply.
MODEL_CORNERS := typical slow_cold fast_hot

model-records: setup cells layout extracted
	@rm -rf build/model-records
	@mkdir -p build/model-records
	@for corner in $(MODEL_CORNERS); do \
	  signoff sim benches/model_records.toml model_records --corner $$corner --at temp=0,27,85 -j 2 \
	    --out build/model-records/$$corner >> build/model-records/run.log 2>&1 \
	    || { cat build/model-records/run.log; exit 1; }; \
	done
	$(PYTHON) benches/model_records_table.py build/model-records > build/model-records/table.md
	@cat build/model-records/run.log build/model-records/table.md

# DATASHEET, AFTER THE SIGN-OFF AND offset-300 (OUTSIDE CI)
datasheet: setup
	$(PYTHON) scripts/plots.py
	$(PYTHON) scripts/datasheet.py

clean:
	rm -rf build
