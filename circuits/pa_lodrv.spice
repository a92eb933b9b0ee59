* PAUFLO LO driver: two non-overlapping phases a side from the 50 ohm bench LO, N1's (lo_an, lo_bn) and P1's (lo_ap, lo_bp)
* A side's LO is taken twice, through two inverters from its own input (l2) and through one from the
* other side's input (d2), so d2 leads l2 by about one gate delay. P1's phase is l2 and d2, N1's is l2
* or d2, so P1's drive is high only inside the time N1's drive is high, and each edge of the pair is
* apart by that delay at every corner. Each output drives one AOI input in 17 cells and its LO tree,
* about 0.3 pF.
.subckt pa_lodrv lo_p lo_n lo_an lo_ap lo_bn lo_bp vdd vss
Xa lo_p lo_an lo_ap vdd vss pa_lodrv_side
Xb lo_n lo_bn lo_bp vdd vss pa_lodrv_side
.ends pa_lodrv

.subckt pa_lodrv_side lo lo_n lo_p vdd vss
X1 lo l1 vdd vss pa_lodrv_inv w=6u
X2 l1 l2 vdd vss pa_lodrv_inv w=10u
Xd1 lo d1 vdd vss pa_lodrv_inv w=4u
Xd2 d1 d2 vdd vss pa_lodrv_inv w=8u

* P1 phase: l2 and d2, then three inverters at taper 3 to the output
XPn1 p0 l2 pm vss sg13_lv_nmos w=6u l=0.13u ng=3
XPn2 pm d2 vss vss sg13_lv_nmos w=6u l=0.13u ng=3
XPp1 p0 l2 vdd vdd sg13_lv_pmos w=8u l=0.13u ng=4
XPp2 p0 d2 vdd vdd sg13_lv_pmos w=8u l=0.13u ng=4
XP1 p0 p1 vdd vss pa_lodrv_inv w=6u
XP2 p1 p2 vdd vss pa_lodrv_inv w=20u
XP3 p2 lo_p vdd vss pa_lodrv_inv w=60u

* N1 phase: l2 or d2, the same way
XNn1 n0 l2 vss vss sg13_lv_nmos w=3u l=0.13u ng=2
XNn2 n0 d2 vss vss sg13_lv_nmos w=3u l=0.13u ng=2
XNp1 n0 l2 nm vdd sg13_lv_pmos w=15u l=0.13u ng=8
XNp2 nm d2 vdd vdd sg13_lv_pmos w=15u l=0.13u ng=8
XN1 n0 n1 vdd vss pa_lodrv_inv w=6u
XN2 n1 n2 vdd vss pa_lodrv_inv w=20u
XN3 n2 lo_n vdd vss pa_lodrv_inv w=60u
.ends pa_lodrv_side

* PMOS 2.5x the NMOS for equal edges
.subckt pa_lodrv_inv in out vdd vss w=1u
XN out in vss vss sg13_lv_nmos w={w} l=0.13u ng={max(1, floor(w/1u))}
XP out in vdd vdd sg13_lv_pmos w={2.5*w} l=0.13u ng={max(1, floor(2.5*w/2u))}
.ends pa_lodrv_inv
