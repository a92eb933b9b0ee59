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
| 2 | vcasn at 0.55 and vcasp at 0.45 of vdd2, three-inductor lattice | 1.90 V | 2.05 V (2.09 V while the floated cells enter) | commit 03ba3eb's circuits, uncommitted copy |

Attempt 2 moved the worst ON-cell figure from 2.39 V to 2.09 V, still N2's drain-source, with the plate
reaching -0.39 V in a floated cell. It made the floated cells worse: float_stress rose from 1.78 V to
2.04 V at ff_cold, on P2's drain-source in a cell just after PRE, because P2's midpoint now floats
higher above the lower vcasp. At tt (stress, same circuits) the ON cells reach 1.62 V at full scale and
1.75 V at state C, and the floated cells 1.90 V (N2's gate-drain in a cell entering PRE from OFF, with
its plate at -0.53 V), against 1.61 V for the first cut. The higher vcasn adds directly to N2's
gate-drain voltage when the plate dips below ground.

| 3 | attempt 2 with vcasp back at 0.524 of vdd2 | 1.91 V | 2.04 V (2.07 V while the floated cells enter) | commit 6982e98's circuits with that tap, uncommitted copy |

Attempt 3 did not help the floated cells either (2.17 V at ff_cold, again P2's drain-source just after
PRE), so the higher vcasn, not the lower vcasp, is what raises float_stress; it is not committed.

**Status:** on_stress is unmet at ff_cold and stays pending with 2.09 V. The next steps are a network
whose current lags at state C as well, or a clamp that holds the off stack's midpoint during the dead
time.
