* PAUFLO bias: rppd ladder across vdd2 for the cascode gates and the P1 level
* Taps at 0.79 (vpb), 0.55 (vcasn) and 0.45 (vcasp) of vdd2; 14 kOhm in all, 0.4 mW at 2.4 V; no cell draws
* DC current from it
* vcasn sits above vcasp so that the off stack's midpoint comes within 1.6 V of the plate at 2.64 V
* (ff_cold), because N2's source only rises to vcasn less a threshold; each cascode's own gate-source
* voltage stays below 1.6 V.
* vpb sits where the coupled P1 gate averages when its top is at vdd2, so a cell turning on starts settled.
* P1 conducts for less than half the cycle because of the dead time, so that average is above the middle
* of the swing (0.79 rather than 0.77 of vdd2). In fullscale P1 conducts 48% of the cycle at tt and the
* top of its gate's swing sits within 0.02 V of vdd2 at tt and ss_hot.
* The low ladder resistance recovers vpb in about 5 ns from the charge that cells turning on put into it
.subckt pa_bias vcasn vcasp vpb vdd2 vss
XR1 vdd2 vpb vss rppd w=1u l=5.77u
XR2 vpb vcasn vss rppd w=1u l=6.6u
XR3 vcasn vcasp vss rppd w=1u l=2.75u
XR4 vcasp vss vss rppd w=1u l=12.37u

* bypass: 10 pF on each cascode gate, eight times the 1.2 pF of gate it feeds, because the gate
* charge of the cells turning on kicks it and the ladder takes tens of ns to pull it back
XCpb vdd2 vpb cap_cmim w=52u l=52u

* Each cascode bypass is split between vdd2 and vss in its tap's ratio, so the capacitive divider
* equals the ladder and the taps follow a vdd2 ramp at once. Tied to vss alone, vcasp lagged 0.29 V
* behind its tap at the end of a 60 ns power-up ramp, and P2's gate-bulk voltage reached 1.74 V at ff_cold.
XCcpt vdd2 vcasp cap_cmim w=54.3u l=54.3u
XCcpb vcasp vss cap_cmim w=60.1u l=60.1u
XCcnt vdd2 vcasn cap_cmim w=60.1u l=60.1u
XCcnb vcasn vss cap_cmim w=54.3u l=54.3u
.ends pa_bias
