* PAUFLO LO driver: one tapered inverter chain a phase, taper 4, from the 50 ohm bench LO
* Each output drives 17 cells' two AOI inputs and the LO tree, about 0.4 pF, with full swing at ss and 1.08 V
.subckt pa_lodrv lo_p lo_n lo_a lo_b vdd vss
Xa1 lo_p a1 vdd vss pa_lodrv_inv w=2.5u
Xa2 a1 a2 vdd vss pa_lodrv_inv w=10u
Xa3 a2 lo_a vdd vss pa_lodrv_inv w=40u
Xb1 lo_n b1 vdd vss pa_lodrv_inv w=2.5u
Xb2 b1 b2 vdd vss pa_lodrv_inv w=10u
Xb3 b2 lo_b vdd vss pa_lodrv_inv w=40u
.ends pa_lodrv

* PMOS 2.5x the NMOS for equal edges
.subckt pa_lodrv_inv in out vdd vss w=1u
XN out in vss vss sg13_lv_nmos w={w} l=0.13u ng={max(1, floor(w/1u))}
XP out in vdd vdd sg13_lv_pmos w={2.5*w} l=0.13u ng={max(1, floor(2.5*w/2u))}
.ends pa_lodrv_inv
