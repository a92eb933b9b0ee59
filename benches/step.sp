PAUFLO step: code 0 to 63 in ground mode through the decoder, loaded by the clk edge at 7.5 ns
.param f0=2.44e9
.include $ROOT/benches/top_fixture.inc

* code 63 is set up 2.5 ns before the edge at 7.5 ns; mode and fcount stay 0
Vc5 c5 0 pwl(0 0 5n 0 5.05n {vdd})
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

.tran 5p 22n
.control
run
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata step.txt v(out) v(clk)
rusage time
.endc
.end
