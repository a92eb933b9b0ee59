# PAUFLO: make builds every view and runs the typical benches; make test is what CI runs.
PYTHON ?= python3
CONFIG := signoff/pauflo.toml
ARRAY := signoff/pa_array.toml
# the slow decks (backoff, function, step, stress) first, so that short ones fill the cores at the end
TYPICAL := backoff function step stress agreement fullscale band segment model cellchar cellstates powerup idle logic
CORNERS := tt ss_hot ss_cold ff_cold
CROSSED := cellstates idle fullscale stress
CROSSINGS := ff_hot_low ss_hot_bcs ff_cold_wcs
# benches run at once by typical, corners and crossed; ngspice runs one thread
JOBS ?= $(shell nproc)

TYPICAL_RUNS := $(TYPICAL:%=typical/%)
CORNER_RUNS := $(foreach corner,$(CORNERS),$(TYPICAL:%=corners/%-$(corner)))
CROSSED_RUNS := $(foreach corner,$(CROSSINGS),$(CROSSED:%=crossed/%-$(corner)))

.PHONY: all decoder cosim layout flow typical corners crossed test pytest signoff clean
.PHONY: $(TYPICAL_RUNS) $(CORNER_RUNS) $(CROSSED_RUNS)

all: decoder cosim layout flow typical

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

# The decoder through the stock ORFS flow into build/flow, printing the flow bench's three figures.
# The logic bench and the decoder tests read its final netlist.
FLOW_NETLIST := build/flow/results/ihp-sg13g2/pa_decoder/base/6_final.v
FLOW_INPUTS := rtl/pa_decoder.sv $(wildcard flow/*.mk flow/*.sdc flow/*.tcl flow/*.sh) benches/flow.py pauflo/flowreport.py

flow: $(FLOW_NETLIST)

$(FLOW_NETLIST): $(FLOW_INPUTS)
	$(PYTHON) -m benches.flow
	@test -f $@ || (echo "the flow wrote no $@"; exit 1)

# Every bench runs in its own folder under build/, JOBS at a time. A missed row or a failed run fails
# its bench, and the sub-make's -k lets every other bench run before the target fails. Each run's
# output goes to a log beside its folder and is printed whole when the run ends, because the runs'
# lines would otherwise interleave.
typical: decoder cosim flow
	$(MAKE) -k -j $(JOBS) $(TYPICAL_RUNS)

$(TYPICAL_RUNS): typical/%:
	@mkdir -p build/typical
	@echo "signoff sim $(CONFIG) $* --corner tt --out build/typical/$*"
	@signoff sim $(CONFIG) $* --corner tt --out build/typical/$* > build/typical/$*.log 2>&1; \
	status=$$?; cat build/typical/$*.log; exit $$status

# every bench at every corner, one run folder each; signoff run only simulates a bench where a row needs it
corners: decoder cosim
	$(MAKE) -k -j $(JOBS) $(CORNER_RUNS)

# the short benches of every block at the crossed corners of benches/crossed.toml, outside CI
crossed: decoder cosim
	$(MAKE) -k -j $(JOBS) $(CROSSED_RUNS)

# BENCH-CORNER names a run of corners and crossed
bench = $(firstword $(subst -, ,$*))
corner = $(lastword $(subst -, ,$*))

$(CORNER_RUNS): corners/%:
	@mkdir -p build/corners
	@echo "signoff sim $(CONFIG) $(bench) --corner $(corner) --out build/corners/$*"
	@signoff sim $(CONFIG) $(bench) --corner $(corner) --out build/corners/$* > build/corners/$*.log 2>&1; \
	status=$$?; cat build/corners/$*.log; exit $$status

$(CROSSED_RUNS): crossed/%:
	@mkdir -p build/crossed
	@echo "signoff sim benches/crossed.toml $(bench) --corner $(corner) --out build/crossed/$*"
	@signoff sim benches/crossed.toml $(bench) --corner $(corner) --out build/crossed/$* > build/crossed/$*.log 2>&1; \
	status=$$?; cat build/crossed/$*.log; exit $$status

# pytest runs beside signoff, its output kept for the end, and either one's failure fails the target.
# The views are built first, the flow beside the rest.
test:
	$(MAKE) -j 4 decoder cosim layout flow
	mkdir -p build; status=0; \
	$(PYTHON) -m pytest -q tests > build/pytest.log 2>&1 & tests=$$!; \
	$(MAKE) signoff || status=1; \
	wait $$tests || status=1; echo "pytest:"; cat build/pytest.log; exit $$status

pytest:
	$(PYTHON) -m pytest -q tests

# Both configurations run at once, the array's on two cores beside the product's decks, and either
# verdict fails the target. The array's report is printed after the product's, then the user CPU of
# every simulator run, which pauflo.benchtime samples meanwhile.
signoff: decoder cosim layout flow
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
