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

# simulated cells with the poly resistor's body TC restored; the drawn cells
# that hold it are taken from their extractions
EXTRACTED := tanrota_rstring tanrota_amp tanrota_startup tanrota_filter

models: layout
	for cell in $(EXTRACTED); do signoff extract signoff/tanrota_drawn.toml $$cell || exit 1; done
	$(PYTHON) scripts/make_models.py $(EXTRACTED)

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

# drawn cells and their pictures, one Magic run a cell
.PHONY: layout layout-png

PDK_ROOT ?= /opt/pdk
DRAWN    := tanrota_mirror tanrota_switch tanrota_pnp tanrota_rstring tanrota_trim tanrota_amp \
            tanrota_startup tanrota_filter tanrota_buffer

layout: $(addprefix layout-,$(DRAWN))

layout-%:
	@mkdir -p build/layout
	@LAYOUT_CELL=$* PDK_ROOT=$(PDK_ROOT) magic -dnull -noconsole \
	    -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc scripts/layout.tcl < /dev/null > build/layout-$*.log 2>&1 \
	    || { cat build/layout-$*.log; exit 1; }
	@test -f build/layout/$*.gds || { cat build/layout-$*.log; echo "no build/layout/$*.gds"; exit 1; }

layout-png: layout
	klayout -zz -r scripts/layout_png.py

clean:
	rm -rf build

# ---------------------------------------------------------------------------
# Sequencer flow
# ---------------------------------------------------------------------------

.PHONY: flow

# routed sequencer, its checks at slow and fast, and its picture
flow:
	$(PYTHON) benches/flow.py
	PDK_ROOT=$(PDK_ROOT) klayout -zz -rd only=sequencer -r scripts/layout_png.py

# ---------------------------------------------------------------------------
# Noise spectrum
# ---------------------------------------------------------------------------

# output noise estimate at each corner for the datasheet, outside CI
.PHONY: noise-spectrum

noise-spectrum: models layout
	mkdir -p build/noise_spectrum
	for corner in tt ss_cold ff_hot; do \
	    signoff sim $(CONFIG) noise --corner $$corner --out build/noise_spectrum/$$corner -j 1 \
	        > build/noise_spectrum/$$corner.log 2>&1 || exit 1; \
	done
	$(PYTHON) benches/noise.py --record build/noise_spectrum doc/noise_spectrum.txt

# ---------------------------------------------------------------------------
# Model records and datasheet
# ---------------------------------------------------------------------------

.PHONY: model-records datasheet-records datasheet

# trim linearity and yield against the trim limit, from the model, outside CI
model-records: models layout
	mkdir -p build/model_records
	for corner in tt ss_cold ff_hot; do \
	    signoff sim $(CONFIG) model --corner $$corner --samples 0 --out build/model_records/sim_$$corner -j 1 \
	        > build/model_records/$$corner.log 2>&1; \
	    echo $$? > build/model_records/$$corner.status; \
	    mkdir -p build/model_records/$$corner; \
	    cp build/model_records/sim_$$corner/spec/model/$$corner/model_parameters.json build/model_records/$$corner/; \
	done
	$(PYTHON) scripts/model_records.py build/model_records "make model-records at $$(git rev-parse --short HEAD) on $$(date +%F)"

# curves of the datasheet from a whole sign-off run, RUN its folder and LABEL its name
RUN   ?= build/signoff/tanrota
LABEL ?= signoff run at $(shell git rev-parse --short HEAD)

datasheet-records:
	$(PYTHON) scripts/datasheet.py record $(RUN) "$(LABEL)"

datasheet:
	$(PYTHON) scripts/datasheet.py plot
