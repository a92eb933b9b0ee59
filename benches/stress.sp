PAUFLO stress: cells entering FLOAT at state C with fcount F_MIN = 36, from ON at both LO phases and from OFF
* Cells 0 to 5 and both binary cells stay ON. Of the floated MSB cells 6 to 14, cells 12 to 14 enter through
* PRE from ON at 3.0 ns, cells 9 to 11 half an LO period later, and cells 6 to 8 from OFF at 3.0 ns.
* Cells 14, 11 and 8 of each side are recorded device by device.
.param f0=2.44e9 tedge=30p
.include $ROOT/circuits/pa_core.spice
.include $ROOT/circuits/pa_array.spice
.include $ROOT/circuits/pa_cell_b1.spice
.include $ROOT/circuits/pa_cell_b0.spice

Vvdd vdd 0 {vdd}
Vvdd2 vdd2 0 {vdd2}
Vbench vdd_bench 0 {vdd}
Vlop lop_s 0 pulse(0 {vdd} 0 {tedge} {tedge} {0.5/f0-tedge} {1/f0})
Rlop lop_s lo_p 50
Vlon lon_s 0 pulse({vdd} 0 0 {tedge} {tedge} {0.5/f0-tedge} {1/f0})
Rlon lon_s lo_n 50

Vuse_en use_en_s 0 pwl(0 {vdd*0} 0.3n {vdd*0} 0.35n {vdd*1})
Vuse_fl use_fl_s 0 0
Ven_A en_A_s 0 pwl(0 {vdd*0} 0.3n {vdd*0} 0.35n {vdd*1} 8.0n {vdd*1} 8.05n {vdd*0})
Vfl_A fl_A_s 0 pwl(0 {vdd*0} 3.0n {vdd*0} 3.05n {vdd*1})
Ven_B en_B_s 0 pwl(0 {vdd*0} 0.3n {vdd*0} 0.35n {vdd*1} 8.2049n {vdd*1} 8.2549n {vdd*0})
Vfl_B fl_B_s 0 pwl(0 {vdd*0} 3.2049n {vdd*0} 3.2549n {vdd*1})
Ven_C en_C_s 0 pwl(0 {vdd*0} 3.0n {vdd*0} 3.05n {vdd*1} 8.0n {vdd*1} 8.05n {vdd*0})
Vfl_C fl_C_s 0 pwl(0 {vdd*0} 3.0n {vdd*0} 3.05n {vdd*1})
Ruse_en use_en_s use_en 200
Ruse_fl use_fl_s use_fl 200
Ren_A en_A_s en_A 200
Rfl_A fl_A_s fl_A 200
Ren_B en_B_s en_B 200
Rfl_B fl_B_s fl_B 200
Ren_C en_C_s en_C 200
Rfl_C fl_C_s fl_C 200
Xd_en_m_0 en_m_0 use_en vdd_bench 0 sg13g2_buf_2
Xd_fl_m_0 fl_m_0 use_fl vdd_bench 0 sg13g2_buf_2
Xd_en_m_1 en_m_1 use_en vdd_bench 0 sg13g2_buf_2
Xd_fl_m_1 fl_m_1 use_fl vdd_bench 0 sg13g2_buf_2
Xd_en_m_2 en_m_2 use_en vdd_bench 0 sg13g2_buf_2
Xd_fl_m_2 fl_m_2 use_fl vdd_bench 0 sg13g2_buf_2
Xd_en_m_3 en_m_3 use_en vdd_bench 0 sg13g2_buf_2
Xd_fl_m_3 fl_m_3 use_fl vdd_bench 0 sg13g2_buf_2
Xd_en_m_4 en_m_4 use_en vdd_bench 0 sg13g2_buf_2
Xd_fl_m_4 fl_m_4 use_fl vdd_bench 0 sg13g2_buf_2
Xd_en_m_5 en_m_5 use_en vdd_bench 0 sg13g2_buf_2
Xd_fl_m_5 fl_m_5 use_fl vdd_bench 0 sg13g2_buf_2
Xd_en_m_6 en_m_6 en_C vdd_bench 0 sg13g2_buf_2
Xd_fl_m_6 fl_m_6 fl_C vdd_bench 0 sg13g2_buf_2
Xd_en_m_7 en_m_7 en_C vdd_bench 0 sg13g2_buf_2
Xd_fl_m_7 fl_m_7 fl_C vdd_bench 0 sg13g2_buf_2
Xd_en_m_8 en_m_8 en_C vdd_bench 0 sg13g2_buf_2
Xd_fl_m_8 fl_m_8 fl_C vdd_bench 0 sg13g2_buf_2
Xd_en_m_9 en_m_9 en_B vdd_bench 0 sg13g2_buf_2
Xd_fl_m_9 fl_m_9 fl_B vdd_bench 0 sg13g2_buf_2
Xd_en_m_10 en_m_10 en_B vdd_bench 0 sg13g2_buf_2
Xd_fl_m_10 fl_m_10 fl_B vdd_bench 0 sg13g2_buf_2
Xd_en_m_11 en_m_11 en_B vdd_bench 0 sg13g2_buf_2
Xd_fl_m_11 fl_m_11 fl_B vdd_bench 0 sg13g2_buf_2
Xd_en_m_12 en_m_12 en_A vdd_bench 0 sg13g2_buf_2
Xd_fl_m_12 fl_m_12 fl_A vdd_bench 0 sg13g2_buf_2
Xd_en_m_13 en_m_13 en_A vdd_bench 0 sg13g2_buf_2
Xd_fl_m_13 fl_m_13 fl_A vdd_bench 0 sg13g2_buf_2
Xd_en_m_14 en_m_14 en_A vdd_bench 0 sg13g2_buf_2
Xd_fl_m_14 fl_m_14 fl_A vdd_bench 0 sg13g2_buf_2
Xd_en_b_1 en_b_1 use_en vdd_bench 0 sg13g2_buf_2
Xd_fl_b_1 fl_b_1 use_fl vdd_bench 0 sg13g2_buf_2
Xd_en_b_0 en_b_0 use_en vdd_bench 0 sg13g2_buf_2
Xd_fl_b_0 fl_b_0 use_fl vdd_bench 0 sg13g2_buf_2

Xdut lo_p lo_n rf_p rf_n en_m_14 en_m_13 en_m_12 en_m_11 en_m_10 en_m_9 en_m_8 en_m_7 en_m_6 en_m_5 en_m_4 en_m_3 en_m_2 en_m_1 en_m_0 fl_m_14 fl_m_13 fl_m_12 fl_m_11 fl_m_10 fl_m_9 fl_m_8 fl_m_7 fl_m_6 fl_m_5 fl_m_4 fl_m_3 fl_m_2 fl_m_1 fl_m_0 en_b_1 en_b_0 fl_b_1 fl_b_0 vdd vdd2 0 pa_core
Xbalun rf_p rf_n out 0 balun
Rload out 0 50

.tran 5p 16n
.control
run
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata stress.txt v(out) v(en_m_11) v(en_m_14) v(en_m_8) v(fl_m_11) v(fl_m_14) v(fl_m_8) v(vdd) v(vdd2) v(xdut.lo_a) v(xdut.lo_b) v(xdut.vcasn) v(xdut.vcasp) v(xdut.vpb) v(xdut.xarray.pl_mn11) v(xdut.xarray.pl_mn14) v(xdut.xarray.pl_mn8) v(xdut.xarray.pl_mp11) v(xdut.xarray.pl_mp14) v(xdut.xarray.pl_mp8) v(xdut.xarray.xmn11.a) v(xdut.xarray.xmn11.b) v(xdut.xarray.xmn11.enb) v(xdut.xarray.xmn11.f) v(xdut.xarray.xmn11.gn) v(xdut.xarray.xmn11.gn_m) v(xdut.xarray.xmn11.gn_u) v(xdut.xarray.xmn11.gp) v(xdut.xarray.xmn11.gp_m) v(xdut.xarray.xmn11.gp_u) v(xdut.xarray.xmn11.gpp) v(xdut.xarray.xmn11.h) v(xdut.xarray.xmn11.hb) v(xdut.xarray.xmn11.on) v(xdut.xarray.xmn11.on2) v(xdut.xarray.xmn11.on_m) v(xdut.xarray.xmn11.onb) v(xdut.xarray.xmn11.pre) v(xdut.xarray.xmn11.pre_m) v(xdut.xarray.xmn11.preb) v(xdut.xarray.xmn11.q) v(xdut.xarray.xmn11.qb) v(xdut.xarray.xmn14.a) v(xdut.xarray.xmn14.b) v(xdut.xarray.xmn14.enb) v(xdut.xarray.xmn14.f) v(xdut.xarray.xmn14.gn) v(xdut.xarray.xmn14.gn_m) v(xdut.xarray.xmn14.gn_u) v(xdut.xarray.xmn14.gp) v(xdut.xarray.xmn14.gp_m) v(xdut.xarray.xmn14.gp_u) v(xdut.xarray.xmn14.gpp) v(xdut.xarray.xmn14.h) v(xdut.xarray.xmn14.hb) v(xdut.xarray.xmn14.on) v(xdut.xarray.xmn14.on2) v(xdut.xarray.xmn14.on_m) v(xdut.xarray.xmn14.onb) v(xdut.xarray.xmn14.pre) v(xdut.xarray.xmn14.pre_m) v(xdut.xarray.xmn14.preb) v(xdut.xarray.xmn14.q) v(xdut.xarray.xmn14.qb) v(xdut.xarray.xmn8.a) v(xdut.xarray.xmn8.b) v(xdut.xarray.xmn8.enb) v(xdut.xarray.xmn8.f) v(xdut.xarray.xmn8.gn) v(xdut.xarray.xmn8.gn_m) v(xdut.xarray.xmn8.gn_u) v(xdut.xarray.xmn8.gp) v(xdut.xarray.xmn8.gp_m) v(xdut.xarray.xmn8.gp_u) v(xdut.xarray.xmn8.gpp) v(xdut.xarray.xmn8.h) v(xdut.xarray.xmn8.hb) v(xdut.xarray.xmn8.on) v(xdut.xarray.xmn8.on2) v(xdut.xarray.xmn8.on_m) v(xdut.xarray.xmn8.onb) v(xdut.xarray.xmn8.pre) v(xdut.xarray.xmn8.pre_m) v(xdut.xarray.xmn8.preb) v(xdut.xarray.xmn8.q) v(xdut.xarray.xmn8.qb) v(xdut.xarray.xmp11.a) v(xdut.xarray.xmp11.b) v(xdut.xarray.xmp11.enb) v(xdut.xarray.xmp11.f) v(xdut.xarray.xmp11.gn) v(xdut.xarray.xmp11.gn_m) v(xdut.xarray.xmp11.gn_u) v(xdut.xarray.xmp11.gp) v(xdut.xarray.xmp11.gp_m) v(xdut.xarray.xmp11.gp_u) v(xdut.xarray.xmp11.gpp) v(xdut.xarray.xmp11.h) v(xdut.xarray.xmp11.hb) v(xdut.xarray.xmp11.on) v(xdut.xarray.xmp11.on2) v(xdut.xarray.xmp11.on_m) v(xdut.xarray.xmp11.onb) v(xdut.xarray.xmp11.pre) v(xdut.xarray.xmp11.pre_m) v(xdut.xarray.xmp11.preb) v(xdut.xarray.xmp11.q) v(xdut.xarray.xmp11.qb) v(xdut.xarray.xmp14.a) v(xdut.xarray.xmp14.b) v(xdut.xarray.xmp14.enb) v(xdut.xarray.xmp14.f) v(xdut.xarray.xmp14.gn) v(xdut.xarray.xmp14.gn_m) v(xdut.xarray.xmp14.gn_u) v(xdut.xarray.xmp14.gp) v(xdut.xarray.xmp14.gp_m) v(xdut.xarray.xmp14.gp_u) v(xdut.xarray.xmp14.gpp) v(xdut.xarray.xmp14.h) v(xdut.xarray.xmp14.hb) v(xdut.xarray.xmp14.on) v(xdut.xarray.xmp14.on2) v(xdut.xarray.xmp14.on_m) v(xdut.xarray.xmp14.onb) v(xdut.xarray.xmp14.pre) v(xdut.xarray.xmp14.pre_m) v(xdut.xarray.xmp14.preb) v(xdut.xarray.xmp14.q) v(xdut.xarray.xmp14.qb) v(xdut.xarray.xmp8.a) v(xdut.xarray.xmp8.b) v(xdut.xarray.xmp8.enb) v(xdut.xarray.xmp8.f) v(xdut.xarray.xmp8.gn) v(xdut.xarray.xmp8.gn_m) v(xdut.xarray.xmp8.gn_u) v(xdut.xarray.xmp8.gp) v(xdut.xarray.xmp8.gp_m) v(xdut.xarray.xmp8.gp_u) v(xdut.xarray.xmp8.gpp) v(xdut.xarray.xmp8.h) v(xdut.xarray.xmp8.hb) v(xdut.xarray.xmp8.on) v(xdut.xarray.xmp8.on2) v(xdut.xarray.xmp8.on_m) v(xdut.xarray.xmp8.onb) v(xdut.xarray.xmp8.pre) v(xdut.xarray.xmp8.pre_m) v(xdut.xarray.xmp8.preb) v(xdut.xarray.xmp8.q) v(xdut.xarray.xmp8.qb)
rusage time
.endc
.end
