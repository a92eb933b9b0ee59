# Overstress in OFF cells

**Seen:** the stress bench measures OFF cells in ground mode since the review of the drawn array
(R5-3). In stress on the extracted array (scratch runs on branch stress) the OFF rows read:

| OFF cell | tt | ff_cold | Worst device |
|---|---|---|---|
| b0 at code 62, three settled LO cycles | 1.69 V, plate at -0.33 V | 1.86 V, plate at -0.35 V | N2's gate-drain |
| MSB cells at code 32 (state B) after an exit from FLOAT | 1.47 V, plate at -0.13 V | 1.62 V, plate at -0.15 V | N2's gate-drain |
| b1 just after it turns OFF from ON (state C to state B) | 1.79 V | 2.06 V | N2's drain-source |

off_vmax_v is 1.79 V at tt and 2.06 V at ff_cold against the 1.6 V rating. At ss_hot it is 1.57 V, with b0
at 1.46 V at code 62 (plate at -0.22 V).

**Cause:** an OFF cell holds N1's gate at vdd, so N1 and N2 tie the bottom plate to vss through their
on-resistance while the summing node keeps swinging. The current through C pulls the plate below
ground on each falling half-cycle, by about 2 pi f C V R, and N2's gate stays at vcasn (1.35 V at tt,
1.49 V at ff_cold), so N2's gate-drain voltage is vcasn plus the dip. The dip follows the summing node's
swing, so it is largest at code 62, the highest code that still has an OFF cell (b0). C and the
stack's widths both scale with a cell's units, so an MSB cell in b0's place would dip about as far. In
the deck the MSB cells are OFF only at code 32.

A cell that turns OFF from ON sees a different peak. Its N1 gate rises for the last time while the plate
is still near vdd2, so N1 pulls midpoint a to about 0.4 V and N2 holds the rest for some 20 ps, until
the plate follows. This is the same edge as the ON cells' peak (doc/failures/on-cell-overstress.md).

A cell that leaves FLOAT for OFF keeps P2's midpoint (b) near 1.5 V at tt and 1.6 V at ff_cold from its
floated state for about a nanosecond, until the hold level shifter pulls it to vdd, so P2's drain-source
reaches 1.57 V at tt and 1.74 V at ff_cold with the plate at ground.

**Fix:** none in the present cell. The cell's next version (Next version of the cell, in the plan) must
keep the OFF plate above vcasn - 1.6 V, which is -0.11 V at ff_cold, and give N1 its turn-on only after
the plate has left vdd2. A cascode gate that moves down in OFF or follows the cell's state, or a third
device in each stack, would do that. A smaller OFF-stack resistance alone would need N1 and N2 about
three times wider to bring the 0.35 V dip to 0.11 V. off_stress stays in signoff/pending until then.

**CI run on commit 94596e6:** off_vmax_v is 1.79 V at tt, 1.57 V at ss_hot, 1.68 V at ss_cold and
2.06 V at ff_cold, and b0 over its settled cycles at code 62 reaches 1.69 V, 1.46 V, 1.46 V and
1.86 V. At ss_hot and ss_cold the worst OFF figure is P2's drain-source in b0 about 1 ns after it turns
OFF at code 62, while its turn-off is still under way.
