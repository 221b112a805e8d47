# ----------------------------------------------------------------------
# Makefile    Benches, tests and sign-off of eskstepclock
# ----------------------------------------------------------------------
CONFIG  := signoff/eskstepclock.toml
CORNER  ?= tt
PYTHON  ?= python3
SIGNOFF := signoff sim $(CONFIG)

BENCHES := pcalc dco tdc outdiv loop
BLOCKS  := bias ref_buffer duty_detector div2_tspc div16 dco_buffer dco_fine_driver

.PHONY: all setup test signoff $(BENCHES) $(BLOCKS) blocks clean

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

clean:
	rm -rf build
