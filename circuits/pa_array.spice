* PAUFLO capacitor array: 15 MSB cells and cells b1 and b0 on each side, with estimated wire loads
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

* bottom plate to substrate and plate wiring, 4.5 fF an MSB cell until the array is drawn
Cpl_mp0 pl_mp0 vss 4.5f
Cpl_mp1 pl_mp1 vss 4.5f
Cpl_mp2 pl_mp2 vss 4.5f
Cpl_mp3 pl_mp3 vss 4.5f
Cpl_mp4 pl_mp4 vss 4.5f
Cpl_mp5 pl_mp5 vss 4.5f
Cpl_mp6 pl_mp6 vss 4.5f
Cpl_mp7 pl_mp7 vss 4.5f
Cpl_mp8 pl_mp8 vss 4.5f
Cpl_mp9 pl_mp9 vss 4.5f
Cpl_mp10 pl_mp10 vss 4.5f
Cpl_mp11 pl_mp11 vss 4.5f
Cpl_mp12 pl_mp12 vss 4.5f
Cpl_mp13 pl_mp13 vss 4.5f
Cpl_mp14 pl_mp14 vss 4.5f
Cpl_bp1 pl_bp1 vss 2.2f
Cpl_bp0 pl_bp0 vss 1.1f
Cpl_mn0 pl_mn0 vss 4.5f
Cpl_mn1 pl_mn1 vss 4.5f
Cpl_mn2 pl_mn2 vss 4.5f
Cpl_mn3 pl_mn3 vss 4.5f
Cpl_mn4 pl_mn4 vss 4.5f
Cpl_mn5 pl_mn5 vss 4.5f
Cpl_mn6 pl_mn6 vss 4.5f
Cpl_mn7 pl_mn7 vss 4.5f
Cpl_mn8 pl_mn8 vss 4.5f
Cpl_mn9 pl_mn9 vss 4.5f
Cpl_mn10 pl_mn10 vss 4.5f
Cpl_mn11 pl_mn11 vss 4.5f
Cpl_mn12 pl_mn12 vss 4.5f
Cpl_mn13 pl_mn13 vss 4.5f
Cpl_mn14 pl_mn14 vss 4.5f
Cpl_bn1 pl_bn1 vss 2.2f
Cpl_bn0 pl_bn0 vss 1.1f

* summing node on TopMetal, about 250 um a side
Cw_p rf_p vss 30f
Cw_n rf_n vss 30f

* LO trees to 17 cells, one a phase and side
Cw_loan lo_an vss 50f
Cw_loap lo_ap vss 50f
Cw_lobn lo_bn vss 50f
Cw_lobp lo_bp vss 50f

.ends pa_array
