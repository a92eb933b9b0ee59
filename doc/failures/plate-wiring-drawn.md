# Bottom plate of the drawn cell above its estimate

**Seen:** the first drawn MSB cell gives r = C_par / C = 0.427 at tt (C 57.6 fF, C_par 24.6 fF),
0.411 at ss_hot and 0.450 at ff_cold. The schematic with its 4.5 fF plate estimate gives r = 0.367
at tt (C_par 20.8 fF). These are cellchar runs on the cell that Magic extracted (capacitance only)
from layout/pa_array.py on commit fcea904, with the deck's own 4.5 fF plate capacitor taken out, and
on the schematic of the same commit. The runs used a scratch configuration that is not kept in the project.

**Cause:** the drawn plate carries about 8.3 fF instead of 4.5 fF. The extracted netlist holds 13.9 fF
of wiring capacitance on the plate, of which 4.7 fF is to vss and 4.1 fF to b (P2's source). The first layout
places every device of the cell in two long rows with one routing channel between them, so N2's
drain, P2's drain, the unit capacitor and the keeper meet through Metal3 columns and a Metal2 track
in that channel. N2 and P2 are 12 fingers each with their drains shared between fingers, but the
plate still runs beside P2's source fingers over their whole length.

**Fix:** not made yet. The output stage (N1, N2, P2, P1 and the unit capacitor) should be drawn as
one compact block with the plate wired in Metal2 over N2 and P2, away from the channel. Until then,
the schematic's estimate should be raised to about 8.3 fF an MSB cell, and r stays above the 0.35
of the plan's risk table.
