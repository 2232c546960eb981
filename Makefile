# ---------------------------------------------------------------------------
# Makefile  Tanrota build, tests and sign-off
# ---------------------------------------------------------------------------

PYTHON ?= python3
CONFIG := signoff/tanrota.toml

.PHONY: all netlists models test vref signoff tc1 clean

all: netlists models test

# generated netlists, always rebuilt from their sources
netlists:
	TMPDIR=/tmp yosys -q -c scripts/synth_sequencer.ys | $(PYTHON) scripts/spice_from_json.py ip/tanrota_sequencer.spice
	$(PYTHON) scripts/gen_trim.py ip/tanrota_trim.spice
	$(PYTHON) scripts/gen_rstring.py ip/tanrota_rstring.spice tanrota/rstring.py

# simulated cells with the poly resistor's body TC restored
models:
	$(PYTHON) scripts/make_models.py

# tests of the trim procedure and the measurements
test:
	$(PYTHON) -m pytest -q tests

# rotating reference at typical
vref: models layout
	signoff sim $(CONFIG) rotate --corner tt --samples 0

signoff: models layout
	for config in signoff/tanrota.toml signoff/tanrota_drawn.toml; do signoff run $$config || exit 1; done

# shortest benches at the crossings of the ranges, outside CI
.PHONY: crossings

crossings: models layout
	$(PYTHON) scripts/crossings.py 4

# poly resistor tc1, which ngspice drops
tc1:
	$(PYTHON) scripts/tc1_check.py

# core start-up on a 1 ms supply ramp at each corner, outside CI
.PHONY: startup-slow

SLOW_RAMP_S := 1e-3

startup-slow:
	mkdir -p build/startup_slow
	for corner in tt ss_cold ff_hot; do \
	    STARTUP_RAMP_S=$(SLOW_RAMP_S) signoff sim $(CONFIG) startup --corner $$corner --samples 0 \
	        --out build/startup_slow/$$corner -j 1 > build/startup_slow/$$corner.log 2>&1; \
	    echo $$? > build/startup_slow/$$corner.status; \
	done
	$(PYTHON) benches/startup.py --report build/startup_slow doc/startup_slow.rst

# drawn mirror, switch matrix and PNP array, and their pictures
.PHONY: layout layout-png

PDK_ROOT ?= /opt/pdk

layout:
	PDK_ROOT=$(PDK_ROOT) magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc scripts/layout.tcl < /dev/null

layout-png: layout
	klayout -zz -r scripts/layout_png.py

clean:
	rm -rf build
