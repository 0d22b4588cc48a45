PYTHON ?= python3
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all setup channel ring-sweep crossed freeze-offset test check signoff sizing clean layout layout-png

all: setup logic-cosim logic-gates layout

include logic/logic.mk

# PYTHON PACKAGES
# Installed from the pinned list once, and again whenever the list changes
SETUP_STAMP := build/setup.stamp

setup: $(SETUP_STAMP)

$(SETUP_STAMP): requirements.txt
	$(PYTHON) -m pip install -q --disable-pip-version-check -r requirements.txt
	@mkdir -p $(@D)
	touch $@

# MAIN JOB
channel: all
	signoff sim signoff/merit_stamp.toml channel --corner tt

# RING FREEZE SWEEP
# One ring period in quarter-LSB steps of run time, at one corner and trim code
RING_CORNER ?= tt
RING_CODE ?= 14

ring-sweep: | $(SETUP_STAMP)
	@mkdir -p build/ring_sweep
	$(PYTHON) benches/ring_sweep.py --corner $(RING_CORNER) --code $(RING_CODE)

# CROSSED CORNERS
# Design runs outside CI at the supply and temperature crossings and with the passives against the
# transistors. Two benches run side by side, each on one core, because signoff otherwise spreads
# the offset samples over several. Every run keeps its own folder and log in build/crossed.
CROSSED_CORNERS := ff_low ss_high tt_rc_high tt_rc_low
CROSSED_BENCHES := wakeup trim offset sleep disc

crossed: all
	$(MAKE) -j2 $(addprefix crossed-,$(CROSSED_BENCHES))

crossed-%:
	@mkdir -p build/crossed
	@for corner in $(CROSSED_CORNERS); do \
	  run=build/crossed/$*.$$corner; \
	  rm -rf $$run; \
	  echo "signoff sim benches/crossed.toml $* --corner $$corner"; \
	  /usr/bin/time -f "cpu: %U s user, %S s system, %e s wall" -o $$run.time \
	    signoff sim -j 1 --out $$run benches/crossed.toml $* --corner $$corner > $$run.log 2>&1 \
	    || echo "$* at $$corner exited non-zero, see $$run.log"; \
	  cat $$run.time >> $$run.log; rm -f $$run.time; \
	  grep -E "^($* |row |cpu: )" $$run.log; \
	done

# FREEZE OFFSET
# One interval converted on the whole channel at each locked corner, with VDD 10 mV down and up
# and at 0, 27 and 70 C, at the corner's trimmed code. A design run outside CI, two runs side by
# side. Runs and logs are in build/freeze, and the table and coefficients are printed at the end.
freeze-offset: all
	$(PYTHON) benches/freeze_offset.py run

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

sizing: | $(SETUP_STAMP)
	$(PYTHON) sizing/frontend.py
	$(PYTHON) sizing/ring.py
	$(PYTHON) sizing/starve.py

# LAYOUT
# The core's LVS netlist is generated from the schematics the channel simulates. It is written on
# every build, because a fresh checkout gives it the same time as the schematics it comes from.
spice/ms_tdc_core.sp: FORCE
	$(PYTHON) layout/core_netlist.py $@

FORCE:

layout: spice/ms_tdc_core.sp | $(SETUP_STAMP)
	$(PYTHON) layout/ms_tdc_core.py build/gds/ms_tdc_core.gds

# A small picture of the layout for the docs, drawn by KLayout in batch
PYTHON_EXE ?= python3

layout-png: layout
	$(PYTHON_EXE) layout/png.py build/gds/ms_tdc_core.gds doc/ms_tdc_core_layout.png 1000

clean:
	rm -rf build
