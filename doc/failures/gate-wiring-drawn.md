# Gate drivers of the drawn cells too weak for their wiring

**Seen:** on the extracted array of commit 0b8c1a7, fullscale at tt gave N1 and P1 of MSB cell 7 on
side p conducting together for 0.44% of the cycle, where the schematic gives 0 at every corner. The
drawn gn and gp of each cell carry about 30 fF and 40 fF to 50 fF of wiring (Magic, capacitance only),
nearly the same in an MSB cell, b1 and b0. A one-cell run of the three extracted cells on pa_lodrv
(described below) showed the binary cells far behind the MSB cell at tt:

| Cell | gn rise, ps | gp rise, ps | Dead time, N1 off to P1 on, ps | Dead time, P1 off to N1 on, ps | Overlap, % |
|---|---|---|---|---|---|
| MSB | 146.5 | 152.5 | 1.9 | -0.2 | 0.01 |
| b1 | 179.9 | 187.0 | -7.9 | -5.3 | 3.1 |
| b0 | 244.9 | 244.2 | -14.7 | -5.9 | 4.8 |

**Cause:** every driver stage scaled with units (4, 2 and 1), so b0's drivers saw five to six times
the load that they were sized for, and the MSB cell's P1 path lagged N1's by 6 ps.

**First fix, withdrawn:** every stage scaled with units plus a constant for its wiring, with both
drivers' turn-off edges made stronger (commit 14aa192). The one-cell runs met every aim, and fullscale on
the extracted array gave 12.62 dBm and 44.9% at tt and 14.09 dBm at ff_cold with no overlap. At ss_hot
it gave -2.76 dBm against 8.75 dBm for commit 0b8c1a7 on the same extracted array. N1's gate pulse
reached only 0.79 V there, because at ss_hot N1's turn-on runs through the AOI21's series PMOS and comes
about 110 ps after its turn-off, and the stronger turn-off narrowed the pulse further. The one-cell runs
had shown the same runt (0.77 V) without flagging it.

**Second fix, not kept:** each stage still scaled with units plus a constant for its wiring, the MSB
cell kept its N1 path and its AOI21s, and only P1's path was skewed towards an early turn-off (commit
97af5c0). The one-cell deck described below gave at least 4.8 ps of dead time at tt, 40 ps at ss_hot
and 1.7 ps at ff_cold in every cell, and fullscale on the extracted array gave 12.60 dBm and 44.7% at
tt and 14.03 dBm and 41.0% at ff_cold with no overlap. At ss_hot the run did not settle (the cycle
amplitude still varied by 0.97%), and the load swung 1.63 V peak to peak against 1.84 V for commit
0b8c1a7 on the same array, about 1.1 dB less, because P1's earlier turn-off shortens its on time
there. The schematic with the drawn wire loads did not settle at ss_hot either (3.5%).

**Fix:** every stage scales with units plus a constant for its wiring, so b1 and b0 switch with the
MSB cell, and the MSB cell keeps all of its old drivers (circuits/pa_cell.spice). The AOI21s of b1
and b0 grow 1.75 and 3.25 times, which adds about 14 fF of gate to each N1 phase of pa_lodrv and 19 fF
to each P1 phase. The thin dead time at ff_cold and the loss at ss_hot come from the same trade in the
cell, and pa_lodrv's skew is the better place to make it. With P1's path as before, the one-cell deck
gave back the ss_hot pulse and left the MSB cell 1.8 ps of overlap (0.42% of the cycle) at ff_cold.

**Third attempt, at pa_lodrv:** with these drivers, the taller array of the level-shifter fix (LO wiring
209 fF and 232 fF a phase) and b1's and b0's larger AOI21s, fullscale at ss_hot on the extracted array
collapsed to 3.8 dBm, because N1's gate pulse peaked at 0.87 V and the plate never reached ground. With
the old drivers it did not settle. pa_lodrv's N1 phase then got a 15% stronger falling edge (XNn 46 um),
which gave 9.26 dBm and 40.6% at ss_hot with no overlap. The same change turns N1 on earlier at the fast
corners, and the CI run on commit 5b9e388 gives N1 and P1 of MSB cell 7 on together for 1.94% of the
cycle at tt and 2.07% at ff_cold (0 at ss_hot and ss_cold). Drain efficiency holds (41.8% at tt, 38.8%
at ff_cold), but the dead time no longer stays positive at every corner, so this stays open
(signoff/pending, dead_time). The skew has to come from pa_lodrv's phases with the drawn load at each
corner, or from a cell driver whose turn-on and turn-off paths differ, and needs a bench of its own.

The one-cell deck places the extracted MSB cell, b1 and b0 at its top, driven by pa_lodrv from the
50 ohm bench LO with 30 ps edges. Each LO phase carries the drawn tree (160 fF and 180 fF to vss, 20 fF
between the phases) and the AOI inputs of the 14 MSB cells that are not in the deck. Each summing node
goes to vss through 800 ohm per LSB. Delays run from the LO phase at the cells' pins to gn's and gp's
50% crossing, and a switch conducts while its drive exceeds 0.3 V, as in fullscale. The deck is kept
out of the product's benches, because it starts both latches in the ON state (below).

**Also seen:** the `on` latch of the extracted cells stayed OFF in this deck when en rose at 0.3 ns
through a kit buffer (0b8c1a7, tt, latches started OFF). The kick moved h and hb by about 0.3 V, and
the latch then restored. P1's bias resistor stayed on vdd2, and the coupled gate drifted up to 0.5 V
above vdd2. The schematic cell flips in the same deck, and the extracted cells with resized drivers
(14aa192) still do not. The deck therefore starts both latches in the ON state. In the extracted MSB cell
h and hb carry about 30 fF and 37 fF of wiring against the 38 fF kick capacitors, hb couples 13.7 fF to
on2 and h 13.9 fF to holdb2, and onb and on2 carry 61 fF and 55 fF from their 1 um inverters, whose edges
take about 0.5 ns there. The extracted netlists also lose the schematic's preset of both latches, so
the array benches on the extracted array start them midway, where the weak kick still tips them. The
level shifter and its layout were then changed (doc/failures/level-shifter-drawn.md).
