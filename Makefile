SIGNOFF ?= signoff
PYTHON ?= python3
JOBS ?= $(shell nproc)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
DEMO_LOG := build/signoff/comparator.sim.function_long/spec/function_long/typical/run.log

.PHONY: test unit signoff demo

test: unit signoff

# Measurement code against stand-ins with known answers
unit:
	$(PYTHON) -m pytest -q -n $(JOBS) tests

# Every configuration, whole; only a last line of SIGNOFF PASS is signed off
signoff:
	@for config in $(CONFIGS); do \
		echo "== $(SIGNOFF) run $$config"; \
		$(SIGNOFF) run $$config || exit 1; \
	done

demo:
	$(SIGNOFF) sim signoff/comparator.toml function_long --corner typical
	@grep -E '^(decision|sequence):' $(DEMO_LOG)
