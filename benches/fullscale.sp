PAUFLO fullscale: code 63 in ground mode at 2.44 GHz
.param f0=2.44e9 code=63 fset=0
.include $ROOT/benches/core_fixture.inc

.tran 5p 10n
.control
run
set wr_singlescale
set wr_vecnames
option numdgt=7
* supplies and load, MSB cell 7 of side p for the overlap and the plate, the nodes of the balun's loss resistors
wrdata fullscale.txt v(out) v(vdd2) i(vvdd2) v(vdd) i(vvdd) v(xdut.xmp7.gn) v(xdut.xmp7.gpp) v(xdut.pl_mp7) v(xbalun.ls_p) v(xbalun.m_p) v(xbalun.lb_p) v(xbalun.ls_n)
rusage time
.endc
.end
