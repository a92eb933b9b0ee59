PAUFLO function: nine dwells through the decoder, float codes 3, 4, 16 and state C, then ground codes 27, 32, 33, 62, 63
* Reset is held over the clk edge at 0.5 ns with code 3 in float mode already applied, so every cell
* must stay OFF until the edge at 1.5 ns loads dwell 0. Inputs change midway between edges.
* Dwell 0 is the PRE period of the floated cells and dwell 1 their first FLOAT period. Both last the
* rated 5 ns, because the small output of codes 3 and 4 rings by 1% to 6% for about 3 ns after the
* nine cells change state. The other dwells last 4.5 ns, a clk faster than the 200 MHz of the
* datasheet, since the RTL decoder has no timing. Their output settles about 2.3 ns after a load
* at tt and still moves by 0.5% a cycle after 3.5 ns at ss_hot.
* fcount = 36 (F_NOM); ground code 27 = 63 - F_NOM has the ON cells of state C with the rest grounded.
.param f0=2.44e9 trst=1n
.include $ROOT/benches/top_fixture.inc

Vclk clk_s 0 pwl(0 0 0.475n 0 0.525n {vdd} 0.975n {vdd} 1.025n 0
+ 1.475n 0 1.525n {vdd} 1.975n {vdd} 2.025n 0 6.475n 0 6.525n {vdd} 6.975n {vdd} 7.025n 0
+ 11.475n 0 11.525n {vdd} 11.975n {vdd} 12.025n 0 15.975n 0 16.025n {vdd} 16.475n {vdd} 16.525n 0
+ 20.475n 0 20.525n {vdd} 20.975n {vdd} 21.025n 0 24.975n 0 25.025n {vdd} 25.475n {vdd} 25.525n 0
+ 29.475n 0 29.525n {vdd} 29.975n {vdd} 30.025n 0 33.975n 0 34.025n {vdd} 34.475n {vdd} 34.525n 0
+ 38.475n 0 38.525n {vdd} 38.975n {vdd} 39.025n 0)
Vc5 c5 0 pwl(0 {vdd*0} 13.75n {vdd*0} 13.8n {vdd*1} 18.25n {vdd*1} 18.3n {vdd*0} 22.75n {vdd*0} 22.8n {vdd*1})
Rc5 c5 code_5 {rin}
Vc4 c4 0 pwl(0 {vdd*0} 9n {vdd*0} 9.05n {vdd*1} 22.75n {vdd*1} 22.8n {vdd*0} 31.75n {vdd*0} 31.8n {vdd*1})
Rc4 c4 code_4 {rin}
Vc3 c3 0 pwl(0 {vdd*0} 13.75n {vdd*0} 13.8n {vdd*1} 22.75n {vdd*1} 22.8n {vdd*0} 31.75n {vdd*0} 31.8n {vdd*1})
Rc3 c3 code_3 {rin}
Vc2 c2 0 pwl(0 {vdd*0} 4n {vdd*0} 4.05n {vdd*1} 9n {vdd*1} 9.05n {vdd*0} 13.75n {vdd*0} 13.8n {vdd*1} 18.25n {vdd*1} 18.3n {vdd*0} 31.75n {vdd*0} 31.8n {vdd*1})
Rc2 c2 code_2 {rin}
Vc1 c1 0 pwl(0 {vdd*1} 4n {vdd*1} 4.05n {vdd*0} 13.75n {vdd*0} 13.8n {vdd*1} 22.75n {vdd*1} 22.8n {vdd*0} 31.75n {vdd*0} 31.8n {vdd*1})
Rc1 c1 code_1 {rin}
Vc0 c0 0 pwl(0 {vdd*1} 4n {vdd*1} 4.05n {vdd*0} 13.75n {vdd*0} 13.8n {vdd*1} 22.75n {vdd*1} 22.8n {vdd*0} 27.25n {vdd*0} 27.3n {vdd*1} 31.75n {vdd*1} 31.8n {vdd*0} 36.25n {vdd*0} 36.3n {vdd*1})
Rc0 c0 code_0 {rin}
Vmode m 0 pwl(0 {vdd*1} 18.25n {vdd*1} 18.3n {vdd*0})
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

.tran 5p 43n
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
