# Level-shifter latches solved at their midpoint

**Seen:** the first fullscale run gave 4.7 dBm. Both nodes of every level-shifter latch sat at 1.82 V
in the operating point, so each cell's P1 bias switches were half on and vpb was pulled up to 2.3 V.

**Cause:** the latch has no DC input (its kicks are MIMs), so the operating point is free to land on
the symmetric solution, and ngspice's gmin stepping did so. A `.nodeset` inside the subcircuit was
not enough once gmin stepping took over.

**Fix:** pa_cell holds both latches in their OFF state with `.ic` during the operating point
(`preset=1`, the default). Every bench starts with all cells OFF, as the decoder leaves them after
reset, and turns cells on through the enables. The power-up bench sets `preset=0` and lets the ramp
decide.
