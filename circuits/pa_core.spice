* PAUFLO core: LO driver, bias and capacitor array
.include $ROOT/circuits/pa_array_wires.spice

.subckt pa_core lo_p lo_n rf_p rf_n en_m_14 en_m_13 en_m_12 en_m_11 en_m_10 en_m_9 en_m_8 en_m_7 en_m_6 en_m_5 en_m_4 en_m_3 en_m_2 en_m_1 en_m_0 fl_m_14 fl_m_13 fl_m_12 fl_m_11 fl_m_10 fl_m_9 fl_m_8 fl_m_7 fl_m_6 fl_m_5 fl_m_4 fl_m_3 fl_m_2 fl_m_1 fl_m_0 en_b_1 en_b_0 fl_b_1 fl_b_0 vdd vdd2 vss
Xlodrv lo_p lo_n lo_an lo_ap lo_bn lo_bp vdd vss pa_lodrv
Xbias vcasn vcasp vpb vdd2 vss pa_bias
Xarray rf_p rf_n lo_an lo_ap lo_bn lo_bp en_m_14 en_m_13 en_m_12 en_m_11 en_m_10 en_m_9 en_m_8 en_m_7 en_m_6 en_m_5 en_m_4 en_m_3 en_m_2 en_m_1 en_m_0 fl_m_14 fl_m_13 fl_m_12 fl_m_11 fl_m_10 fl_m_9 fl_m_8 fl_m_7 fl_m_6 fl_m_5 fl_m_4 fl_m_3 fl_m_2 fl_m_1 fl_m_0 en_b_1 en_b_0 fl_b_1 fl_b_0 vcasn vcasp vpb vdd vdd2 vss pa_array
* estimated until the extracted array replaces the schematic, which carries none
Xwires rf_p rf_n lo_an lo_ap lo_bn lo_bp xarray.pl_mp0 xarray.pl_mp1 xarray.pl_mp2 xarray.pl_mp3 xarray.pl_mp4 xarray.pl_mp5 xarray.pl_mp6 xarray.pl_mp7 xarray.pl_mp8 xarray.pl_mp9 xarray.pl_mp10 xarray.pl_mp11 xarray.pl_mp12 xarray.pl_mp13 xarray.pl_mp14 xarray.pl_bp1 xarray.pl_bp0 xarray.pl_mn0 xarray.pl_mn1 xarray.pl_mn2 xarray.pl_mn3 xarray.pl_mn4 xarray.pl_mn5 xarray.pl_mn6 xarray.pl_mn7 xarray.pl_mn8 xarray.pl_mn9 xarray.pl_mn10 xarray.pl_mn11 xarray.pl_mn12 xarray.pl_mn13 xarray.pl_mn14 xarray.pl_bn1 xarray.pl_bn0 vss pa_array_wires
.ends pa_core
