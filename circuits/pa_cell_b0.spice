* PAUFLO binary cell of 1 LSB
.subckt pa_cell_b0 rf plate lon lop en fl vcasn vcasp vpb vdd vdd2 vss
X0 rf plate lon lop en fl vcasn vcasp vpb vdd vdd2 vss pa_cell units=1
.ends pa_cell_b0
