PAUFLO function: nine dwells through the decoder, float codes 3, 4, 16 and state C, then ground codes 27, 32, 33, 62, 63
* Each dwell is one clk period, loaded at 2.5 ns + 5 ns k; inputs change midway between edges.
* fcount = 36 (F_NOM); ground code 27 = 63 - F_NOM has the ON cells of state C with the rest grounded.
.param f0=2.44e9
.include $ROOT/benches/top_fixture.inc

Vc5 c5 0 pwl(0 {vdd*0} 15n {vdd*0} 15.05n {vdd*1} 20n {vdd*1} 20.05n {vdd*0} 25n {vdd*0} 25.05n {vdd*1})
Rc5 c5 code_5 {rin}
Vc4 c4 0 pwl(0 {vdd*0} 10n {vdd*0} 10.05n {vdd*1} 25n {vdd*1} 25.05n {vdd*0} 35n {vdd*0} 35.05n {vdd*1})
Rc4 c4 code_4 {rin}
Vc3 c3 0 pwl(0 {vdd*0} 15n {vdd*0} 15.05n {vdd*1} 25n {vdd*1} 25.05n {vdd*0} 35n {vdd*0} 35.05n {vdd*1})
Rc3 c3 code_3 {rin}
Vc2 c2 0 pwl(0 {vdd*0} 5n {vdd*0} 5.05n {vdd*1} 10n {vdd*1} 10.05n {vdd*0} 15n {vdd*0} 15.05n {vdd*1} 20n {vdd*1} 20.05n {vdd*0} 35n {vdd*0} 35.05n {vdd*1})
Rc2 c2 code_2 {rin}
Vc1 c1 0 pwl(0 {vdd*1} 5n {vdd*1} 5.05n {vdd*0} 15n {vdd*0} 15.05n {vdd*1} 25n {vdd*1} 25.05n {vdd*0} 35n {vdd*0} 35.05n {vdd*1})
Rc1 c1 code_1 {rin}
Vc0 c0 0 pwl(0 {vdd*1} 5n {vdd*1} 5.05n {vdd*0} 15n {vdd*0} 15.05n {vdd*1} 25n {vdd*1} 25.05n {vdd*0} 30n {vdd*0} 30.05n {vdd*1} 35n {vdd*1} 35.05n {vdd*0} 40n {vdd*0} 40.05n {vdd*1})
Rc0 c0 code_0 {rin}
Vmode m 0 pwl(0 {vdd*1} 20n {vdd*1} 20.05n {vdd*0})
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

.tran 5p 47.5n
.control
run
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata function.txt v(out) v(clk)
rusage time
.endc
.end
