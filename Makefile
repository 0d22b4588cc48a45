PYTHON ?= python3
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all channel ring-sweep test check signoff sizing clean layout layout-png

all: logic-cosim logic-gates layout

include logic/logic.mk

# MAIN JOB
channel: all
	signoff sim signoff/merit_stamp.toml channel --corner tt

# RING FREEZE SWEEP
# One ring period in quarter-LSB steps of run time, at one corner and trim code
RING_CORNER ?= tt
RING_CODE ?= 10

ring-sweep:
	@mkdir -p build/ring_sweep
	$(PYTHON) benches/ring_sweep.py --corner $(RING_CORNER) --code $(RING_CODE)

# OWN TESTS, THEN SIGN-OFF
test: all
	$(PYTHON) -m pytest -q tests
	$(MAKE) logic-test

check: test signoff

signoff: all
	@for config in $(CONFIGS); do \
	  echo "signoff run $$config"; \
	  signoff run $$config || exit 1; \
	done
	@echo "pending rows:"; cat signoff/pending

sizing:
	$(PYTHON) sizing/frontend.py
	$(PYTHON) sizing/ring.py

# LAYOUT
layout:
	$(PYTHON) layout/ms_tdc_core.py build/gds/ms_tdc_core.gds

# A small picture of the layout for the docs, drawn by KLayout in batch
PYTHON_EXE ?= python3

layout-png: layout
	$(PYTHON_EXE) layout/png.py build/gds/ms_tdc_core.gds doc/ms_tdc_core_layout.png 1000

clean:
	rm -rf build
