# Bottom plate of the drawn cell above its estimate

**Seen:** the first drawn MSB cell gave r = C_par / C = 0.427 at tt (C 57.6 fF, C_par 24.6 fF), 0.411
at ss_hot and 0.450 at ff_cold, against 0.367 for the schematic with its 4.5 fF plate estimate
(commit fcea904). On commit 2cd51a0 the drawn cell gave 0.433 at tt with 14.6 fF of wiring on its
plate. Every r here comes from cellchar on the cell that Magic extracted (capacitance only,
`signoff extract signoff/pa_array.toml pa_cell`), with the deck's own 4.5 fF plate capacitor taken out
and the latches preset as in the schematic, through a scratch configuration that is not kept in the
project.

**Cause:** the first layout placed every device of the cell in two long rows with one routing channel
between them, so N2's drain, P2's drain, the unit capacitor and the keeper met through Metal3 columns
and a Metal2 track in that channel, beside gpp and b. A larger share lies in the transistors
themselves. Extracted alone, P2 (36 um in 12 fingers) carries 4.06 fF between its drain and source
stripes (b) and N2 carries 1.60 fF to a, 7.2 fF on the plate in all, and the schematic's models have
none of it. Drawing the stripes' Metal1 at the contact width instead of the PCell's 0.32 um did not
change Magic's figure, so we kept the PCells whole. With only this device coupling on the plate (no
wiring and no bottom plate), the extracted cell gives r = 0.389.

**Fix:** N1, N2, P2 and P1 are now one block in the lower row, side by side with their drain bars in
line, in their own vdd2 well with its tap. One Metal2 bar over N2's and P2's drains is the plate, and
P2 is mirrored so that its source column does not cross it. A Metal2 strip between N2 and P2 takes the
plate down to the unit capacitor, which hangs below P2, and on to the keeper. Rk is drawn as two rhigh
halves of 23 um in series, folded below the capacitor's tab, so only the vdd end leaves the block and
the plate no longer enters the channel.

| Cell at tt | Extracted on the plate | C | C_par | r |
|---|---|---|---|---|
| Schematic, 4.5 fF estimate | | 56.8 fF | 21.1 fF | 0.371 |
| Drawn, 2cd51a0 | 14.6 fF | 57.7 fF | 25.0 fF | 0.433 |
| Drawn, e7999a7 (keeper above the channel) | 11.3 fF | 57.7 fF | 23.8 fF | 0.412 |
| Drawn, 085e7f6 | 10.0 fF | 57.8 fF | 23.0 fF | 0.398 |
| Drawn, device coupling only | 7.2 fF | 57.5 fF | 22.4 fF | 0.389 |
| Schematic, 8.5 fF estimate | | 56.7 fF | 22.6 fF | 0.398 |

On 085e7f6 the drawn cell gives 0.380 at ss_hot and 0.423 at ff_cold (0.415 and 0.458 on 2cd51a0).
The aim of 0.38 at tt is out of reach with these transistors, and r stays above the 0.35 of the plan's
risk table. In the extracted array, with the summing node's strip over them, the plates of an MSB cell,
b1 and b0 carry 10.5 fF, 6.4 fF and 4.4 fF (15.1 fF, 10.1 fF and 8.0 fF on 2cd51a0).
circuits/pa_array_wires.spice holds the drawn plate as one capacitor to vss that gives the drawn cell's
r on the schematic: 8.5 fF an MSB cell, and 5.1 fF and 3.4 fF for b1 and b0 in proportion to the wiring
of their extracted cells (6.0 fF and 4.0 fF, against 10.0 fF).
