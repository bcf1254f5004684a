BUILD ?= build
PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all test unit signoff demo tables sweep clean

all: cosim

include mk/cosim.mk
include mk/tables.mk
include mk/sweep.mk
include mk/layout.mk
include mk/checks.mk

test: unit signoff

unit: cosim
	$(PYTHON) -m pytest -q

# every configuration in signoff/, whole; a failing one fails the target after the rest have run
signoff: cosim layout
	status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

demo: cosim layout
	signoff extract signoff/vernier_core.toml vernier_core
	$(PYTHON) scripts/demo.py

clean:
	rm -rf $(BUILD)
