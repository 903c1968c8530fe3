SIGNOFF ?= signoff
PYTHON ?= python3
KLAYOUT ?= klayout
PDK_ROOT ?= /opt/pdk
JOBS ?= $(shell nproc)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
DEMO_LOG := build/signoff/comparator.sim.function_long/spec/function_long/typical/run.log
CORE_BLOCKS := circuits/sampler.spice circuits/preamp.spice circuits/strongarm.spice circuits/comparator_core.spice

.PHONY: test unit layout rules signoff demo

test: unit layout rules signoff

# Measurement code against stand-ins with known answers
unit:
	$(PYTHON) -m pytest -q -n $(JOBS) tests

# The drawn core, and its LVS schematic with the three blocks in one file
layout:
	mkdir -p build/gds build/lvs
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout $(KLAYOUT) -zz -r layout/comparator_core.py
	cat $(CORE_BLOCKS) > build/lvs/comparator_core.spice

# Own measurement of LU.b and wide-metal spacing on the core
rules: layout
	$(PYTHON) layout/rules.py build/gds/comparator_core.gds

# Every configuration, whole; only a last line of SIGNOFF PASS is signed off
signoff: layout
	@for config in $(CONFIGS); do \
		echo "== $(SIGNOFF) run $$config"; \
		$(SIGNOFF) run $$config || exit 1; \
	done

demo: layout
	$(SIGNOFF) sim signoff/comparator.toml function_long --corner typical
	@grep -E '^(decision|sequence):' $(DEMO_LOG)
