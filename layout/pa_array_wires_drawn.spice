* PAUFLO wire loads of the drawn array: none, because its extracted netlist holds them
.subckt pa_array_wires rf_p rf_n lo_an lo_ap lo_bn lo_bp pl_mp0 pl_mp1 pl_mp2 pl_mp3 pl_mp4 pl_mp5 pl_mp6 pl_mp7 pl_mp8 pl_mp9 pl_mp10 pl_mp11 pl_mp12 pl_mp13 pl_mp14 pl_bp1 pl_bp0 pl_mn0 pl_mn1 pl_mn2 pl_mn3 pl_mn4 pl_mn5 pl_mn6 pl_mn7 pl_mn8 pl_mn9 pl_mn10 pl_mn11 pl_mn12 pl_mn13 pl_mn14 pl_bn1 pl_bn0 vss
.ends pa_array_wires
