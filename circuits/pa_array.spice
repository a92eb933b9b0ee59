* PAUFLO capacitor array: 15 MSB cells and cells b1 and b0 on each side, as drawn
* Enables are shared by the two sides; side p switches with lo_an and lo_ap, side n with lo_bn and lo_bp
.subckt pa_array rf_p rf_n lo_an lo_ap lo_bn lo_bp en_m_14 en_m_13 en_m_12 en_m_11 en_m_10 en_m_9 en_m_8 en_m_7 en_m_6 en_m_5 en_m_4 en_m_3 en_m_2 en_m_1 en_m_0 fl_m_14 fl_m_13 fl_m_12 fl_m_11 fl_m_10 fl_m_9 fl_m_8 fl_m_7 fl_m_6 fl_m_5 fl_m_4 fl_m_3 fl_m_2 fl_m_1 fl_m_0 en_b_1 en_b_0 fl_b_1 fl_b_0 vcasn vcasp vpb vdd vdd2 vss

* side p
Xmp0 rf_p pl_mp0 lo_an lo_ap en_m_0 fl_m_0 vcasn vcasp vpb vdd vdd2 vss pa_cell units=4
Xmp1 rf_p pl_mp1 lo_an lo_ap en_m_1 fl_m_1 vcasn vcasp vpb vdd vdd2 vss pa_cell units=4
Xmp2 rf_p pl_mp2 lo_an lo_ap en_m_2 fl_m_2 vcasn vcasp vpb vdd vdd2 vss pa_cell units=4
Xmp3 rf_p pl_mp3 lo_an lo_ap en_m_3 fl_m_3 vcasn vcasp vpb vdd vdd2 vss pa_cell units=4
Xmp4 rf_p pl_mp4 lo_an lo_ap en_m_4 fl_m_4 vcasn vcasp vpb vdd vdd2 vss pa_cell units=4
Xmp5 rf_p pl_mp5 lo_an lo_ap en_m_5 fl_m_5 vcasn vcasp vpb vdd vdd2 vss pa_cell units=4
Xmp6 rf_p pl_mp6 lo_an lo_ap en_m_6 fl_m_6 vcasn vcasp vpb vdd vdd2 vss pa_cell units=4
Xmp7 rf_p pl_mp7 lo_an lo_ap en_m_7 fl_m_7 vcasn vcasp vpb vdd vdd2 vss pa_cell units=4
Xmp8 rf_p pl_mp8 lo_an lo_ap en_m_8 fl_m_8 vcasn vcasp vpb vdd vdd2 vss pa_cell units=4
Xmp9 rf_p pl_mp9 lo_an lo_ap en_m_9 fl_m_9 vcasn vcasp vpb vdd vdd2 vss pa_cell units=4
Xmp10 rf_p pl_mp10 lo_an lo_ap en_m_10 fl_m_10 vcasn vcasp vpb vdd vdd2 vss pa_cell units=4
Xmp11 rf_p pl_mp11 lo_an lo_ap en_m_11 fl_m_11 vcasn vcasp vpb vdd vdd2 vss pa_cell units=4
Xmp12 rf_p pl_mp12 lo_an lo_ap en_m_12 fl_m_12 vcasn vcasp vpb vdd vdd2 vss pa_cell units=4
Xmp13 rf_p pl_mp13 lo_an lo_ap en_m_13 fl_m_13 vcasn vcasp vpb vdd vdd2 vss pa_cell units=4
Xmp14 rf_p pl_mp14 lo_an lo_ap en_m_14 fl_m_14 vcasn vcasp vpb vdd vdd2 vss pa_cell units=4
Xbp1 rf_p pl_bp1 lo_an lo_ap en_b_1 fl_b_1 vcasn vcasp vpb vdd vdd2 vss pa_cell_b1
Xbp0 rf_p pl_bp0 lo_an lo_ap en_b_0 fl_b_0 vcasn vcasp vpb vdd vdd2 vss pa_cell_b0

* side n
Xmn0 rf_n pl_mn0 lo_bn lo_bp en_m_0 fl_m_0 vcasn vcasp vpb vdd vdd2 vss pa_cell units=4
Xmn1 rf_n pl_mn1 lo_bn lo_bp en_m_1 fl_m_1 vcasn vcasp vpb vdd vdd2 vss pa_cell units=4
Xmn2 rf_n pl_mn2 lo_bn lo_bp en_m_2 fl_m_2 vcasn vcasp vpb vdd vdd2 vss pa_cell units=4
Xmn3 rf_n pl_mn3 lo_bn lo_bp en_m_3 fl_m_3 vcasn vcasp vpb vdd vdd2 vss pa_cell units=4
Xmn4 rf_n pl_mn4 lo_bn lo_bp en_m_4 fl_m_4 vcasn vcasp vpb vdd vdd2 vss pa_cell units=4
Xmn5 rf_n pl_mn5 lo_bn lo_bp en_m_5 fl_m_5 vcasn vcasp vpb vdd vdd2 vss pa_cell units=4
Xmn6 rf_n pl_mn6 lo_bn lo_bp en_m_6 fl_m_6 vcasn vcasp vpb vdd vdd2 vss pa_cell units=4
Xmn7 rf_n pl_mn7 lo_bn lo_bp en_m_7 fl_m_7 vcasn vcasp vpb vdd vdd2 vss pa_cell units=4
Xmn8 rf_n pl_mn8 lo_bn lo_bp en_m_8 fl_m_8 vcasn vcasp vpb vdd vdd2 vss pa_cell units=4
Xmn9 rf_n pl_mn9 lo_bn lo_bp en_m_9 fl_m_9 vcasn vcasp vpb vdd vdd2 vss pa_cell units=4
Xmn10 rf_n pl_mn10 lo_bn lo_bp en_m_10 fl_m_10 vcasn vcasp vpb vdd vdd2 vss pa_cell units=4
Xmn11 rf_n pl_mn11 lo_bn lo_bp en_m_11 fl_m_11 vcasn vcasp vpb vdd vdd2 vss pa_cell units=4
Xmn12 rf_n pl_mn12 lo_bn lo_bp en_m_12 fl_m_12 vcasn vcasp vpb vdd vdd2 vss pa_cell units=4
Xmn13 rf_n pl_mn13 lo_bn lo_bp en_m_13 fl_m_13 vcasn vcasp vpb vdd vdd2 vss pa_cell units=4
Xmn14 rf_n pl_mn14 lo_bn lo_bp en_m_14 fl_m_14 vcasn vcasp vpb vdd vdd2 vss pa_cell units=4
Xbn1 rf_n pl_bn1 lo_bn lo_bp en_b_1 fl_b_1 vcasn vcasp vpb vdd vdd2 vss pa_cell_b1
Xbn0 rf_n pl_bn0 lo_bn lo_bp en_b_0 fl_b_0 vcasn vcasp vpb vdd vdd2 vss pa_cell_b0

.ends pa_array
