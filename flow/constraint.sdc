# pa_decoder at the datasheet's 200 MHz clk

set clk_period 5.0
create_clock -name clk -period $clk_period [get_ports clk]

# 5% on every cell and net, early and late
set_timing_derate -early 0.95 -cell_delay -net_delay
set_timing_derate -late 1.05 -cell_delay -net_delay

# Inputs
# We assume a synchronous host that launches code, mode, fcount and the release of rst_n from its
# own flops on the same clk edge, with its clock-to-output and wiring between 0.2 ns and 2.0 ns.
set inputs [get_ports {code[*] mode fcount[*] rst_n}]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_input_delay -clock clk -max 2.0 $inputs
set_input_delay -clock clk -min 0.2 $inputs

# Enable lines
# We assume the decoder sits below the array, so each enable runs up the centre line in Metal4,
# at most 1.12 mm to the top row, then across the array to one cell in each half. With the kit's
# per-area and fringe values, the drawn crossing with its channel tracks and columns has 59 fF
# (en) and 62 fF (fl), and the 0.3 um feed 104 fF, which we double for its neighbours in the
# bundle. The two cells' gates add 29 fF (en, 9.5 um of gate width each) and 48 fF (fl, 16 um) at
# the 1.5 fF/um of sg13g2_inv_4's input. That gives 0.30 pF to 0.32 pF, rounded up here.
set enables [get_ports {en_m[*] fl_m[*] en_b[*] fl_b[*]}]
set_load 0.35 $enables

# Every enable must have settled at the pin 1.0 ns after the clk edge, so that all cells switch
# within 2.5 LO cycles of each other and PRE, which starts with fl and ends with en, lasts the
# period to within 1 ns. The line's own resistance (about 470 ohms) adds about 0.08 ns.
set_output_delay -clock clk -max [expr {$clk_period - 1.0}] $enables
set_output_delay -clock clk -min 0.0 $enables
