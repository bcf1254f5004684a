BUILD ?= build
PYTHON ?= python3

.PHONY: tables
tables:
	$(PYTHON) scripts/tables.py --out $(BUILD)/tables --plot doc/starve_tables.png
