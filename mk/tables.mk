BUILD ?= build
PYTHON ?= python3

.PHONY: tables
tables: setup
	$(PYTHON) scripts/tables.py --out $(BUILD)/tables --plot doc/starve_tables.png
