BUILD ?= build

COSIM_MAKEFILE := $(lastword $(MAKEFILE_LIST))
COSIM_DIR      := $(BUILD)/cosim
COSIM_WORK     := $(COSIM_DIR)/work
COSIM_LIBRARY  := $(COSIM_DIR)/hestoa_cosim.so
COSIM_SOURCES  := rtl/controller.sv rtl/hestoa_logic.sv rtl/hestoa_cosim.sv

.PHONY: cosim
cosim: $(COSIM_LIBRARY)

# vlnggen names its output after the first .v source and finds none among
# .sv files, so it writes .so in its working folder, which is renamed here.
# ngspice exits with 0 even when Verilator fails, so the mv is the check.
$(COSIM_LIBRARY): $(COSIM_SOURCES) $(COSIM_MAKEFILE)
	rm -rf $(COSIM_WORK)
	mkdir -p $(COSIM_WORK)
	cd $(COSIM_WORK) && ngspice vlnggen -- --build-jobs 2 --top-module hestoa_cosim $(abspath $(COSIM_SOURCES))
	mv $(COSIM_WORK)/.so $@
