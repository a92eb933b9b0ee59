* PAUFLO binary cell of 2 LSB
.subckt pa_cell_b1 rf plate lon lop en fl vcasn vcasp vpb vdd vdd2 vss
X0 rf plate lon lop en fl vcasn vcasp vpb vdd vdd2 vss pa_cell units=2
.ends pa_cell_b1
