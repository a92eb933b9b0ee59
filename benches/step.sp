PAUFLO step: code 0 to 63 in ground mode through the decoder, loaded by the clk edge at 1.5 ns
.param f0=2.44e9 trst=1n
.include $ROOT/benches/top_fixture.inc

* Code 63 is applied from the start while reset is held over the clk edge at 0.5 ns, so every
* cell is OFF (the enables of code 0) until the edge at 1.5 ns loads it. Mode and fcount stay 0.
* The clk stops after these two edges because later edges left a 0.1% ripple on the envelope.
* Settling is taken from 10 ns after the step to the end, 11 LO cycles later.
Vclk clk_s 0 pulse(0 {vdd} 475p 50p 50p 450p 1n 2)
Vc5 c5 0 {vdd}
Rc5 c5 code_5 {rin}
Rc4 c5 code_4 {rin}
Rc3 c5 code_3 {rin}
Rc2 c5 code_2 {rin}
Rc1 c5 code_1 {rin}
Rc0 c5 code_0 {rin}
Vmode mode_s 0 0
Rmode mode_s mode {rin}
Rf5 mode_s fcount_5 {rin}
Rf4 mode_s fcount_4 {rin}
Rf3 mode_s fcount_3 {rin}
Rf2 mode_s fcount_2 {rin}
Rf1 mode_s fcount_1 {rin}
Rf0 mode_s fcount_0 {rin}

.tran 5p 16.4n
.control
run
set wr_singlescale
set wr_vecnames
* decoder events can leave time points a femtosecond apart, so times are printed in full
option numdgt=17
wrdata step.txt v(out) v(clk)
wrdata step_enables.txt v(en_m_14) v(en_m_13) v(en_m_12) v(en_m_11) v(en_m_10) v(en_m_9) v(en_m_8) v(en_m_7) v(en_m_6) v(en_m_5) v(en_m_4) v(en_m_3) v(en_m_2) v(en_m_1) v(en_m_0) v(en_b_1) v(en_b_0) v(fl_m_14) v(fl_m_13) v(fl_m_12) v(fl_m_11) v(fl_m_10) v(fl_m_9) v(fl_m_8) v(fl_m_7) v(fl_m_6) v(fl_m_5) v(fl_m_4) v(fl_m_3) v(fl_m_2) v(fl_m_1) v(fl_m_0) v(fl_b_1) v(fl_b_0)
rusage time
.endc
.end
