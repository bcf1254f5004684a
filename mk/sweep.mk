BUILD ?= build
PYTHON ?= python3
SWEEP_STEP ?= 1

.PHONY: sweep
sweep: cosim
	$(PYTHON) scripts/sweep.py --step $(SWEEP_STEP) --out $(BUILD)/sweep --plot doc/sweep.png
