* PAUFLO core fixture: supplies, bench LO, static enables for one state, balun and 50 ohm load
* A deck sets f0, code and fset (floated LSBs, 0 in ground mode) and may change them with alterparam and reset
.include $ROOT/circuits/pa_array_wires.spice
.include $ROOT/circuits/pa_array.spice
.include $ROOT/circuits/pa_cell_b1.spice
.include $ROOT/circuits/pa_cell_b0.spice
.include $ROOT/benches/presets.inc

* supplies; the enable buffers have their own so that vdd carries only the core
Vvdd vdd 0 {vdd}
Vvdd2 vdd2 0 {vdd2}
Vbench vdd_bench 0 {vdd}

* bench LO, two phases through 50 ohm, 30 ps edges
Vlop lop_s 0 pulse(0 {vdd} 0 {tedge} {tedge} {0.5/f0-tedge} {1/f0})
Rlop lop_s lo_p 50
Vlon lon_s 0 pulse({vdd} 0 0 {tedge} {tedge} {0.5/f0-tedge} {1/f0})
Rlon lon_s lo_n 50

* one cell's enable drivers: 200 ohm from the source into a kit buffer, for en and for fl
.subckt cell_enables en fl en_source fl_source vdd_bench vss
Ren en_source en_in 200
Rfl fl_source fl_in 200
Xen en en_in vdd_bench vss sg13g2_buf_2
Xfl fl fl_in vdd_bench vss sg13g2_buf_2
.ends cell_enables

* static enables of one cell; ON cells turn on at ton
.subckt static_enables en fl vdd_bench vss on=0 float=0
Ven en_source vss pwl(0 0 {ton} 0 {ton+50p} {vdd*on})
Vfl fl_source vss {vdd*float}
Xdrive en fl en_source fl_source vdd_bench vss cell_enables
.ends static_enables

* enables as the decoder sets them for code and fset; floated cells float from the start, with
* the plate at vdd from the keeper
.func flm(i) {i >= 15-floor(fset/4) ? 1 : 0}
.func onm(i) {code >= 63-fset ? (i >= 15-floor(fset/4) ? 0 : 1) : (i < floor(code/4) ? 1 : 0)}
.param flb1={floor(fset/2)%2} flb0={fset%2}
.param onb1={code >= 63-fset ? 1-floor(fset/2)%2 : ((floor(code/2)%2 == 1 && floor(fset/2)%2 == 0) || (code%2 == 1 && fset%2 == 1 && floor(fset/2)%2 == 0) ? 1 : 0)}
.param onb0={code >= 63-fset ? 1-fset%2 : ((code%2 == 1 && fset%2 == 0) || (floor(code/2)%2 == 1 && floor(fset/2)%2 == 1 && fset%2 == 0) ? 1 : 0)}
.param tedge=30p ton=0.3n

* A deck that sets code to -1 drives every cell's cell_enables itself, with its own schedules.
.if (code >= 0)
Xe_m_14 en_m_14 fl_m_14 vdd_bench 0 static_enables on={onm(14)} float={flm(14)}
Xe_m_13 en_m_13 fl_m_13 vdd_bench 0 static_enables on={onm(13)} float={flm(13)}
Xe_m_12 en_m_12 fl_m_12 vdd_bench 0 static_enables on={onm(12)} float={flm(12)}
Xe_m_11 en_m_11 fl_m_11 vdd_bench 0 static_enables on={onm(11)} float={flm(11)}
Xe_m_10 en_m_10 fl_m_10 vdd_bench 0 static_enables on={onm(10)} float={flm(10)}
Xe_m_9 en_m_9 fl_m_9 vdd_bench 0 static_enables on={onm(9)} float={flm(9)}
Xe_m_8 en_m_8 fl_m_8 vdd_bench 0 static_enables on={onm(8)} float={flm(8)}
Xe_m_7 en_m_7 fl_m_7 vdd_bench 0 static_enables on={onm(7)} float={flm(7)}
Xe_m_6 en_m_6 fl_m_6 vdd_bench 0 static_enables on={onm(6)} float={flm(6)}
Xe_m_5 en_m_5 fl_m_5 vdd_bench 0 static_enables on={onm(5)} float={flm(5)}
Xe_m_4 en_m_4 fl_m_4 vdd_bench 0 static_enables on={onm(4)} float={flm(4)}
Xe_m_3 en_m_3 fl_m_3 vdd_bench 0 static_enables on={onm(3)} float={flm(3)}
Xe_m_2 en_m_2 fl_m_2 vdd_bench 0 static_enables on={onm(2)} float={flm(2)}
Xe_m_1 en_m_1 fl_m_1 vdd_bench 0 static_enables on={onm(1)} float={flm(1)}
Xe_m_0 en_m_0 fl_m_0 vdd_bench 0 static_enables on={onm(0)} float={flm(0)}
Xe_b_1 en_b_1 fl_b_1 vdd_bench 0 static_enables on={onb1} float={flb1}
Xe_b_0 en_b_0 fl_b_0 vdd_bench 0 static_enables on={onb0} float={flb0}
.endif

* pa_core's blocks, with the array at the top as xdut so that probes reach its cells in the extracted netlist too
Xlodrv lo_p lo_n lo_an lo_ap lo_bn lo_bp vdd 0 pa_lodrv
Xbias vcasn vcasp vpb vdd2 0 pa_bias
Xdut rf_p rf_n lo_an lo_ap lo_bn lo_bp en_m_14 en_m_13 en_m_12 en_m_11 en_m_10 en_m_9 en_m_8 en_m_7 en_m_6 en_m_5 en_m_4 en_m_3 en_m_2 en_m_1 en_m_0 fl_m_14 fl_m_13 fl_m_12 fl_m_11 fl_m_10 fl_m_9 fl_m_8 fl_m_7 fl_m_6 fl_m_5 fl_m_4 fl_m_3 fl_m_2 fl_m_1 fl_m_0 en_b_1 en_b_0 fl_b_1 fl_b_0 vcasn vcasp vpb vdd vdd2 0 pa_array
Xwires rf_p rf_n lo_an lo_ap lo_bn lo_bp xdut.pl_mp0 xdut.pl_mp1 xdut.pl_mp2 xdut.pl_mp3 xdut.pl_mp4 xdut.pl_mp5 xdut.pl_mp6 xdut.pl_mp7 xdut.pl_mp8 xdut.pl_mp9 xdut.pl_mp10 xdut.pl_mp11 xdut.pl_mp12 xdut.pl_mp13 xdut.pl_mp14 xdut.pl_bp1 xdut.pl_bp0 xdut.pl_mn0 xdut.pl_mn1 xdut.pl_mn2 xdut.pl_mn3 xdut.pl_mn4 xdut.pl_mn5 xdut.pl_mn6 xdut.pl_mn7 xdut.pl_mn8 xdut.pl_mn9 xdut.pl_mn10 xdut.pl_mn11 xdut.pl_mn12 xdut.pl_mn13 xdut.pl_mn14 xdut.pl_bn1 xdut.pl_bn0 0 pa_array_wires
Xbalun rf_p rf_n out 0 balun
Rload out 0 50
