# ---------------------------------------------------------------------------
# Makefile  Tanrota build, tests and sign-off
# ---------------------------------------------------------------------------

PYTHON ?= python3
CONFIG := signoff/tanrota.toml

.PHONY: all netlists models test vref signoff tc1 clean

all: netlists models test

# generated netlists, always rebuilt from their sources
netlists:
	TMPDIR=/tmp yosys -q -s scripts/synth_sequencer.ys | $(PYTHON) scripts/spice_from_json.py ip/tanrota_sequencer.spice
	$(PYTHON) scripts/gen_trim.py ip/tanrota_trim.spice
	$(PYTHON) scripts/gen_rstring.py ip/tanrota_rstring.spice

# simulated cells with the poly resistor's body TC restored
models:
	$(PYTHON) scripts/make_models.py

# tests of the trim procedure and the measurements
test:
	$(PYTHON) -m pytest -q tests

# rotating reference at typical
vref:
	signoff sim $(CONFIG) rotate --corner tt --samples 0

signoff:
	signoff run $(CONFIG)

# poly resistor tc1, which ngspice drops
tc1:
	$(PYTHON) scripts/tc1_check.py

clean:
	rm -rf build
