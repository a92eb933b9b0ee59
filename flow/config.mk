# pa_decoder through the stock ORFS flow on ihp-sg13g2 (run by flow/run_flow.sh)

PAUFLO_FLOW := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))

export DESIGN_NAME = pa_decoder
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(abspath $(PAUFLO_FLOW)/../rtl/pa_decoder.sv)
export SDC_FILE = $(PAUFLO_FLOW)/constraint.sdc

# Synthesis
# The flops of fl_m[14:8] share their D input at F_MIN 30, and Yosys would merge them into one flop
# that drives seven enable lines. keep_flops.tcl marks every flop keep before synthesis starts.
export SYNTH_HDL_FRONTEND = slang
export SYNTH_CANONICALIZE_TCL = $(PAUFLO_FLOW)/keep_flops.tcl

# Corners
# Timing repair works on every corner listed here, so setup is fixed at slow and hold at fast.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.05

# Floorplan and placement
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.6
export MAKE_TRACKS = $(PAUFLO_FLOW)/tracks.tcl

# Clock tree
# Liberty's fanout limit of 8 applies to the clock buffers too. The tree is built of buf_8 alone,
# which takes about 0.1 ns off its latency at slow. The enables' 1 ns budget from the clk pin
# needs that, and the inferred buf_4 tree missed it by 0.04 ns.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
export CTS_BUF_LIST = sg13g2_buf_8

# Routing and finish
export FASTROUTE_TCL = $(PAUFLO_FLOW)/fastroute.tcl
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
export POST_FINAL_REPORT_TCL = $(PAUFLO_FLOW)/corner_reports.tcl

export NUM_CORES ?= 2
