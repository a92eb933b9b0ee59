* PAUFLO top fixture: supplies, bench LO, clock and reset, co-simulated decoder, balun and 50 ohm load
* A deck sets trst and adds the sources of clk (at clk_s), code, mode and fcount (through rin) and the analysis
.include $ROOT/circuits/pa_array_wires.spice
.include $ROOT/circuits/pa_array.spice
.include $ROOT/circuits/pa_cell_b1.spice
.include $ROOT/circuits/pa_cell_b0.spice
.include $ROOT/benches/presets.inc
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.param tedge=30p rin=200

* one supply for the core and its decoder
Vvdd vdd 0 {vdd}
Vvdd2 vdd2 0 {vdd2}

* bench LO, two phases through 50 ohm, 30 ps edges
Vlop lop_s 0 pulse(0 {vdd} 0 {tedge} {tedge} {0.5/f0-tedge} {1/f0})
Rlop lop_s lo_p 50
Vlon lon_s 0 pulse({vdd} 0 0 {tedge} {tedge} {0.5/f0-tedge} {1/f0})
Rlon lon_s lo_n 50

* amplitude clock from the deck's source at clk_s; reset held over its first edge
Rclk clk_s clk 50
Vrst rst_s 0 pwl(0 0 {trst} 0 {trst+50p} {vdd})
Rrst rst_s rst_n {rin}

* Decoder
* The RTL runs in Verilator through d_cosim, once for the ON enables and once for the FLOAT
* enables, because a d_cosim vector holds at most 32 bits. Kit buffers stand for the decoder's
* input and output cells, so the bench sources see a gate load and the enables a real edge.
* Every bridge sets its own delays and edges, since XSPICE defaults them to 1 ns. Two d_cosim
* instances with the same irreversible value crash ngspice, and with 0 the outputs never move.
* XSPICE devices make ngspice cut trtol from 7 to 1, which doubled the time points of step. We
* set it back to the value of every other deck, so figures stay comparable with fullscale.
.option xtrtol=7
.model decoder_en d_cosim simulation="$ROOT/build/decoder_en.so" delay=0 irreversible=1
.model decoder_fl d_cosim simulation="$ROOT/build/decoder_fl.so" delay=0 irreversible=2
.model decoder_in adc_bridge in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=1p fall_delay=1p
.model decoder_out dac_bridge out_low=0 out_high={vdd} out_undef={0.5*vdd} t_rise=50p t_fall=50p

Xin_clk clk_b clk vdd 0 sg13g2_buf_2
Xin_rst rst_n_b rst_n vdd 0 sg13g2_buf_2
Xin_c5 code_5_b code_5 vdd 0 sg13g2_buf_2
Xin_c4 code_4_b code_4 vdd 0 sg13g2_buf_2
Xin_c3 code_3_b code_3 vdd 0 sg13g2_buf_2
Xin_c2 code_2_b code_2 vdd 0 sg13g2_buf_2
Xin_c1 code_1_b code_1 vdd 0 sg13g2_buf_2
Xin_c0 code_0_b code_0 vdd 0 sg13g2_buf_2
Xin_mode mode_b mode vdd 0 sg13g2_buf_2
Xin_f5 fcount_5_b fcount_5 vdd 0 sg13g2_buf_2
Xin_f4 fcount_4_b fcount_4 vdd 0 sg13g2_buf_2
Xin_f3 fcount_3_b fcount_3 vdd 0 sg13g2_buf_2
Xin_f2 fcount_2_b fcount_2 vdd 0 sg13g2_buf_2
Xin_f1 fcount_1_b fcount_1 vdd 0 sg13g2_buf_2
Xin_f0 fcount_0_b fcount_0 vdd 0 sg13g2_buf_2
Ain [clk_b rst_n_b code_5_b code_4_b code_3_b code_2_b code_1_b code_0_b mode_b fcount_5_b fcount_4_b fcount_3_b fcount_2_b fcount_1_b fcount_0_b]
+ [clk_d rst_n_d code_5_d code_4_d code_3_d code_2_d code_1_d code_0_d mode_d fcount_5_d fcount_4_d fcount_3_d fcount_2_d fcount_1_d fcount_0_d] decoder_in

Aen [clk_d rst_n_d code_5_d code_4_d code_3_d code_2_d code_1_d code_0_d mode_d fcount_5_d fcount_4_d fcount_3_d fcount_2_d fcount_1_d fcount_0_d]
+ [en_m_14_d en_m_13_d en_m_12_d en_m_11_d en_m_10_d en_m_9_d en_m_8_d en_m_7_d en_m_6_d en_m_5_d en_m_4_d en_m_3_d en_m_2_d en_m_1_d en_m_0_d en_b_1_d en_b_0_d] decoder_en
Afl [clk_d rst_n_d code_5_d code_4_d code_3_d code_2_d code_1_d code_0_d mode_d fcount_5_d fcount_4_d fcount_3_d fcount_2_d fcount_1_d fcount_0_d]
+ [fl_m_14_d fl_m_13_d fl_m_12_d fl_m_11_d fl_m_10_d fl_m_9_d fl_m_8_d fl_m_7_d fl_m_6_d fl_m_5_d fl_m_4_d fl_m_3_d fl_m_2_d fl_m_1_d fl_m_0_d fl_b_1_d fl_b_0_d] decoder_fl

Aout [en_m_14_d en_m_13_d en_m_12_d en_m_11_d en_m_10_d en_m_9_d en_m_8_d en_m_7_d en_m_6_d en_m_5_d en_m_4_d en_m_3_d en_m_2_d en_m_1_d en_m_0_d en_b_1_d en_b_0_d
+ fl_m_14_d fl_m_13_d fl_m_12_d fl_m_11_d fl_m_10_d fl_m_9_d fl_m_8_d fl_m_7_d fl_m_6_d fl_m_5_d fl_m_4_d fl_m_3_d fl_m_2_d fl_m_1_d fl_m_0_d fl_b_1_d fl_b_0_d]
+ [en_m_14_q en_m_13_q en_m_12_q en_m_11_q en_m_10_q en_m_9_q en_m_8_q en_m_7_q en_m_6_q en_m_5_q en_m_4_q en_m_3_q en_m_2_q en_m_1_q en_m_0_q en_b_1_q en_b_0_q
+ fl_m_14_q fl_m_13_q fl_m_12_q fl_m_11_q fl_m_10_q fl_m_9_q fl_m_8_q fl_m_7_q fl_m_6_q fl_m_5_q fl_m_4_q fl_m_3_q fl_m_2_q fl_m_1_q fl_m_0_q fl_b_1_q fl_b_0_q] decoder_out

Xout_en_m_14 en_m_14 en_m_14_q vdd 0 sg13g2_buf_2
Xout_en_m_13 en_m_13 en_m_13_q vdd 0 sg13g2_buf_2
Xout_en_m_12 en_m_12 en_m_12_q vdd 0 sg13g2_buf_2
Xout_en_m_11 en_m_11 en_m_11_q vdd 0 sg13g2_buf_2
Xout_en_m_10 en_m_10 en_m_10_q vdd 0 sg13g2_buf_2
Xout_en_m_9 en_m_9 en_m_9_q vdd 0 sg13g2_buf_2
Xout_en_m_8 en_m_8 en_m_8_q vdd 0 sg13g2_buf_2
Xout_en_m_7 en_m_7 en_m_7_q vdd 0 sg13g2_buf_2
Xout_en_m_6 en_m_6 en_m_6_q vdd 0 sg13g2_buf_2
Xout_en_m_5 en_m_5 en_m_5_q vdd 0 sg13g2_buf_2
Xout_en_m_4 en_m_4 en_m_4_q vdd 0 sg13g2_buf_2
Xout_en_m_3 en_m_3 en_m_3_q vdd 0 sg13g2_buf_2
Xout_en_m_2 en_m_2 en_m_2_q vdd 0 sg13g2_buf_2
Xout_en_m_1 en_m_1 en_m_1_q vdd 0 sg13g2_buf_2
Xout_en_m_0 en_m_0 en_m_0_q vdd 0 sg13g2_buf_2
Xout_en_b_1 en_b_1 en_b_1_q vdd 0 sg13g2_buf_2
Xout_en_b_0 en_b_0 en_b_0_q vdd 0 sg13g2_buf_2
Xout_fl_m_14 fl_m_14 fl_m_14_q vdd 0 sg13g2_buf_2
Xout_fl_m_13 fl_m_13 fl_m_13_q vdd 0 sg13g2_buf_2
Xout_fl_m_12 fl_m_12 fl_m_12_q vdd 0 sg13g2_buf_2
Xout_fl_m_11 fl_m_11 fl_m_11_q vdd 0 sg13g2_buf_2
Xout_fl_m_10 fl_m_10 fl_m_10_q vdd 0 sg13g2_buf_2
Xout_fl_m_9 fl_m_9 fl_m_9_q vdd 0 sg13g2_buf_2
Xout_fl_m_8 fl_m_8 fl_m_8_q vdd 0 sg13g2_buf_2
Xout_fl_m_7 fl_m_7 fl_m_7_q vdd 0 sg13g2_buf_2
Xout_fl_m_6 fl_m_6 fl_m_6_q vdd 0 sg13g2_buf_2
Xout_fl_m_5 fl_m_5 fl_m_5_q vdd 0 sg13g2_buf_2
Xout_fl_m_4 fl_m_4 fl_m_4_q vdd 0 sg13g2_buf_2
Xout_fl_m_3 fl_m_3 fl_m_3_q vdd 0 sg13g2_buf_2
Xout_fl_m_2 fl_m_2 fl_m_2_q vdd 0 sg13g2_buf_2
Xout_fl_m_1 fl_m_1 fl_m_1_q vdd 0 sg13g2_buf_2
Xout_fl_m_0 fl_m_0 fl_m_0_q vdd 0 sg13g2_buf_2
Xout_fl_b_1 fl_b_1 fl_b_1_q vdd 0 sg13g2_buf_2
Xout_fl_b_0 fl_b_0 fl_b_0_q vdd 0 sg13g2_buf_2

* pa_core's blocks, driven by the decoder's enables, with the array at the top as xdut so that the presets
* reach its cells in the extracted netlist too
Xlodrv lo_p lo_n lo_an lo_ap lo_bn lo_bp vdd 0 pa_lodrv
Xbias vcasn vcasp vpb vdd2 0 pa_bias
Xdut rf_p rf_n lo_an lo_ap lo_bn lo_bp en_m_14 en_m_13 en_m_12 en_m_11 en_m_10 en_m_9 en_m_8 en_m_7 en_m_6 en_m_5 en_m_4 en_m_3 en_m_2 en_m_1 en_m_0 fl_m_14 fl_m_13 fl_m_12 fl_m_11 fl_m_10 fl_m_9 fl_m_8 fl_m_7 fl_m_6 fl_m_5 fl_m_4 fl_m_3 fl_m_2 fl_m_1 fl_m_0 en_b_1 en_b_0 fl_b_1 fl_b_0 vcasn vcasp vpb vdd vdd2 0 pa_array
Xwires rf_p rf_n lo_an lo_ap lo_bn lo_bp xdut.pl_mp0 xdut.pl_mp1 xdut.pl_mp2 xdut.pl_mp3 xdut.pl_mp4 xdut.pl_mp5 xdut.pl_mp6 xdut.pl_mp7 xdut.pl_mp8 xdut.pl_mp9 xdut.pl_mp10 xdut.pl_mp11 xdut.pl_mp12 xdut.pl_mp13 xdut.pl_mp14 xdut.pl_bp1 xdut.pl_bp0 xdut.pl_mn0 xdut.pl_mn1 xdut.pl_mn2 xdut.pl_mn3 xdut.pl_mn4 xdut.pl_mn5 xdut.pl_mn6 xdut.pl_mn7 xdut.pl_mn8 xdut.pl_mn9 xdut.pl_mn10 xdut.pl_mn11 xdut.pl_mn12 xdut.pl_mn13 xdut.pl_mn14 xdut.pl_bn1 xdut.pl_bn0 0 pa_array_wires
Xbalun rf_p rf_n out 0 balun
Rload out 0 50
