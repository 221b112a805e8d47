# ----------------------------------------------------------------------
# Makefile    Benches, tests and sign-off of eskstepclock
# ----------------------------------------------------------------------
CONFIG  := signoff/eskstepclock.toml
CORNER  ?= tt
PYTHON  ?= python3
SIGNOFF := signoff sim $(CONFIG)

BENCHES := pcalc dco tdc outdiv loop
BLOCKS  := bias ref_buffer duty_detector div2_tspc div16 dco_buffer dco_fine_driver power power_down

.PHONY: all setup test signoff flow $(BENCHES) $(BLOCKS) blocks tdc-mismatch dco-drift dco-step-bias \
        overlap-sweep norm-sweep freq-step devices rtl-reset clean

all: test

setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

test:
	$(PYTHON) -m pytest -q tests

signoff:
	signoff run $(CONFIG)

# benches at one corner
$(BENCHES) $(BLOCKS):
	$(SIGNOFF) $@ --corner $(CORNER)

blocks: $(BLOCKS)

# Reset test of the logic alone
rtl-reset:
	$(PYTHON) sim/rtl_bench.py --reset --out build/rtl_reset

# TDC over ten mismatch seeds at tt, outside CI
tdc-mismatch:
	$(PYTHON) sim/tdc_mismatch.py --out build/tdc_mismatch

# DCO drift over temperature at fixed codes, outside CI
dco-drift:
	$(SIGNOFF) dco_drift --corner tt --out build/dco_drift

# DCO at the maximum step and at half of it, each corner, outside CI
# The corners run one after another, because this bench's runs rank last in
# the slot pool and wait while any other run waits, and three corners side
# by side outlast its time-out on a loaded machine.
dco-step-bias:
	for corner in tt ss_hot ff_cold; do \
	    $(SIGNOFF) dco_step_bias --corner $$corner --out build/dco_step_bias/$$corner || exit 1; \
	done

# Logic cold starts across band overlaps, outside CI
overlap-sweep:
	$(PYTHON) sim/logic_sweep.py overlap --workers 2 --out build/overlap_sweep

# Normalization cases the logic bench leaves out, outside CI
norm-sweep:
	$(PYTHON) sim/logic_sweep.py normalization --workers 2 --out build/norm_sweep

# Model against the whole deck on a frequency step, outside CI
freq-step:
	$(SIGNOFF) freq_step --corner $(CORNER)

# Kit device counts of every cell and of the analog top
devices:
	$(PYTHON) sim/device_count.py

# OpenROAD flow of the logic, slow and fast corners
flow:
	$(PYTHON) flow/run.py

clean:
	rm -rf build
