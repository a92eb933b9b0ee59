* PAUFLO core fixture: supplies, bench LO, static enables for one state, balun and 50 ohm load
* A deck sets f0, code and fset (floated LSBs, 0 in ground mode) and may change them with alterparam and reset
.include $ROOT/circuits/pa_array_wires.spice
.include $ROOT/circuits/pa_array.spice
.include $ROOT/circuits/pa_cell_b1.spice
.include $ROOT/circuits/pa_cell_b0.spice
.include $ROOT/benches/presets.inc

* supplies; the enable buffers have their own so that vdd carries only the core
Vvdd vdd 0 {vdd}
Vvdd2 vdd2 0 {vdd2}
Vbench vdd_bench 0 {vdd}

* bench LO, two phases through 50 ohm, 30 ps edges
Vlop lop_s 0 pulse(0 {vdd} 0 {tedge} {tedge} {0.5/f0-tedge} {1/f0})
Rlop lop_s lo_p 50
Vlon lon_s 0 pulse({vdd} 0 0 {tedge} {tedge} {0.5/f0-tedge} {1/f0})
Rlon lon_s lo_n 50

* enables as the decoder sets them for code and fset; floated cells float from the start, with
* the plate at vdd from the keeper, and ON cells turn on at ton through kit buffers
.func flm(i) {i >= 15-floor(fset/4) ? 1 : 0}
.func onm(i) {code >= 63-fset ? (i >= 15-floor(fset/4) ? 0 : 1) : (i < floor(code/4) ? 1 : 0)}
.param flb1={floor(fset/2)%2} flb0={fset%2}
.param onb1={code >= 63-fset ? 1-floor(fset/2)%2 : ((floor(code/2)%2 == 1 && floor(fset/2)%2 == 0) || (code%2 == 1 && fset%2 == 1 && floor(fset/2)%2 == 0) ? 1 : 0)}
.param onb0={code >= 63-fset ? 1-fset%2 : ((code%2 == 1 && fset%2 == 0) || (floor(code/2)%2 == 1 && floor(fset/2)%2 == 1 && fset%2 == 0) ? 1 : 0)}
.param tedge=30p ton=0.3n
Ven_m_14 en_m_14_s 0 pwl(0 0 {ton} 0 {ton+50p} {vdd*onm(14)})
Vfl_m_14 fl_m_14_s 0 {vdd*flm(14)}
Ven_m_13 en_m_13_s 0 pwl(0 0 {ton} 0 {ton+50p} {vdd*onm(13)})
Vfl_m_13 fl_m_13_s 0 {vdd*flm(13)}
Ven_m_12 en_m_12_s 0 pwl(0 0 {ton} 0 {ton+50p} {vdd*onm(12)})
Vfl_m_12 fl_m_12_s 0 {vdd*flm(12)}
Ven_m_11 en_m_11_s 0 pwl(0 0 {ton} 0 {ton+50p} {vdd*onm(11)})
Vfl_m_11 fl_m_11_s 0 {vdd*flm(11)}
Ven_m_10 en_m_10_s 0 pwl(0 0 {ton} 0 {ton+50p} {vdd*onm(10)})
Vfl_m_10 fl_m_10_s 0 {vdd*flm(10)}
Ven_m_9 en_m_9_s 0 pwl(0 0 {ton} 0 {ton+50p} {vdd*onm(9)})
Vfl_m_9 fl_m_9_s 0 {vdd*flm(9)}
Ven_m_8 en_m_8_s 0 pwl(0 0 {ton} 0 {ton+50p} {vdd*onm(8)})
Vfl_m_8 fl_m_8_s 0 {vdd*flm(8)}
Ven_m_7 en_m_7_s 0 pwl(0 0 {ton} 0 {ton+50p} {vdd*onm(7)})
Vfl_m_7 fl_m_7_s 0 {vdd*flm(7)}
Ven_m_6 en_m_6_s 0 pwl(0 0 {ton} 0 {ton+50p} {vdd*onm(6)})
Vfl_m_6 fl_m_6_s 0 {vdd*flm(6)}
Ven_m_5 en_m_5_s 0 pwl(0 0 {ton} 0 {ton+50p} {vdd*onm(5)})
Vfl_m_5 fl_m_5_s 0 {vdd*flm(5)}
Ven_m_4 en_m_4_s 0 pwl(0 0 {ton} 0 {ton+50p} {vdd*onm(4)})
Vfl_m_4 fl_m_4_s 0 {vdd*flm(4)}
Ven_m_3 en_m_3_s 0 pwl(0 0 {ton} 0 {ton+50p} {vdd*onm(3)})
Vfl_m_3 fl_m_3_s 0 {vdd*flm(3)}
Ven_m_2 en_m_2_s 0 pwl(0 0 {ton} 0 {ton+50p} {vdd*onm(2)})
Vfl_m_2 fl_m_2_s 0 {vdd*flm(2)}
Ven_m_1 en_m_1_s 0 pwl(0 0 {ton} 0 {ton+50p} {vdd*onm(1)})
Vfl_m_1 fl_m_1_s 0 {vdd*flm(1)}
Ven_m_0 en_m_0_s 0 pwl(0 0 {ton} 0 {ton+50p} {vdd*onm(0)})
Vfl_m_0 fl_m_0_s 0 {vdd*flm(0)}
Ven_b_1 en_b_1_s 0 pwl(0 0 {ton} 0 {ton+50p} {vdd*onb1})
Vfl_b_1 fl_b_1_s 0 {vdd*flb1}
Ven_b_0 en_b_0_s 0 pwl(0 0 {ton} 0 {ton+50p} {vdd*onb0})
Vfl_b_0 fl_b_0_s 0 {vdd*flb0}
Ren_m_14 en_m_14_s en_m_14_i 200
Xd_en_m_14 en_m_14 en_m_14_i vdd_bench 0 sg13g2_buf_2
Ren_m_13 en_m_13_s en_m_13_i 200
Xd_en_m_13 en_m_13 en_m_13_i vdd_bench 0 sg13g2_buf_2
Ren_m_12 en_m_12_s en_m_12_i 200
Xd_en_m_12 en_m_12 en_m_12_i vdd_bench 0 sg13g2_buf_2
Ren_m_11 en_m_11_s en_m_11_i 200
Xd_en_m_11 en_m_11 en_m_11_i vdd_bench 0 sg13g2_buf_2
Ren_m_10 en_m_10_s en_m_10_i 200
Xd_en_m_10 en_m_10 en_m_10_i vdd_bench 0 sg13g2_buf_2
Ren_m_9 en_m_9_s en_m_9_i 200
Xd_en_m_9 en_m_9 en_m_9_i vdd_bench 0 sg13g2_buf_2
Ren_m_8 en_m_8_s en_m_8_i 200
Xd_en_m_8 en_m_8 en_m_8_i vdd_bench 0 sg13g2_buf_2
Ren_m_7 en_m_7_s en_m_7_i 200
Xd_en_m_7 en_m_7 en_m_7_i vdd_bench 0 sg13g2_buf_2
Ren_m_6 en_m_6_s en_m_6_i 200
Xd_en_m_6 en_m_6 en_m_6_i vdd_bench 0 sg13g2_buf_2
Ren_m_5 en_m_5_s en_m_5_i 200
Xd_en_m_5 en_m_5 en_m_5_i vdd_bench 0 sg13g2_buf_2
Ren_m_4 en_m_4_s en_m_4_i 200
Xd_en_m_4 en_m_4 en_m_4_i vdd_bench 0 sg13g2_buf_2
Ren_m_3 en_m_3_s en_m_3_i 200
Xd_en_m_3 en_m_3 en_m_3_i vdd_bench 0 sg13g2_buf_2
Ren_m_2 en_m_2_s en_m_2_i 200
Xd_en_m_2 en_m_2 en_m_2_i vdd_bench 0 sg13g2_buf_2
Ren_m_1 en_m_1_s en_m_1_i 200
Xd_en_m_1 en_m_1 en_m_1_i vdd_bench 0 sg13g2_buf_2
Ren_m_0 en_m_0_s en_m_0_i 200
Xd_en_m_0 en_m_0 en_m_0_i vdd_bench 0 sg13g2_buf_2
Rfl_m_14 fl_m_14_s fl_m_14_i 200
Xd_fl_m_14 fl_m_14 fl_m_14_i vdd_bench 0 sg13g2_buf_2
Rfl_m_13 fl_m_13_s fl_m_13_i 200
Xd_fl_m_13 fl_m_13 fl_m_13_i vdd_bench 0 sg13g2_buf_2
Rfl_m_12 fl_m_12_s fl_m_12_i 200
Xd_fl_m_12 fl_m_12 fl_m_12_i vdd_bench 0 sg13g2_buf_2
Rfl_m_11 fl_m_11_s fl_m_11_i 200
Xd_fl_m_11 fl_m_11 fl_m_11_i vdd_bench 0 sg13g2_buf_2
Rfl_m_10 fl_m_10_s fl_m_10_i 200
Xd_fl_m_10 fl_m_10 fl_m_10_i vdd_bench 0 sg13g2_buf_2
Rfl_m_9 fl_m_9_s fl_m_9_i 200
Xd_fl_m_9 fl_m_9 fl_m_9_i vdd_bench 0 sg13g2_buf_2
Rfl_m_8 fl_m_8_s fl_m_8_i 200
Xd_fl_m_8 fl_m_8 fl_m_8_i vdd_bench 0 sg13g2_buf_2
Rfl_m_7 fl_m_7_s fl_m_7_i 200
Xd_fl_m_7 fl_m_7 fl_m_7_i vdd_bench 0 sg13g2_buf_2
Rfl_m_6 fl_m_6_s fl_m_6_i 200
Xd_fl_m_6 fl_m_6 fl_m_6_i vdd_bench 0 sg13g2_buf_2
Rfl_m_5 fl_m_5_s fl_m_5_i 200
Xd_fl_m_5 fl_m_5 fl_m_5_i vdd_bench 0 sg13g2_buf_2
Rfl_m_4 fl_m_4_s fl_m_4_i 200
Xd_fl_m_4 fl_m_4 fl_m_4_i vdd_bench 0 sg13g2_buf_2
Rfl_m_3 fl_m_3_s fl_m_3_i 200
Xd_fl_m_3 fl_m_3 fl_m_3_i vdd_bench 0 sg13g2_buf_2
Rfl_m_2 fl_m_2_s fl_m_2_i 200
Xd_fl_m_2 fl_m_2 fl_m_2_i vdd_bench 0 sg13g2_buf_2
Rfl_m_1 fl_m_1_s fl_m_1_i 200
Xd_fl_m_1 fl_m_1 fl_m_1_i vdd_bench 0 sg13g2_buf_2
Rfl_m_0 fl_m_0_s fl_m_0_i 200
Xd_fl_m_0 fl_m_0 fl_m_0_i vdd_bench 0 sg13g2_buf_2
Ren_b_1 en_b_1_s en_b_1_i 200
Xd_en_b_1 en_b_1 en_b_1_i vdd_bench 0 sg13g2_buf_2
Rfl_b_1 fl_b_1_s fl_b_1_i 200
Xd_fl_b_1 fl_b_1 fl_b_1_i vdd_bench 0 sg13g2_buf_2
Ren_b_0 en_b_0_s en_b_0_i 200
Xd_en_b_0 en_b_0 en_b_0_i vdd_bench 0 sg13g2_buf_2
Rfl_b_0 fl_b_0_s fl_b_0_i 200
Xd_fl_b_0 fl_b_0 fl_b_0_i vdd_bench 0 sg13g2_buf_2

* pa_core's blocks, with the array at the top as xdut so that probes reach its cells in the extracted netlist too
Xlodrv lo_p lo_n lo_an lo_ap lo_bn lo_bp vdd 0 pa_lodrv
Xbias vcasn vcasp vpb vdd2 0 pa_bias
Xdut rf_p rf_n lo_an lo_ap lo_bn lo_bp en_m_14 en_m_13 en_m_12 en_m_11 en_m_10 en_m_9 en_m_8 en_m_7 en_m_6 en_m_5 en_m_4 en_m_3 en_m_2 en_m_1 en_m_0 fl_m_14 fl_m_13 fl_m_12 fl_m_11 fl_m_10 fl_m_9 fl_m_8 fl_m_7 fl_m_6 fl_m_5 fl_m_4 fl_m_3 fl_m_2 fl_m_1 fl_m_0 en_b_1 en_b_0 fl_b_1 fl_b_0 vcasn vcasp vpb vdd vdd2 0 pa_array
Xwires rf_p rf_n lo_an lo_ap lo_bn lo_bp xdut.pl_mp0 xdut.pl_mp1 xdut.pl_mp2 xdut.pl_mp3 xdut.pl_mp4 xdut.pl_mp5 xdut.pl_mp6 xdut.pl_mp7 xdut.pl_mp8 xdut.pl_mp9 xdut.pl_mp10 xdut.pl_mp11 xdut.pl_mp12 xdut.pl_mp13 xdut.pl_mp14 xdut.pl_bp1 xdut.pl_bp0 xdut.pl_mn0 xdut.pl_mn1 xdut.pl_mn2 xdut.pl_mn3 xdut.pl_mn4 xdut.pl_mn5 xdut.pl_mn6 xdut.pl_mn7 xdut.pl_mn8 xdut.pl_mn9 xdut.pl_mn10 xdut.pl_mn11 xdut.pl_mn12 xdut.pl_mn13 xdut.pl_mn14 xdut.pl_bn1 xdut.pl_bn0 0 pa_array_wires
Xbalun rf_p rf_n out 0 balun
Rload out 0 50
