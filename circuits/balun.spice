* PAUFLO output network outside the core: a lumped lattice balun that takes each half's series tuning
* Every inductor has Q 10 at 2.44 GHz (series R = 2 pi f L / 10); the kit has no inductor model
* We keep this network rather than a series inductor on each half ahead of a full lattice: that one had
* a series inductor and a series capacitor of about +73 and -71 ohm in the n side's path, which nearly
* cancel and only add loss. Here the n half's own capacitance is the lattice's series capacitor and the
* n side's shunt inductor is left out, so three inductors carry the current instead of four. With the
* same array at tt, a first tuning of it lost 4.5 mW in its inductors against 6.0 mW for the four-inductor
* network, at 0.4 dB less output and 2.6 dB worse HD3. The values below are retuned for about 15% more
* output, with each half's current still lagging by about 15 degrees at full scale, which carries the
* plate across during the dead time. The drawn summing node adds 70 fF a side to the array's 0.93 pF,
* which takes about 5 ohm off each half's capacitive reactance, so both series inductors are 0.33 nH
* shorter than for the first estimate (fullscale at tt, 12.45 dBm before and 12.74 dBm after).
.subckt balun rf_p rf_n out vss

* side p: series inductor, shunt capacitor, series inductor to the load
Ls_p rf_p ls_p 7.81n
Rs_p ls_p m_p {6.2832*2.44e9*7.81n/10}
XCb_p m_p vss cap_cmim w=29.1u l=29.1u
Lb_p m_p lb_p 6.47n
Rb_p lb_p out {6.2832*2.44e9*6.47n/10}

* side n: one inductor tunes part of the half's capacitance and brings it to the load
Ls_n rf_n ls_n 2.75n
Rs_n ls_n out {6.2832*2.44e9*2.75n/10}
.ends balun
