# Overstress in ON cells at ff_cold

**Seen:** with the break-before-make drive and the four-inductor network (stress at ff_cold, commit
b64b7be) the largest device voltage in an ON cell was 2.17 V at full scale and 2.39 V at state C with
F_MIN, both on N2's drain-source, against the kit's 1.6 V rating of sg13_lv.

**Cause:** two parts add up.
- The cascode gates sat at 0.48 of vdd2 (vcasn) and 0.52 (vcasp). With the plate at vdd2 = 2.64 V, N2's
  source only rises to about vcasn less a threshold, near 0.9 V, so N2 holds about 1.7 V even with no
  overshoot. P2 does the same with the plate at ground.
- In float mode the tank holds less capacitance, so the current leads the plate (design review R4-1).
  During the dead time it drives the plate past vdd2 until P2's drain junction clamps it, and the off N
  stack holds the rest.

**Attempts (stress at ff_cold):**

| Attempt | Change | Full scale | State C, F_MIN | Run |
|---|---|---|---|---|
| 1 | break-before-make drive, network A | 2.17 V | 2.39 V | commit b64b7be |
