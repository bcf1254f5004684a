BUILD ?= build
PYTHON ?= python3
LAYOUT_CELLS := align_dummy dco arbiter vernier_core

# the drawn cells are matched against their schematics less the estimated
# wire capacitors (cw_*), which extraction replaces
.PHONY: layout
layout:
	$(PYTHON) scripts/layout.py --out $(BUILD)/layout --cells $(LAYOUT_CELLS)
	mkdir -p $(BUILD)/layout/schematic
	for cell in $(LAYOUT_CELLS); do \
		sed '/^[cC][wW]_/d' circuits/$$cell.spice > $(BUILD)/layout/schematic/$$cell.spice || exit 1; \
	done

# the picture of the core in doc/, from KLayout's Python module
PYTHON_EXE ?= python3
.PHONY: layout-plot
layout-plot: layout
	$(PYTHON_EXE) scripts/core_plot.py $(BUILD)/layout/vernier_core.gds doc/core_layout.png
