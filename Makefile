BUILD ?= build
PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all test unit signoff demo tables sweep clean setup

all: cosim

include mk/cosim.mk
include mk/tables.mk
include mk/sweep.mk
include mk/plots.mk
include mk/layout.mk
include mk/checks.mk
include mk/flow.mk

test: unit signoff

# the package with the extras that the tests, the layout and the plots import
SETUP := $(BUILD)/setup.stamp
setup: $(SETUP)
$(SETUP): pyproject.toml
	$(PYTHON) -m pip install -q --disable-pip-version-check -e '.[test,layout,plot]'
	mkdir -p $(BUILD) && touch $@

unit: setup cosim
	$(PYTHON) -m pytest -q

# every configuration in signoff/, whole; a failing one fails the target after the rest have run
signoff: setup cosim layout
	status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

demo: setup cosim layout
	signoff extract signoff/hestoa_core.toml hestoa_core
	$(PYTHON) scripts/demo.py

clean:
	rm -rf $(BUILD)
