measure test: 2.44 GHz source into 50 ohm through a series resonator
* At resonance the load sees half the source, so pout = 0.5^2 / 100 = 2.5 mW
* and the source delivers 5 mW. The resonator start-up has tau = 2L/R = 0.8 ns.
* The diode and pulse branch only force ngspice onto an uneven time grid.
.param f0=2.44e9 lser=40n cser={1/((6.283185307179586*f0)^2*lser)}
v1 src 0 sin(0 1 {f0})
r1 src a 50
l1 a b {lser}
c1 b out {cser}
rl out 0 50
v2 p 0 pulse(0 1 0.13n 5p 5p 0.3n 0.77n)
r2 p q 1k
c2 q 0 10f
d1 q 0 dclamp
.model dclamp d
.tran 2p 20n
.control
set num_threads=1
run
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata measure_divider.txt v(out) v(src) i(v1)
.endc
.end
