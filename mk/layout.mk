BUILD ?= build
PYTHON ?= python3

.PHONY: layout
layout:
	$(PYTHON) scripts/layout.py --out $(BUILD)/layout
