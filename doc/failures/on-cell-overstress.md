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

**Mechanism on the drawn array:** the stress bench now runs every change of state and tells the
turn-on transient from the steady state (scratch runs on branch stress, stress at tt and ff_cold).
At ss_hot on_vmax_v is 1.63 V, with 1.62 V for cells turning on.

| ON figure | tt | ff_cold |
|---|---|---|
| on_vmax_v | 1.95 V | 2.13 V |
| steady, full scale and code 62 (cell 0) | 1.58 V, P2's drain-source | 1.86 V, N2's drain-source |
| steady, state C with F_MIN / fcount 41 | 1.73 V / 1.79 V | 2.02 V / 2.09 V |
| steady, code 32 (state B) | 1.81 V | 2.06 V |
| steady, while other cells are in PRE | 1.95 V | 2.13 V |
| turning on from OFF or FLOAT | 1.82 V | 2.05 V |

Every steady peak above full scale's is N2's drain-source at the instant N1 turns on. At tt N1's gate
passes 0.9 V while P1's gate (gpp) reaches vdd2 in the same 20 ps, so there is no dead time in which
the plate can fall. With fewer cells ON (state B, state C, other cells in PRE) the plate is still at
vdd2 or above it then (2.39 V against vdd2 = 2.40 V at tt, cell 0 at 15.7 ns), N1 pulls midpoint a to
0.4 V and N2 holds the rest. At full scale the plate has begun to fall by then, and the worst device is
P2 instead, whose midpoint b stays at 1.63 V while the plate sits at ground (1.58 V). The peak therefore
comes with the dead time of R5-1 in every state below full scale, in ground mode as much as in float
mode, and not only from a leading tank current at state C. At ff_cold N1 turns on while P1 still
conducts (the overlap of 2.05% in fullscale, review of the drawn array R5-2), and the peak holds every
cycle.

In the first cycles after a cell turns on from OFF, P1 lifts P2's midpoint b to 1.8 V while N1 still
holds the plate at ground, so P2's drain-source reaches 1.77 V at tt (cell 14 of side p at 1.17 ns). A
cell turning on from FLOAT shows the ON cells' edge from its first cycles (1.82 V at tt, cell 7 of side
p, 1.2 ns after the exit).

**Status:** on_stress is unmet at every corner run and stays in signoff/pending. The fix is the dead
time of the cell's next version (Next version of the cell, in the plan), made once a side and positive
at every corner, so that the plate leaves vdd2 before N1 turns on, or a clamp from vdd to midpoint a
that holds while N1 is off.

**CI run on commit 94596e6:** on_vmax_v is 1.95 V at tt, 1.63 V at ss_hot, 1.70 V at ss_cold and
2.13 V at ff_cold. Steady ON cells reach 1.95 V and 2.13 V and cells turning on 1.82 V and 2.05 V at
tt and ff_cold, and the ON cells at full scale 1.77 V and 2.05 V with their turn-on included.
