PAUFLO idle: current drawn by one MSB cell in OFF and in FLOAT, from vdd, vdd2 and the vpb tap
* The cell is OFF to 10 ns, PRE to 15 ns and FLOAT after, with the LO running; the ladder has its own vdd2
.param f0=2.44e9 tedge=30p


Vvdd vdd 0 {vdd}
Vvdd2 vdd2 0 {vdd2}
Vladder vdd2_ladder 0 {vdd2}
Vbench vdd_bench 0 {vdd}
Vlop lop_s 0 pulse(0 {vdd} 0 {tedge} {tedge} {0.5/f0-tedge} {1/f0})
Rlop lop_s lo_p 50
Vlon lon_s 0 pulse({vdd} 0 0 {tedge} {tedge} {0.5/f0-tedge} {1/f0})
Rlon lon_s lo_n 50
Xlodrv lo_p lo_n lo_an lo_ap lo_bn lo_bp vdd_bench 0 pa_lodrv
Xbias vcasn_b vcasp_b vpb_b vdd2_ladder 0 pa_bias

* ammeters on the bias taps
Vipb vpb_b vpb 0
Vicn vcasn_b vcasn 0
Vicp vcasp_b vcasp 0

Ven en_s 0 pwl(0 0 10n 0 10.05n {vdd} 15n {vdd} 15.05n 0)
Vfl fl_s 0 pwl(0 0 10n 0 10.05n {vdd})
Ren en_s en_i 200
Rfl fl_s fl_i 200
Xden en en_i vdd_bench 0 sg13g2_buf_2
Xdfl fl fl_i vdd_bench 0 sg13g2_buf_2

* the summing node as the other cells hold it: DC to ground through the balun, 0.9 pF of array
Rrf rf 0 50
Crf rf 0 0.9p
Xcell rf plate lo_an lo_ap en fl vcasn vcasp vpb vdd vdd2 0 pa_cell
.ic v(xcell.h)={vdd} v(xcell.hb)={vdd2} v(xcell.q)={vdd2} v(xcell.qb)={vdd}

.tran 5p 40n
.control
run
meas tran i_off_vdd avg i(vvdd) from=5n to=10n
meas tran i_off_vdd2 avg i(vvdd2) from=5n to=10n
meas tran i_off_vpb avg i(vipb) from=5n to=10n
meas tran i_float_vdd avg i(vvdd) from=30n to=40n
meas tran i_float_vdd2 avg i(vvdd2) from=30n to=40n
meas tran i_float_vpb avg i(vipb) from=30n to=40n
meas tran float_plate_v avg v(plate) from=30n to=40n

let off_total = -1e6*(i_off_vdd + i_off_vdd2)
let float_total = -1e6*(i_float_vdd + i_float_vdd2)
let off_vpb = 1e6*abs(i_off_vpb)
let float_vpb = 1e6*abs(i_float_vpb)
echo "idle_off_ua = $&off_total"
echo "idle_float_ua = $&float_total"
echo "vpb_off_ua = $&off_vpb"
echo "vpb_float_ua = $&float_vpb"
rusage time
.endc
.end
