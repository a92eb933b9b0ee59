* PAUFLO unit cell: cascode inverter on vdd2 switching one cap_cmim, with ON, OFF, FLOAT and PRE
* units scales the switch path (4 for an MSB cell, 2 for b1, 1 for b0) so every cell has the same R*C
.subckt pa_cell rf plate lo en fl vcasn vcasp vpb vdd vdd2 vss units=4 preset=1

* state decode
Xen_n enb en vss vss sg13_lv_nmos w=1u l=0.13u ng=1
Xen_p enb en vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
Xon_n1 on enb vss vss sg13_lv_nmos w=1u l=0.13u ng=1
Xon_n2 on fl vss vss sg13_lv_nmos w=1u l=0.13u ng=1
Xon_p1 on_m enb vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1
Xon_p2 on fl on_m vdd sg13_lv_pmos w=4u l=0.13u ng=1
Xonb_n onb on vss vss sg13_lv_nmos w=1u l=0.13u ng=1
Xonb_p onb on vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
* on drives the AOIs, so a separate copy kicks the level shifter with a fast edge
Xon2_n on2 onb vss vss sg13_lv_nmos w=1u l=0.13u ng=1
Xon2_p on2 onb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
Xpreb_n1 preb en pre_m vss sg13_lv_nmos w=1u l=0.13u ng=1
Xpreb_n2 pre_m fl vss vss sg13_lv_nmos w=1u l=0.13u ng=1
Xpreb_p1 preb en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
Xpreb_p2 preb fl vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
Xpre_n pre preb vss vss sg13_lv_nmos w=1u l=0.13u ng=1
Xpre_p pre preb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1

* N1 gate driver, AOI21: gn = not((on and lo) or fl)
* The two drivers are the same gate so that N1 and P1 switch together; series stacks sized 2x for equal rise and fall
Xgn_na gn on gn_m vss sg13_lv_nmos w={0.75u*units} l=0.13u ng=1
Xgn_nb gn_m lo vss vss sg13_lv_nmos w={0.75u*units} l=0.13u ng=1
Xgn_nf gn fl vss vss sg13_lv_nmos w={0.5u*units} l=0.13u ng=1
Xgn_pa gn_u on vdd vdd sg13_lv_pmos w={2u*units} l=0.13u ng={units}
Xgn_pb gn_u lo vdd vdd sg13_lv_pmos w={2u*units} l=0.13u ng={units}
Xgn_pf gn fl gn_u vdd sg13_lv_pmos w={2u*units} l=0.13u ng={units}

* P1 coupling driver, the same AOI21 with its third input grounded: gp = not(on and lo)
Xgp_na gp on gp_m vss sg13_lv_nmos w={0.75u*units} l=0.13u ng=1
Xgp_nb gp_m lo vss vss sg13_lv_nmos w={0.75u*units} l=0.13u ng=1
Xgp_nf gp vss vss vss sg13_lv_nmos w={0.5u*units} l=0.13u ng=1
Xgp_pa gp_u on vdd vdd sg13_lv_pmos w={2u*units} l=0.13u ng={units}
Xgp_pb gp_u lo vdd vdd sg13_lv_pmos w={2u*units} l=0.13u ng={units}
Xgp_pf gp vss gp_u vdd sg13_lv_pmos w={2u*units} l=0.13u ng={units}

* cascode inverter, about 180 ohm per MSB stack (12.5 ohm per side with every cell ON)
XN1 a gn vss vss sg13_lv_nmos w={2u*units} l=0.13u ng={2*units}
XN2 plate vcasn a vss sg13_lv_nmos w={2u*units} l=0.13u ng={2*units}
XP2 plate vcasp b vdd2 sg13_lv_pmos w={6u*units} l=0.13u ng={3*units}
XP1 b gpp vdd2 vdd2 sg13_lv_pmos w={6u*units} l=0.13u ng={3*units}

* unit capacitor, top plate on the summing node; 5x5 um is 38 fF, one MSB of 4 LSB
XC rf plate cap_cmim w={2.5u*sqrt(units)} l={2.5u*sqrt(units)}

* P1 drive: AC coupled, 10x P1's gate capacitance, so the gate swings about 1.1 V
XCcc gpp gp cap_cmim w={8u*sqrt(units)} l={8u*sqrt(units)}
* 6 kOhm, 2.5 ns with the MSB coupling capacitor
XRb gpp f vss rppd w=0.5u l=11.5u

* far end of the bias resistor: vpb when ON, vdd2 otherwise, so an idle cell pulls no current from vpb
* S_vpb is wide because its gate drive is only vpb - vdd, and it carries the bias resistor's ripple
XSvpb f hb vpb vdd2 sg13_lv_pmos w=4u l=0.13u ng=2
XSvdd2 f h vdd2 vdd2 sg13_lv_pmos w=1u l=0.13u ng=1

* level shifter for on, latch between vdd and vdd2 kicked through two small MIMs
* The latch is narrow so that the kick, about 0.8 V through 38 fF, wins before it regenerates
* Its NMOS sit in an isolated p-well tied to vdd, so no gate sees more than vdd
Xlh_p h hb vdd2 vdd2 sg13_lv_pmos w=0.5u l=0.13u ng=1
Xlh_n h hb vdd vdd sg13_lv_nmos w=0.5u l=0.13u ng=1
Xlhb_p hb h vdd2 vdd2 sg13_lv_pmos w=0.5u l=0.13u ng=1
Xlhb_n hb h vdd vdd sg13_lv_nmos w=0.5u l=0.13u ng=1
XKh h on2 cap_cmim w=5u l=5u
XKhb hb onb cap_cmim w=5u l=5u

* level shifter for pre
Xlq_p q qb vdd2 vdd2 sg13_lv_pmos w=0.5u l=0.13u ng=1
Xlq_n q qb vdd vdd sg13_lv_nmos w=0.5u l=0.13u ng=1
Xlqb_p qb q vdd2 vdd2 sg13_lv_pmos w=0.5u l=0.13u ng=1
Xlqb_n qb q vdd vdd sg13_lv_nmos w=0.5u l=0.13u ng=1
XKq q pre cap_cmim w=5u l=5u
XKqb qb preb cap_cmim w=5u l=5u

* power-up bias: h and q follow vdd and their complements vdd2, so both latches come up OFF
XBh h vdd cap_cmim w=2.5u l=2.5u
XBhb vdd2 hb cap_cmim w=2.5u l=2.5u
XBq q vdd cap_cmim w=2.5u l=2.5u
XBqb vdd2 qb cap_cmim w=2.5u l=2.5u

* Both latches start in the OFF state, as at power-up under reset, because a DC solution alone lands them
* midway. A power-up run sets preset=0 and lets the ramp decide.
.if (preset == 1)
.ic v(h)={vdd} v(hb)={vdd2} v(q)={vdd} v(qb)={vdd2}
.endif

* PRE: both cascode midpoints to vdd, which clamps the plate between about 0.7 V and 1.7 V
XSa a preb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XSb b q vdd vdd sg13_lv_nmos w=1u l=0.13u ng=1

* keeper: 150 kOhm to vdd (vdd2/2), 8 uA in OFF
XRk plate vdd vss rhigh w=0.5u l=46u

.ends pa_cell
