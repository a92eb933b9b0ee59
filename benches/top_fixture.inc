* PAUFLO top fixture: supplies, bench LO, 200 MHz clock and reset, balun and 50 ohm load
* A deck adds the sources of code, mode and fcount (through rin) and the analysis
.include $ROOT/circuits/pa_top.spice
.include $ROOT/circuits/pa_core.spice
.include $ROOT/circuits/pa_array.spice
.include $ROOT/circuits/pa_cell_b1.spice
.include $ROOT/circuits/pa_cell_b0.spice
.include $ROOT/build/pa_decoder.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.param tedge=30p tclk=5n tclk0=2.5n rin=200

* one supply for the core and its decoder
Vvdd vdd 0 {vdd}
Vvdd2 vdd2 0 {vdd2}

* bench LO, two phases through 50 ohm, 30 ps edges
Vlop lop_s 0 pulse(0 {vdd} 0 {tedge} {tedge} {0.5/f0-tedge} {1/f0})
Rlop lop_s lo_p 50
Vlon lon_s 0 pulse({vdd} 0 0 {tedge} {tedge} {0.5/f0-tedge} {1/f0})
Rlon lon_s lo_n 50

* amplitude clock, rising edges at tclk0 + k tclk, and reset released at 1 ns
Vclk clk_s 0 pulse(0 {vdd} {tclk0-25p} 50p 50p {0.5*tclk-50p} {tclk})
Rclk clk_s clk 50
Vrst rst_s 0 pwl(0 0 1n 0 1.05n {vdd})
Rrst rst_s rst_n {rin}

Xdut lo_p lo_n clk rst_n code_5 code_4 code_3 code_2 code_1 code_0 mode fcount_5 fcount_4 fcount_3 fcount_2 fcount_1 fcount_0 rf_p rf_n vdd vdd2 0 pa_top
Xbalun rf_p rf_n out 0 balun
Rload out 0 50
