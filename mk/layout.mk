BUILD ?= build
PYTHON ?= python3
LAYOUT_CELLS := align_dummy align_input dco arbiter align_fall vernier_core

.PHONY: layout
# gdstk comes with the package's extras (make setup); planted faults redraw
# the core with this target in a copy of the project, where nothing is installed
layout:
	$(PYTHON) layout/parts.py --out $(BUILD)/layout $(LAYOUT_CELLS)

# the picture of the core in doc/, from KLayout's Python module
PYTHON_EXE ?= python3
.PHONY: layout-plot
layout-plot: layout
	$(PYTHON_EXE) scripts/core_plot.py $(BUILD)/layout/vernier_core.gds doc/core_layout.png
