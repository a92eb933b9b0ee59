# PAUFLO: make builds every view and runs the typical benches; make test is what CI runs.
PYTHON ?= python3
CONFIG := signoff/pauflo.toml
TYPICAL := fullscale backoff band step function stress segment idle powerup cellchar

.PHONY: all decoder layout typical corners test pytest signoff clean

all: decoder typical

decoder: build/pa_decoder.spice

build/pa_decoder.spice: rtl/pa_decoder.sv flow/synth_decoder.tcl flow/spice_netlist.py
	mkdir -p build
	TMPDIR=/tmp yosys -q -c flow/synth_decoder.tcl

# pa_array and its cells from the kit's PCells, under build/layout/, and doc/pa_cell.png
layout:
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/pa_array.py

# a missed row or a failed run makes the target fail, after every bench has run
typical: decoder
	status=0; for bench in $(TYPICAL); do signoff sim $(CONFIG) $$bench --corner tt || status=1; done; exit $$status

# every bench at every corner, one run folder each; signoff run only simulates a bench where a row needs it
corners: decoder
	status=0; for bench in $(TYPICAL); do for corner in tt ss_hot ss_cold ff_cold; do \
		signoff sim $(CONFIG) $$bench --corner $$corner --out build/corners/$$bench-$$corner || status=1; done; done; \
	exit $$status

test: decoder pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff: decoder
	signoff run $(CONFIG)
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

clean:
	rm -rf build
