PAUFLO fullscale: code 63 in ground mode at 2.44 GHz
.param f0=2.44e9 code=63 fset=0
.include $ROOT/benches/core_fixture.inc

.tran 5p 10n
.control
run
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata fullscale.txt v(out) v(vdd2) i(vvdd2) v(vdd) i(vvdd)
rusage time
.endc
.end
