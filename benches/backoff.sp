PAUFLO backoff: peak, then float-mode states around 6 dB and 12 dB below it
* Float mode floats F_MIN = 30 LSBs, the decoder's floor; state 1 is state C, with every other cell ON
.param f0=2.44e9 code=63 fset=0
.include $ROOT/benches/core_fixture.inc

.control
set wr_singlescale
set wr_vecnames
option numdgt=7

tran 5p 8n
wrdata backoff_0.txt v(out) v(vdd2) i(vvdd2) v(vdd) i(vvdd)
rusage time

alterparam fset=30
alterparam code=63
reset
tran 5p 8n
wrdata backoff_1.txt v(out) v(vdd2) i(vvdd2) v(vdd) i(vvdd)
rusage time

alterparam code=26
reset
tran 5p 8n
wrdata backoff_2.txt v(out) v(vdd2) i(vvdd2) v(vdd) i(vvdd)
rusage time

alterparam code=22
reset
tran 5p 8n
wrdata backoff_3.txt v(out) v(vdd2) i(vvdd2) v(vdd) i(vvdd)
rusage time

alterparam code=15
reset
tran 5p 8n
wrdata backoff_4.txt v(out) v(vdd2) i(vvdd2) v(vdd) i(vvdd)
rusage time

alterparam code=12
reset
tran 5p 8n
wrdata backoff_5.txt v(out) v(vdd2) i(vvdd2) v(vdd) i(vvdd)
rusage time
.endc
.end
