# PAUFLO: make builds every view and runs the typical benches; make test is what CI runs.
PYTHON ?= python3
CONFIG := signoff/pauflo.toml
ARRAY := signoff/pa_array.toml
TYPICAL := fullscale backoff band step function stress segment idle powerup cellchar cellstates
CROSSED := cellstates idle fullscale stress
CROSSINGS := ff_hot_low ss_hot_bcs ff_cold_wcs

.PHONY: all decoder cosim layout typical corners crossed test pytest signoff clean

all: decoder cosim layout typical

decoder: build/pa_decoder.spice

build/pa_decoder.spice: rtl/pa_decoder.sv flow/synth_decoder.tcl flow/spice_netlist.py
	mkdir -p build
	TMPDIR=/tmp yosys -q -c flow/synth_decoder.tcl

# The pa_top benches run the RTL in Verilator through d_cosim, split over two libraries because a
# d_cosim vector holds at most 32 bits. vlnggen names each library after its first source file.
# Both libraries define the same Vlng classes, and ngspice loads them with RTLD_GLOBAL, so the
# second one would silently run the first one's logic. We link them again with -Bsymbolic to keep
# each library's calls inside itself.
cosim: build/decoder_en.so build/decoder_fl.so

build/decoder_%.so: benches/cosim/decoder_%.v rtl/pa_decoder.sv
	mkdir -p build
	rm -f $@
	cd build && ngspice vlnggen ../benches/cosim/decoder_$*.v ../rtl/pa_decoder.sv > decoder_$*.log 2>&1 || (tail -20 decoder_$*.log; exit 1)
	@test -f $@ || (tail -20 build/decoder_$*.log; echo "vlnggen made no $@"; exit 1)
	cd build/decoder_$*_obj_dir && g++ --shared -Wl,-Bsymbolic verilator_shim.o verilated.o verilated_threads.o \
		Vlng__ALL.a -pthread -lpthread -o ../decoder_$*.so

# pa_array and its cells from the kit's PCells, under build/layout/, and the pictures in doc/
layout:
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/pa_array.py

# a missed row or a failed run makes the target fail, after every bench has run
typical: decoder cosim
	status=0; for bench in $(TYPICAL); do signoff sim $(CONFIG) $$bench --corner tt || status=1; done; exit $$status

# every bench at every corner, one run folder each; signoff run only simulates a bench where a row needs it
corners: decoder cosim
	status=0; for bench in $(TYPICAL); do for corner in tt ss_hot ss_cold ff_cold; do \
		signoff sim $(CONFIG) $$bench --corner $$corner --out build/corners/$$bench-$$corner || status=1; done; done; \
	exit $$status

# the short benches of every block at the crossed corners of benches/crossed.toml, outside CI
crossed: decoder cosim
	status=0; for bench in $(CROSSED); do for corner in $(CROSSINGS); do \
		signoff sim benches/crossed.toml $$bench --corner $$corner --out build/crossed/$$bench-$$corner || status=1; done; done; \
	exit $$status

test: decoder cosim layout pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

# Both configurations run at once, the array's on two cores beside the product's decks, and either
# verdict fails the target. The array's report is printed after the product's, then the user CPU of
# every simulator run, which pauflo.benchtime samples meanwhile.
signoff: decoder cosim layout
	mkdir -p build; status=0; \
	$(PYTHON) -m pauflo.benchtime record build/benchtime.csv & recorder=$$!; \
	signoff run $(ARRAY) -j 2 > build/pa_array.signoff.log 2>&1 & array=$$!; \
	signoff run $(CONFIG) || status=1; \
	wait $$array || status=1; kill $$recorder; wait $$recorder; cat build/pa_array.signoff.log; \
	echo "Bench time (user CPU of each simulator run):"; \
	$(PYTHON) -m pauflo.benchtime summary build/benchtime.csv || echo "bench time not summarised"; \
	echo "Open items (signoff/pending):"; cat signoff/pending; exit $$status

clean:
	rm -rf build
