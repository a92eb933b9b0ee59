* PAUFLO LO driver: two phases a side from the 50 ohm bench LO, N1's (lo_an, lo_bn) and P1's (lo_ap, lo_bp)
* Each phase is the LO through two inverters. The last inverters are skewed so that every turn-on edge
* is slow and every turn-off edge fast: P1's phase rises slowly and falls fast, N1's falls slowly and
* rises fast. The cell's gate paths switch near vdd/2, so each turn-on comes a fraction of an edge
* after the other device's turn-off. Gates with series stacks would give the same order, but at ss_hot
* their slow edges cost three times the dead time that they give at tt. Each output drives one AOI
* input in 17 cells, about 0.25 pF of gate on N1's phase and 0.34 pF on P1's, and the drawn LO wiring
* of 0.21 pF and 0.23 pF, so the whole driver is 1.5 times the size it had for a 50 fF tree.
.subckt pa_lodrv lo_p lo_n lo_an lo_ap lo_bn lo_bp vdd vss
Xa lo_p lo_an lo_ap vdd vss pa_lodrv_side
Xb lo_n lo_bn lo_bp vdd vss pa_lodrv_side
.ends pa_lodrv

.subckt pa_lodrv_side lo lo_n lo_p vdd vss
* input buffer, taper 3
X1 lo l1 vdd vss pa_lodrv_inv w=6u
X2 l1 l2 vdd vss pa_lodrv_inv w=18u

* P1 phase: slow rise, fast fall; PMOS at 0.5x and NMOS at 1.2x of an even 90 um inverter
XP1 l2 p1 vdd vss pa_lodrv_inv w=24u
XPn lo_p p1 vss vss sg13_lv_nmos w=108u l=0.13u ng=54
XPp lo_p p1 vdd vdd sg13_lv_pmos w=116u l=0.13u ng=58

* N1 phase: fast rise, slow fall; NMOS at 0.51x of an even 90 um inverter
* More skew on this edge makes the dead time at ff_cold thicker, but it grows three times as fast at ss_hot,
* where at 0.44x N1's gate pulse on the drawn array peaked at 0.87 V and the plate never reached ground.
XN1 l2 n1 vdd vss pa_lodrv_inv w=24u
XNn lo_n n1 vss vss sg13_lv_nmos w=46u l=0.13u ng=23
XNp lo_n n1 vdd vdd sg13_lv_pmos w=232u l=0.13u ng=116
.ends pa_lodrv_side

* PMOS 2.5x the NMOS for equal edges
.subckt pa_lodrv_inv in out vdd vss w=1u
XN out in vss vss sg13_lv_nmos w={w} l=0.13u ng={max(1, floor(w/1u))}
XP out in vdd vdd sg13_lv_pmos w={2.5*w} l=0.13u ng={max(1, floor(2.5*w/2u))}
.ends pa_lodrv_inv
