PAUFLO function: nine dwells through the decoder, float codes 3, 4, 16 and state C, then ground codes 27, 32, 33, 62, 63
* Reset is held over the clk edge at 2.5 ns with code 3 in float mode already applied, so every
* cell must stay OFF until dwell k is loaded at 7.5 ns + 5 ns k. Inputs change midway between edges.
* fcount = 36 (F_NOM); ground code 27 = 63 - F_NOM has the ON cells of state C with the rest grounded.
.param f0=2.44e9
.include $ROOT/benches/top_fixture.inc

Vc5 c5 0 pwl(0 {vdd*0} 20n {vdd*0} 20.05n {vdd*1} 25n {vdd*1} 25.05n {vdd*0} 30n {vdd*0} 30.05n {vdd*1})
Rc5 c5 code_5 {rin}
Vc4 c4 0 pwl(0 {vdd*0} 15n {vdd*0} 15.05n {vdd*1} 30n {vdd*1} 30.05n {vdd*0} 40n {vdd*0} 40.05n {vdd*1})
Rc4 c4 code_4 {rin}
Vc3 c3 0 pwl(0 {vdd*0} 20n {vdd*0} 20.05n {vdd*1} 30n {vdd*1} 30.05n {vdd*0} 40n {vdd*0} 40.05n {vdd*1})
Rc3 c3 code_3 {rin}
Vc2 c2 0 pwl(0 {vdd*0} 10n {vdd*0} 10.05n {vdd*1} 15n {vdd*1} 15.05n {vdd*0} 20n {vdd*0} 20.05n {vdd*1} 25n {vdd*1} 25.05n {vdd*0} 40n {vdd*0} 40.05n {vdd*1})
Rc2 c2 code_2 {rin}
Vc1 c1 0 pwl(0 {vdd*1} 10n {vdd*1} 10.05n {vdd*0} 20n {vdd*0} 20.05n {vdd*1} 30n {vdd*1} 30.05n {vdd*0} 40n {vdd*0} 40.05n {vdd*1})
Rc1 c1 code_1 {rin}
Vc0 c0 0 pwl(0 {vdd*1} 10n {vdd*1} 10.05n {vdd*0} 20n {vdd*0} 20.05n {vdd*1} 30n {vdd*1} 30.05n {vdd*0} 35n {vdd*0} 35.05n {vdd*1} 40n {vdd*1} 40.05n {vdd*0} 45n {vdd*0} 45.05n {vdd*1})
Rc0 c0 code_0 {rin}
Vmode m 0 pwl(0 {vdd*1} 25n {vdd*1} 25.05n {vdd*0})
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

.tran 5p 52.5n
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
