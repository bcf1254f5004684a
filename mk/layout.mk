BUILD ?= build
PYTHON ?= python3
LAYOUT_CELLS := align_dummy align_input dco arbiter align_fall vernier_core replica_bias edge_pulse align_logic hestoa_core

.PHONY: layout lef
# gdstk comes with the package's extras (make setup); planted faults redraw
# the core with this target in a copy of the project, where nothing is installed
layout:
	$(PYTHON) layout/parts.py --out $(BUILD)/layout $(LAYOUT_CELLS)
	$(MAKE) --no-print-directory lef

# the analog part's abstract, written by Magic from the drawn cell with every
# label of the top cell as a pin and the rest hidden as obstruction
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
lef:
	cd $(BUILD)/layout && magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/mk/lef.tcl > lef.log 2>&1
	test -s $(BUILD)/layout/hestoa_core.lef

# the pictures of the core and of the whole analog part in doc/, from
# KLayout's Python module
PYTHON_EXE ?= python3
.PHONY: layout-plot
layout-plot: layout
	$(PYTHON_EXE) scripts/core_plot.py $(BUILD)/layout/vernier_core.gds doc/core_layout.png
	$(PYTHON_EXE) scripts/core_plot.py $(BUILD)/layout/hestoa_core.gds doc/analog_layout.png --width 1200 --height 600
