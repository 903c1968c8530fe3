SIGNOFF ?= signoff
PYTHON ?= python3
KLAYOUT ?= klayout
PDK_ROOT ?= /opt/pdk
JOBS ?= $(shell nproc)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
DEMO_LOG := build/signoff/comparator.sim.function_long/spec/function_long/typical/run.log
CORE_BLOCKS := circuits/sampler.spice circuits/preamp.spice circuits/strongarm.spice circuits/comparator_core.spice
CROSSINGS := signoff/crossings/crossings.toml
CROSSING_CORNERS := slow_cold fast_hot_low fast_hot_high slow_hot_bcs fast_cold_wcs
CROSSING_BENCHES := block_phase_gen block_sampler block_preamp block_strongarm function
CROSSING_LOGS := $(foreach corner,$(CROSSING_CORNERS),$(foreach bench,$(CROSSING_BENCHES),build/crossings/$(corner).$(bench).log))

.PHONY: test unit layout pex netlist cosim rules signoff logic flow demo crossings picture operating_point

test: unit layout rules signoff

# Measurement code against stand-ins with known answers; function_long's stand-in run needs cmp_ctrl
unit: cosim
	$(PYTHON) -m pytest -q -n $(JOBS) tests

# cmp_ctrl on the kit's cells for ngspice, build/logic/cmp_ctrl.spice, which only the block bench
# benches/blocks/cmp_ctrl.sp reads
netlist:
	$(PYTHON) flow/netlist.py

# cmp_ctrl's RTL compiled for ngspice's co-simulation in function_long
cosim:
	mkdir -p build/logic
	iverilog -g2012 -s cmp_ctrl -o build/logic/cmp_ctrl.vvp benches/logic/timescale.v rtl/cmp_ctrl.sv

# Control logic bench and reset test in Icarus
logic:
	$(PYTHON) benches/logic.py

# cmp_ctrl through the kit's flow in build/flow, timed at the slow and fast corners
flow:
	$(PYTHON) benches/flow.py

# The drawn core, and its LVS schematic with the three blocks in one file
# The kit's PCell library writes its preprocessed modules into the temporary folder under fixed
# names, so builds that run side by side (the planted faults) each get their own folder. KLayout
# reports such a failure without an exit status, so the GDS is removed first and must be written.
layout:
	rm -rf build/gds/comparator_core.gds build/layout_tmp
	mkdir -p build/gds build/lvs build/layout_tmp
	TMPDIR=$(CURDIR)/build/layout_tmp KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout \
		$(KLAYOUT) -zz -r layout/comparator_core.py
	test -f build/gds/comparator_core.gds
	cat $(CORE_BLOCKS) > build/lvs/comparator_core.spice

# The netlist that sign-off simulates: Magic's extraction of the drawn core, with the fingers of
# each set of parallel devices joined into one device, as LVS joins them. Extracted finger by
# finger, 141 trim devices doubled the time of each Newton iteration of a search run.
pex: layout
	rm -rf build/extracted build/pex
	$(SIGNOFF) extract layout/extract.toml comparator_core --to build/extracted
	$(PYTHON) layout/join_fingers.py build/extracted/comparator_core.spice build/pex/comparator_core.spice

# Own measurement of LU.b and wide-metal spacing on the core
rules: layout
	$(PYTHON) layout/rules.py build/gds/comparator_core.gds

# Every configuration, whole; only a last line of SIGNOFF PASS is signed off
signoff: pex cosim
	@for config in $(CONFIGS); do \
		echo "== $(SIGNOFF) run $$config"; \
		$(SIGNOFF) run $$config || exit 1; \
	done

demo: pex cosim
	$(SIGNOFF) sim signoff/comparator.toml function_long --corner typical
	@grep -E '^(decision|sequence):' $(DEMO_LOG)

# Block benches and the function bench at the crossings of the ranges, outside CI, two at a time.
# Every run is kept; the target fails if a run gave no figures or a row was missed.
crossings:
	@rm -f $(CROSSING_LOGS)
	@$(MAKE) --no-print-directory -j2 $(CROSSING_LOGS)
	@grep -H -E "^(row |exit )" $(CROSSING_LOGS)
	@! grep -q -E "^(exit [1-9]|row .*(missed|not measured))" $(CROSSING_LOGS)

build/crossings/%.log:
	@mkdir -p $(@D)
	@echo "== $(SIGNOFF) sim $(CROSSINGS) $(lastword $(subst ., ,$*)) --corner $(firstword $(subst ., ,$*))"
	@$(SIGNOFF) sim $(CROSSINGS) $(lastword $(subst ., ,$*)) --corner $(firstword $(subst ., ,$*)) -j 1 \
		--out build/crossings/$* > $@.part 2>&1; echo "exit $$?" >> $@.part; mv $@.part $@

# Starting guesses of the search benches' operating points, from mismatch sample 1 of the offset
# bench at typical. Rerun when a circuit or the layout changes; a stale guess only costs time.
OPERATING_POINT_LOG := build/operating_point/spec/offset/typical_sample_1/run.log

operating_point: pex
	$(SIGNOFF) sim signoff/comparator.toml offset --corner typical --samples 2 -j 2 --out build/operating_point
	$(PYTHON) benches/operating_point.py $(OPERATING_POINT_LOG) --out benches/operating_point.spice \
		--source "the last operating point of the offset bench at typical, mismatch sample 1, extracted core"

# The layout picture in doc/, drawn from the built GDS
picture: layout
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout $(KLAYOUT) -zz \
		-rd layers=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp -r layout/picture.py

# MODEL RECORDS
# Outside CI. The figures come from mismatch sample 1 of the model bench at typical, with its supply
# runs, from the supply bench on the same sample, and from the noise bench at typical and 125 C.
# MODEL_FIGURES can name another JSON.
RECORD_DIR := build/records
MODEL_FIGURES ?= $(RECORD_DIR)/model_figures.json
RECORD_VENV := build/venv
RECORD_PYTHON := $(RECORD_VENV)/bin/python

.PHONY: records scurve histogram supply_sweep curves

records: scurve histogram supply_sweep curves

# Transistor curves: delay against overdrive at slow_hot, threshold against common mode beside the model
$(RECORD_DIR)/delay_curve.log: | layout netlist
	$(SIGNOFF) sim signoff/comparator.toml delay_curve --corner slow_hot --out $(RECORD_DIR)/delay_curve
	cp $(RECORD_DIR)/delay_curve/spec/delay_curve/slow_hot/run.log $@

curves: $(RECORD_VENV)/matplotlib $(RECORD_DIR)/delay_curve.log $(MODEL_FIGURES)
	$(RECORD_PYTHON) benches/curves.py delay --log $(RECORD_DIR)/delay_curve.log --corner slow_hot \
		--out doc/delay_overdrive.png
	$(RECORD_PYTHON) benches/curves.py threshold --out doc/threshold_common_mode.png --figures \
		$(RECORD_DIR)/model/spec/model/typical_sample_1/model_figures.json \
		$(RECORD_DIR)/model/spec/model/typical_sample_2/model_figures.json

# The supply bench's sample 1 draws the same devices as the model bench's, which the merge checks.
# signoff sim takes no single sample, so both run two.
$(RECORD_DIR)/model_figures.json: | layout netlist
	MODEL_RECORD=1 $(SIGNOFF) sim signoff/comparator.toml model --corner typical --samples 2 -j 2 \
		--out $(RECORD_DIR)/model
	$(SIGNOFF) sim signoff/comparator.toml supply --corner typical --samples 2 -j 2 --out $(RECORD_DIR)/supply
	$(SIGNOFF) sim signoff/comparator.toml noise --corner typical --at temp=125 --out $(RECORD_DIR)/noise
	$(PYTHON) -m model.records figures --temp 125 --out $@ \
		--model $(RECORD_DIR)/model/spec/model/typical_sample_1/model_figures.json \
		--supply-log $(RECORD_DIR)/supply/spec/supply/typical_sample_1/run.log \
		--noise-log $(RECORD_DIR)/noise/spec/noise/typical_temp_125.0/run.log

scurve: $(RECORD_VENV)/matplotlib $(MODEL_FIGURES)
	$(RECORD_PYTHON) -m model.records scurve --figures $(MODEL_FIGURES) --out doc/scurve.png

histogram: $(RECORD_VENV)/matplotlib $(MODEL_FIGURES)
	$(RECORD_PYTHON) -m model.records histogram --figures $(MODEL_FIGURES) --out doc/offset_histogram.png

supply_sweep: $(RECORD_VENV)/matplotlib $(MODEL_FIGURES)
	$(RECORD_PYTHON) -m model.records supply_sweep --figures $(MODEL_FIGURES) --out doc/supply_phase.png

# Plotting stays out of the model and of CI, so matplotlib lives in its own environment
$(RECORD_VENV)/matplotlib:
	$(PYTHON) -m venv $(RECORD_VENV)
	$(RECORD_PYTHON) -m pip install -q matplotlib
	touch $@

# INPUT KICKBACK
# Outside CI: typical, nominal, extracted core. The figures are in the run's log under build/kickback.
.PHONY: kickback

kickback: layout
	$(SIGNOFF) sim signoff/comparator.toml kickback --corner typical --out build/kickback
