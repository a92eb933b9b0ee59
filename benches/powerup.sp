PAUFLO powerup: one MSB cell and the bias while vdd2 leads vdd by the most the ports allow
* vdd2 rises to 1.6 V with vdd at 0, then both rise together until vdd2 = 2 vdd; enables held low as under reset
.param tedge=30p
.param t1=20n t2=80n

Vvdd vdd 0 pwl(0 0 {t1} 0 {t2} {vdd})
Vvdd2 vdd2 0 pwl(0 0 {t1} 1.6 {t2} {vdd2})
Xbias vcasn vcasp vpb vdd2 0 pa_bias
Xlodrv 0 vdd lo_a lo_b vdd 0 pa_lodrv
Xden en 0 vdd 0 sg13g2_buf_2
Xdfl fl 0 vdd 0 sg13g2_buf_2
Rrf rf 0 50
Crf rf 0 0.6p
Xcell rf plate lo_a en fl vcasn vcasp vpb vdd vdd2 0 pa_cell units=4 preset=0

.tran 50p 120n
.control
run
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata powerup.txt v(en) v(fl) v(lo_a) v(plate) v(vcasn) v(vcasp) v(vdd) v(vdd2) v(vpb) v(xcell.a) v(xcell.b) v(xcell.enb) v(xcell.f) v(xcell.gn) v(xcell.gn_m) v(xcell.gn_u) v(xcell.gp) v(xcell.gp_m) v(xcell.gp_u) v(xcell.gpp) v(xcell.h) v(xcell.hb) v(xcell.on) v(xcell.on2) v(xcell.on_m) v(xcell.onb) v(xcell.pre) v(xcell.pre_m) v(xcell.preb) v(xcell.q) v(xcell.qb)
rusage time
.endc
.end
