* PAUFLO output network outside the core: series tuning of each array half and a lumped lattice balun
* Every inductor has Q 10 at 2.44 GHz (series R = 2 pi f L / 10); the kit has no inductor model
.subckt balun rf_p rf_n out vss

* series tuning of the 0.9 pF array half
Ls_p rf_p ls_p 4.75n
Rs_p ls_p m_p {6.2832*2.44e9*4.75n/10}
Ls_n rf_n ls_n 4.75n
Rs_n ls_n m_n {6.2832*2.44e9*4.75n/10}

* lattice, Z0 = sqrt(100 * 50) = 70.7 ohm at 2.44 GHz
Lb_p m_p lb_p 4.61n
Rb_p lb_p out {6.2832*2.44e9*4.61n/10}
Lb_n m_n lb_n 4.61n
Rb_n lb_n vss {6.2832*2.44e9*4.61n/10}
XCb_p m_p vss cap_cmim w=24.7u l=24.7u
XCb_n out m_n cap_cmim w=24.7u l=24.7u
.ends balun
