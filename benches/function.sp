PAUFLO function: nine dwells through the decoder, float codes 3, 4, 16 and state C, then ground codes 27, 32, 33, 62, 63
* Reset is held over the clk edge at 0.5 ns with code 3 in float mode already applied, so every cell
* must stay OFF until the edge at 1.5 ns loads dwell 0. Inputs change midway between edges.
* Dwell 0 is the PRE period of the floated cells and lasts the rated 5 ns, since the code 3 output
* rings for about 3 ns on entry into PRE. The other dwells last 3.5 ns, a clk faster than the 200 MHz
* of the datasheet, because the output settles 2.3 ns after a load and the RTL decoder has no timing.
* fcount = 36 (F_NOM); ground code 27 = 63 - F_NOM has the ON cells of state C with the rest grounded.
.param f0=2.44e9 trst=1n
.include $ROOT/benches/top_fixture.inc

Vclk clk_s 0 pwl(0 0 0.475n 0 0.525n {vdd} 0.975n {vdd} 1.025n 0
+ 1.475n 0 1.525n {vdd} 1.975n {vdd} 2.025n 0 6.475n 0 6.525n {vdd} 6.975n {vdd} 7.025n 0
+ 9.975n 0 10.025n {vdd} 10.475n {vdd} 10.525n 0 13.475n 0 13.525n {vdd} 13.975n {vdd} 14.025n 0
+ 16.975n 0 17.025n {vdd} 17.475n {vdd} 17.525n 0 20.475n 0 20.525n {vdd} 20.975n {vdd} 21.025n 0
+ 23.975n 0 24.025n {vdd} 24.475n {vdd} 24.525n 0 27.475n 0 27.525n {vdd} 27.975n {vdd} 28.025n 0
+ 30.975n 0 31.025n {vdd} 31.475n {vdd} 31.525n 0)
Vc5 c5 0 pwl(0 {vdd*0} 11.75n {vdd*0} 11.8n {vdd*1} 15.25n {vdd*1} 15.3n {vdd*0} 18.75n {vdd*0} 18.8n {vdd*1})
Rc5 c5 code_5 {rin}
Vc4 c4 0 pwl(0 {vdd*0} 8.25n {vdd*0} 8.3n {vdd*1} 18.75n {vdd*1} 18.8n {vdd*0} 25.75n {vdd*0} 25.8n {vdd*1})
Rc4 c4 code_4 {rin}
Vc3 c3 0 pwl(0 {vdd*0} 11.75n {vdd*0} 11.8n {vdd*1} 18.75n {vdd*1} 18.8n {vdd*0} 25.75n {vdd*0} 25.8n {vdd*1})
Rc3 c3 code_3 {rin}
Vc2 c2 0 pwl(0 {vdd*0} 4n {vdd*0} 4.05n {vdd*1} 8.25n {vdd*1} 8.3n {vdd*0} 11.75n {vdd*0} 11.8n {vdd*1} 15.25n {vdd*1} 15.3n {vdd*0} 25.75n {vdd*0} 25.8n {vdd*1})
Rc2 c2 code_2 {rin}
Vc1 c1 0 pwl(0 {vdd*1} 4n {vdd*1} 4.05n {vdd*0} 11.75n {vdd*0} 11.8n {vdd*1} 18.75n {vdd*1} 18.8n {vdd*0} 25.75n {vdd*0} 25.8n {vdd*1})
Rc1 c1 code_1 {rin}
Vc0 c0 0 pwl(0 {vdd*1} 4n {vdd*1} 4.05n {vdd*0} 11.75n {vdd*0} 11.8n {vdd*1} 18.75n {vdd*1} 18.8n {vdd*0} 22.25n {vdd*0} 22.3n {vdd*1} 25.75n {vdd*1} 25.8n {vdd*0} 29.25n {vdd*0} 29.3n {vdd*1})
Rc0 c0 code_0 {rin}
Vmode m 0 pwl(0 {vdd*1} 15.25n {vdd*1} 15.3n {vdd*0})
Rmode m mode {rin}
Vf5 fc5 0 {vdd*1}
Rf5 fc5 fcount_5 {rin}
Vf4 fc4 0 {vdd*0}
Rf4 fc4 fcount_4 {rin}
Vf3 fc3 0 {vdd*0}
Rf3 fc3 fcount_3 {rin}
Vf2 fc2 0 {vdd*1}
Rf2 fc2 fcount_2 {rin}
Vf1 fc1 0 {vdd*0}
Rf1 fc1 fcount_1 {rin}
Vf0 fc0 0 {vdd*0}
Rf0 fc0 fcount_0 {rin}

.tran 5p 34.5n
.control
run
set wr_singlescale
set wr_vecnames
* decoder events can leave time points a femtosecond apart, so times are printed in full
option numdgt=17
wrdata function.txt v(out) v(clk)
wrdata function_enables.txt v(en_m_14) v(en_m_13) v(en_m_12) v(en_m_11) v(en_m_10) v(en_m_9) v(en_m_8) v(en_m_7) v(en_m_6) v(en_m_5) v(en_m_4) v(en_m_3) v(en_m_2) v(en_m_1) v(en_m_0) v(en_b_1) v(en_b_0) v(fl_m_14) v(fl_m_13) v(fl_m_12) v(fl_m_11) v(fl_m_10) v(fl_m_9) v(fl_m_8) v(fl_m_7) v(fl_m_6) v(fl_m_5) v(fl_m_4) v(fl_m_3) v(fl_m_2) v(fl_m_1) v(fl_m_0) v(fl_b_1) v(fl_b_0)
rusage time
.endc
.end
