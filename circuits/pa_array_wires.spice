* PAUFLO wire loads of the capacitor array, for runs of its schematic
* pa_core and the core benches connect the plates by their names inside the array (xarray.pl_mp0 and so on)
.subckt pa_array_wires rf_p rf_n lo_an lo_ap lo_bn lo_bp pl_mp0 pl_mp1 pl_mp2 pl_mp3 pl_mp4 pl_mp5 pl_mp6 pl_mp7 pl_mp8 pl_mp9 pl_mp10 pl_mp11 pl_mp12 pl_mp13 pl_mp14 pl_bp1 pl_bp0 pl_mn0 pl_mn1 pl_mn2 pl_mn3 pl_mn4 pl_mn5 pl_mn6 pl_mn7 pl_mn8 pl_mn9 pl_mn10 pl_mn11 pl_mn12 pl_mn13 pl_mn14 pl_bn1 pl_bn0 vss

* bottom plate, its wiring and the drain fingers' coupling of the drawn cells, as one capacitor to vss that
* gives the extracted MSB cell's r at tt: 8.5 fF an MSB cell, 5.1 fF for b1 and 3.4 fF for b0
Cpl_mp0 pl_mp0 vss 8.5f
Cpl_mp1 pl_mp1 vss 8.5f
Cpl_mp2 pl_mp2 vss 8.5f
Cpl_mp3 pl_mp3 vss 8.5f
Cpl_mp4 pl_mp4 vss 8.5f
Cpl_mp5 pl_mp5 vss 8.5f
Cpl_mp6 pl_mp6 vss 8.5f
Cpl_mp7 pl_mp7 vss 8.5f
Cpl_mp8 pl_mp8 vss 8.5f
Cpl_mp9 pl_mp9 vss 8.5f
Cpl_mp10 pl_mp10 vss 8.5f
Cpl_mp11 pl_mp11 vss 8.5f
Cpl_mp12 pl_mp12 vss 8.5f
Cpl_mp13 pl_mp13 vss 8.5f
Cpl_mp14 pl_mp14 vss 8.5f
Cpl_bp1 pl_bp1 vss 5.1f
Cpl_bp0 pl_bp0 vss 3.4f
Cpl_mn0 pl_mn0 vss 8.5f
Cpl_mn1 pl_mn1 vss 8.5f
Cpl_mn2 pl_mn2 vss 8.5f
Cpl_mn3 pl_mn3 vss 8.5f
Cpl_mn4 pl_mn4 vss 8.5f
Cpl_mn5 pl_mn5 vss 8.5f
Cpl_mn6 pl_mn6 vss 8.5f
Cpl_mn7 pl_mn7 vss 8.5f
Cpl_mn8 pl_mn8 vss 8.5f
Cpl_mn9 pl_mn9 vss 8.5f
Cpl_mn10 pl_mn10 vss 8.5f
Cpl_mn11 pl_mn11 vss 8.5f
Cpl_mn12 pl_mn12 vss 8.5f
Cpl_mn13 pl_mn13 vss 8.5f
Cpl_mn14 pl_mn14 vss 8.5f
Cpl_bn1 pl_bn1 vss 5.1f
Cpl_bn0 pl_bn0 vss 3.4f

* summing node on TopMetal1 and the top plates' wiring, as extracted from the drawn array
Cw_p rf_p vss 100f
Cw_n rf_n vss 100f

* LO wiring of the drawn array, a phase and side: the tree beside the column and the tracks in 17 cells
Cw_loan lo_an vss 193f
Cw_loap lo_ap vss 218f
Cw_lobn lo_bn vss 193f
Cw_lobp lo_bp vss 218f

.ends pa_array_wires
