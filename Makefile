# PAUFLO: make builds every view and runs the typical benches; make test is what CI runs.
PYTHON ?= python3
CONFIG := signoff/pauflo.toml
TYPICAL := fullscale backoff band step function stress segment idle powerup

.PHONY: all decoder typical test pytest signoff clean

all: decoder typical

decoder: build/pa_decoder.spice

build/pa_decoder.spice: rtl/pa_decoder.sv flow/synth_decoder.tcl flow/spice_netlist.py
	mkdir -p build
	TMPDIR=/tmp yosys -q -c flow/synth_decoder.tcl

typical: decoder
	for bench in $(TYPICAL); do signoff sim $(CONFIG) $$bench --corner tt || exit 1; done

test: decoder pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff: decoder
	signoff run $(CONFIG)
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

clean:
	rm -rf build
