BUILD ?= build
PYTHON ?= python3
CONFIG := signoff/hestoa.toml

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

signoff: cosim
	signoff run $(CONFIG)

demo: cosim
	$(PYTHON) scripts/demo.py

clean:
	rm -rf $(BUILD)
