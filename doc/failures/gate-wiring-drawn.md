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
the load that they were sized for, and even the MSB cell's P1 path lagged by 6 ps more than N1's.

**Fix:** each stage now scales with units plus a constant for its wiring (circuits/pa_cell.spice), and
each driver's turn-off edge is the stronger one. The AOI21s of the binary cells grow 1.75 and 3.25 times,
which adds about 14 fF of gate to each N1 phase and 19 fF to each P1 phase of pa_lodrv. In b1 and b0,
P1's turn-on comes a little later than in the MSB cell, because their coupled gates swing up to 50 mV
lower and would turn P1 on up to 5 ps early.

The one-cell deck places the extracted MSB cell, b1 and b0 at its top, driven by pa_lodrv from the
50 ohm bench LO with 30 ps edges. Each LO phase carries the drawn tree (160 fF and 180 fF to vss, 20 fF
between the phases) and the AOI inputs of the 14 MSB cells that are not in the deck. Each summing node goes to vss
through 800 ohm per LSB. Delays run from the LO phase at the cells' pins to gn's and gp's 50% crossing,
and a switch conducts while its drive exceeds 0.3 V, as in fullscale. With the final sizes, from
`signoff sim` of the deck on the extracted cells at each corner (working tree before the commit that
adds this note):

| Corner | Least dead time, MSB | Least dead time, b1 | Least dead time, b0 | Largest edge offset from the MSB cell, b1 and b0 |
|---|---|---|---|---|
| tt | 8.6 ps | 10.6 ps | 9.5 ps | 5.0 ps (b0, gp falling) |
| ss_hot | 51.2 ps | 52.1 ps | 55.4 ps | 13.4 ps (b0, gp falling) |
| ff_cold | 4.3 ps | 6.1 ps | 4.2 ps | 3.5 ps (b0, gp rising) |

No cell overlaps at any of the three corners. The thinnest edge is P1's turn-off to N1's turn-on in
the MSB cell at ff_cold and N1's turn-off to P1's turn-on in b0 there.

**Also seen:** the `on` latch of the extracted cells stayed OFF in this deck when en rose at 0.3 ns
through a kit buffer (0b8c1a7, tt). The kick moved h and hb by about 0.3 V, and the latch then
restored. P1's bias resistor stayed on vdd2, and the coupled gate drifted up to 0.5 V above vdd2. The deck
therefore starts both latches in the ON state. The schematic cell flips in the same deck, and the
extracted cells with the new driver sizes still do not (`signoff sim` of the deck with en ramped, at tt).
In the extracted MSB cell h and hb carry about 30 fF and 37 fF of wiring against the 38 fF kick
capacitors, hb couples 13.7 fF to on2 and h 13.9 fF to holdb2, and onb and on2 carry 61 fF and 55 fF
from their 1 um inverters, whose edges take about 0.5 ns there. This is left open. The level shifter
and its layout must change, and the driver sizes do not bear on it.
