PAUFLO band: code 63 in ground mode at 2.2, 2.44 and 2.7 GHz
.param f0=2.2e9 code=63 fset=0
* Each run holds 8 whole LO cycles after the drawn array's rail current settles, from 3.6, 3.3 and 3.3 ns at
* 2.2, 2.44 and 2.7 GHz
.include $ROOT/benches/core_fixture.inc

* trapezoidal with a 10 ps cap, which matched gear at 5 ps within 0.012 dB (doc/simulator-settings.md)
.option method=trap

.control
set wr_singlescale
set wr_vecnames
option numdgt=7

tran 10p 7.28n
wrdata band_2200.txt v(out) v(vdd2) i(vvdd2) v(vdd) i(vvdd)
rusage time

alterparam f0=2.44e9
reset
tran 10p 6.56n
wrdata band_2440.txt v(out) v(vdd2) i(vvdd2) v(vdd) i(vvdd)
rusage time

alterparam f0=2.7e9
reset
tran 10p 6.3n
wrdata band_2700.txt v(out) v(vdd2) i(vvdd2) v(vdd) i(vvdd)
rusage time
.endc
.end
