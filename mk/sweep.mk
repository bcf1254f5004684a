BUILD ?= build
PYTHON ?= python3
SWEEP_STEP ?= 1
SWEEP_JOBS ?= 2

.PHONY: sweep
sweep: setup cosim layout
	$(PYTHON) scripts/sweep.py --step $(SWEEP_STEP) --jobs $(SWEEP_JOBS) --out $(BUILD)/sweep --plot doc/sweep.png
