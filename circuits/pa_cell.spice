* PAUFLO unit cell: cascode inverter on vdd2 switching one cap_cmim, with ON, OFF, FLOAT and PRE
* units scales the switch path (4 for an MSB cell, 2 for b1, 1 for b0) so every cell has the same R*C
.subckt pa_cell rf plate lon lop en fl vcasn vcasp vpb vdd vdd2 vss units=4

* state decode
Xen_n enb en vss vss sg13_lv_nmos w=1u l=0.13u ng=1
Xen_p enb en vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
Xon_n1 on enb vss vss sg13_lv_nmos w=2u l=0.13u ng=1
Xon_n2 on fl vss vss sg13_lv_nmos w=2u l=0.13u ng=1
Xon_p1 on_m enb vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2
Xon_p2 on fl on_m vdd sg13_lv_pmos w=6u l=0.13u ng=2
Xonb_n onb on vss vss sg13_lv_nmos w=3u l=0.13u ng=1
Xonb_p onb on vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2
* on drives the AOIs, so a separate copy kicks the level shifter. onb and on2 each drive a 96 fF kick MIM
* and its wiring in about 100 ps, so that the kick lands before the latch can restore.
Xon2_n on2 onb vss vss sg13_lv_nmos w=3u l=0.13u ng=1
Xon2_p on2 onb vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2
Xpreb_n1 preb en pre_m vss sg13_lv_nmos w=2u l=0.13u ng=1
Xpreb_n2 pre_m fl vss vss sg13_lv_nmos w=2u l=0.13u ng=1
Xpreb_p1 preb en vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
Xpreb_p2 preb fl vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
Xpre_n pre preb vss vss sg13_lv_nmos w=1u l=0.13u ng=1
Xpre_p pre preb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
Xoff_n1 off en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
Xoff_n2 off fl vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
Xoff_p1 off_m en vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
Xoff_p2 off fl off_m vdd sg13_lv_pmos w=2u l=0.13u ng=1

* hold = pre or off, the states in which P2's midpoint is held at vdd
Xholdb_n1 holdb pre vss vss sg13_lv_nmos w=1u l=0.13u ng=1
Xholdb_n2 holdb off vss vss sg13_lv_nmos w=1u l=0.13u ng=1
Xholdb_p1 hold_m pre vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1
Xholdb_p2 holdb off hold_m vdd sg13_lv_pmos w=4u l=0.13u ng=1
* the NOR's rising edge is slow at ss, so two inverters, as strong as onb and on2, drive the kicks
Xhold_n hold holdb vss vss sg13_lv_nmos w=3u l=0.13u ng=1
Xhold_p hold holdb vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2
Xholdb2_n holdb2 hold vss vss sg13_lv_nmos w=3u l=0.13u ng=1
Xholdb2_p holdb2 hold vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2

* fl through two inverters, so that N1 turns off only after the PRE clamp on its midpoint is on
* The second inverter is strong because it holds the AOI21's series PMOS gate against the LO's kick.
Xfld1_n fld1 fl vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
Xfld1_p fld1 fl vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
Xfld_n fld fld1 vss vss sg13_lv_nmos w=2u l=0.13u ng=1
Xfld_p fld fld1 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1

* gate drivers: an AOI21 gate then two inverters for each of N1 and P1's coupling capacitor
* N1 and P1 take separate LO phases (lon, lop), made once a side by pa_lodrv, whose non-overlap sets
* the dead time. We tried an interlock in each cell that sensed gn and gp first, but it put two more
* gate delays into every dead time (P1 conducted under 10% of the cycle at ss_hot in a one-cell run).
* The two paths are sized for about equal delay, so the skew of pa_lodrv's phases sets the dead time.
* The drawn gn and gp carry 28 fF to 50 fF of wiring in every cell, so each stage scales with units plus
* a constant for the wiring rather than with units alone, and b1 and b0 switch with the MSB cell. An MSB
* cell keeps its drivers and its LO load. The larger AOI21s of b1 and b0 add about 14 fF of gate to lon
* and 19 fF to lop on each side. Skewing P1's path towards an early turn-off cleared a 1.8 ps overlap at
* ff_cold but shortened P1's gate pulse at ss_hot until the output fell by 1.1 dB, so the skew is left
* to pa_lodrv's phases.
* N1 path: gn = not((on and lon) or fl)
* AOI21, as before in an MSB cell
Xgn_na gn0 on gn_m vss sg13_lv_nmos w={0.25u*(units+12)} l=0.13u ng=1
Xgn_nb gn_m lon vss vss sg13_lv_nmos w={0.25u*(units+12)} l=0.13u ng=1
Xgn_nf gn0 fld vss vss sg13_lv_nmos w={0.25u*units} l=0.13u ng=1
Xgn_pa gn_u on vdd vdd sg13_lv_pmos w={1u*units} l=0.13u ng=1
Xgn_pb gn_u lon vdd vdd sg13_lv_pmos w={0.5u*(units+12)} l=0.13u ng=1
Xgn_pf gn0 fld gn_u vdd sg13_lv_pmos w={0.5u*(units+12)} l=0.13u ng=1
* middle stage, as before in an MSB cell
Xgn_n1 gn1 gn0 vss vss sg13_lv_nmos w={0.1u*(units+20)} l=0.13u ng=1
Xgn_p1 gn1 gn0 vdd vdd sg13_lv_pmos w={0.3u*(units+16)} l=0.13u ng=1
* last stage for N1's gate (6 fF a unit) and gn's wiring, as before in an MSB cell
Xgn_n2 gn gn1 vss vss sg13_lv_nmos w={0.4u*(units+8)} l=0.13u ng=1
Xgn_p2 gn gn1 vdd vdd sg13_lv_pmos w={1.28u*(units+6)} l=0.13u ng=1

* P1 path, the same AOI21 with its third input grounded: gp = not(on and lop)
* AOI21, as before in an MSB cell
Xgp_na gp0 on gp_m vss sg13_lv_nmos w={0.25u*(units+12)} l=0.13u ng=1
Xgp_nb gp_m lop vss vss sg13_lv_nmos w={0.25u*(units+12)} l=0.13u ng=1
Xgp_nf gp0 vss vss vss sg13_lv_nmos w={0.25u*units} l=0.13u ng=1
Xgp_pa gp_u on vdd vdd sg13_lv_pmos w={1u*units} l=0.13u ng=1
Xgp_pb gp_u lop vdd vdd sg13_lv_pmos w={0.75u*(units+12)} l=0.13u ng=1
Xgp_pf gp0 vss gp_u vdd sg13_lv_pmos w={0.25u*(units+12)} l=0.13u ng=1
* middle stage, as before in an MSB cell
Xgp_n1 gp1 gp0 vss vss sg13_lv_nmos w={0.4u*(units+6)} l=0.13u ng=1
Xgp_p1 gp1 gp0 vdd vdd sg13_lv_pmos w={0.7u*(units+6)} l=0.13u ng=1
* last stage for P1's gate through the coupling capacitor (about 15 fF a unit) and gp's wiring, as before
* in an MSB cell
* The NMOS here and the PMOS of the middle stage scale nearly with units, so P1 turns on later in b1
* and b0. Their coupled gates swing up to 50 mV lower and would otherwise turn P1 on up to 5 ps earlier
* than in an MSB cell.
Xgp_n2 gp gp1 vss vss sg13_lv_nmos w={1.8u*(units+1)} l=0.13u ng={units+1}
Xgp_p2 gp gp1 vdd vdd sg13_lv_pmos w={2.24u*(units+6)} l=0.13u ng={units+6}

* cascode inverter, about 120 ohm per MSB stack (7.6 ohm per side with every cell ON), so that
* t stays near 4 at ss_hot with the 50 ohm side load
XN1 a gn vss vss sg13_lv_nmos w={3u*units} l=0.13u ng={3*units}
XN2 plate vcasn a vss sg13_lv_nmos w={3u*units} l=0.13u ng={3*units}
XP2 plate vcasp b vdd2 sg13_lv_pmos w={9u*units} l=0.13u ng={3*units}
XP1 b gpp vdd2 vdd2 sg13_lv_pmos w={9u*units} l=0.13u ng={3*units}

* unit capacitor, top plate on the summing node; 6.1x6.1 um is 57 fF, one MSB of 4 LSB, so the
* array keeps C_b/C of the wider switches and its tank a lower X
XC rf plate cap_cmim w={3.06u*sqrt(units)} l={3.06u*sqrt(units)}

* P1 drive: AC coupled, 9x P1's gate capacitance, so the gate swings about 1.1 V
XCcc gpp gp cap_cmim w={9.8u*sqrt(units)} l={9.8u*sqrt(units)}
* 6 kOhm, 2.5 ns with the MSB coupling capacitor
XRb gpp f vss rppd w=0.5u l=11.5u

* far end of the bias resistor: vpb when ON, vdd2 otherwise, so an idle cell pulls no current from vpb
* S_vpb is wide because its gate drive is only vpb - vdd (0.63 V at ss_hot), and it carries the bias
* resistor's ripple. At 4 um the far end swung 0.34 V at ss_hot on the drawn array, S_vpb rectified it
* and the coupled P1 gate drifted for over 40 LO cycles; at 12 um the swing is 0.16 V and a float
* state settles in 20 cycles (doc/failures/extracted-bench-time.md).
XSvpb f hb vpb vdd2 sg13_lv_pmos w=12u l=0.13u ng=4
XSvdd2 f h vdd2 vdd2 sg13_lv_pmos w=1u l=0.13u ng=1

* level shifter for on, latch between vdd and vdd2 kicked through two small MIMs
* The latch is narrow so that the kick wins before it regenerates. Each kick capacitor is 96 fF against
* about 20 fF of drawn wiring on a latch node, which left 38 fF unable to flip the extracted latch back.
* Its NMOS sit in an isolated p-well tied to vdd, so no gate sees more than vdd
Xlh_p h hb vdd2 vdd2 sg13_lv_pmos w=0.5u l=0.13u ng=1
Xlh_n h hb vdd vdd sg13_lv_nmos w=0.5u l=0.13u ng=1
Xlhb_p hb h vdd2 vdd2 sg13_lv_pmos w=0.5u l=0.13u ng=1
Xlhb_n hb h vdd vdd sg13_lv_nmos w=0.5u l=0.13u ng=1
XKh h on2 cap_cmim w=8u l=8u
XKhb hb onb cap_cmim w=8u l=8u

* level shifter for hold
Xlq_p q qb vdd2 vdd2 sg13_lv_pmos w=0.5u l=0.13u ng=1
Xlq_n q qb vdd vdd sg13_lv_nmos w=0.5u l=0.13u ng=1
Xlqb_p qb q vdd2 vdd2 sg13_lv_pmos w=0.5u l=0.13u ng=1
Xlqb_n qb q vdd vdd sg13_lv_nmos w=0.5u l=0.13u ng=1
XKq q hold cap_cmim w=8u l=8u
XKqb qb holdb2 cap_cmim w=8u l=8u

* power-up bias: h and qb follow vdd and their complements vdd2, so both latches come up in the OFF state
XBh h vdd cap_cmim w=2.5u l=2.5u
XBhb vdd2 hb cap_cmim w=2.5u l=2.5u
XBq vdd2 q cap_cmim w=2.5u l=2.5u
XBqb qb vdd cap_cmim w=2.5u l=2.5u

* PRE: both cascode midpoints to vdd, which clamps the plate between about 0.7 V and 1.7 V
* P2's midpoint also stays at vdd in OFF, so P2 sees vdd rather than vcasp + Vth with the plate at 0
* 4 um each, to carry the 1 mA that the summing node drives through C while the plate is clamped
XSa a preb vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2
XSb b q vdd vdd sg13_lv_nmos w=4u l=0.13u ng=2

* keeper: 150 kOhm to vdd (vdd2/2), 8 uA in OFF
XRk plate vdd vss rhigh w=0.5u l=46u

.ends pa_cell
