PAUFLO segment: codes 3 and 4 in ground mode, the hand-over from the binary cells to the first MSB cell
.param f0=2.44e9 code=3 fset=0
* Each run holds 8 whole LO cycles after the output settles, from 2.9 ns
.include $ROOT/benches/core_fixture.inc

* trapezoidal with a 10 ps cap, which matched gear at 5 ps in every sample (doc/simulator-settings.md)
.option method=trap

.control
set wr_singlescale
set wr_vecnames
option numdgt=7

tran 10p 6.15n
wrdata segment_3.txt v(out) v(vdd2) i(vvdd2) v(vdd) i(vvdd)
rusage time

alterparam code=4
reset
tran 10p 6.15n
wrdata segment_4.txt v(out) v(vdd2) i(vvdd2) v(vdd) i(vvdd)
rusage time
.endc
.end
