BUILD ?= build
PYTHON ?= python3
SWEEP_CORNERS ?= tt

.PHONY: sweep
sweep: cosim
	$(PYTHON) scripts/sweep.py --corners $(SWEEP_CORNERS) --out $(BUILD)/sweep --plot doc/sweep.png
