# Loss in the output network

**Seen:** with the first cut's network (a 4.75 nH series inductor on each array half, then a lattice
balun of 4.61 nH and 0.92 pF arms) the inductors lost 6.3 mW against 20.3 mW into the load at tt
(fullscale, first-cut circuits with the loss split added, uncommitted working tree on 6165cce).

**Cause:** every inductor has Q 10, so a path loses about a tenth of its reactance in series
resistance. On the n side the series inductor (+73 ohm) and the lattice's series capacitor (-71 ohm)
sit in one current path and nearly cancel, so that path pays the loss of 73 ohm of reactance for
nothing.

**Comparison:** both networks load the same array (break-before-make drive), 50 ohm, every inductor Q 10
at 2.44 GHz, fullscale at tt.

| Network | Run | pout | DE | Load | Series inductors | Lattice inductors | Array | HD3 |
|---|---|---|---|---|---|---|---|---|
| A: series inductor on each half, four-arm lattice | commit b64b7be | 12.78 dBm | 41.9% | 19.0 mW | 3.28 mW | 2.70 mW | 20.4 mW | -25.7 dBc |
| B: lattice that takes the series tuning, three inductors (9.7 nH, 8.12 nH, 3.39 nH, 1.01 pF) | b64b7be with network B, uncommitted | 12.35 dBm | 45.7% | 17.2 mW | 2.87 mW | 1.59 mW | 15.9 mW | -23.1 dBc |

Network B has the n half's own capacitance as the lattice's series capacitor and leaves out the n
side's shunt inductor. It loses 4.5 mW in its inductors against 6.0 mW, and its lagging current (about
15 degrees at full scale, from a phasor model of the array as a square-wave source behind its
capacitance) carries the plate across during the dead time, so the array loss also falls. It gives
0.4 dB less output and 2.6 dB worse HD3. Neither network comes near the -35 dBc stretch row.

**Fix:** network B, retuned in the same phasor model for about 15% more output (8.14 nH, 6.47 nH,
3.08 nH, 1.28 pF), is in circuits/balun.spice. Its fullscale runs are in the
note on peak output below 10 dBm at the slow corners.

**Open:** in float mode at state C with F_MIN the tank holds about 44 LSB of capacitance instead of 63,
and the same model puts each half's current about 22 degrees ahead of the plate there. A network
tuned to lag in state C as well cost 1.5 dB of output at full scale in the model, so it was not taken.
