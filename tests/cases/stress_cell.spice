* Two-device stand-in for pa_cell, for the stress post script's tests
.subckt pa_cell rf plate lon lop en fl vcasn vcasp vpb vdd vdd2 vss units=4
XN2 plate vcasn a vss sg13_lv_nmos w=12u l=0.13u ng=12
XP2 plate vcasp b vdd2 sg13_lv_pmos w=36u l=0.13u ng=12
.ends pa_cell
