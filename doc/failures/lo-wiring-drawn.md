# LO wiring of the drawn array far above its estimate

**Seen:** the extracted pa_array (Magic, capacitance only, `signoff run signoff/pa_array.toml --only
drc,lvs,pex` on commit 7dc97c6) holds 723 fF of wiring on lo_an and lo_bn and
1111 fF on lo_ap and lo_bp, against the schematic's estimate of 50 fF a phase and side. Of these, 587 fF
and 951 fF lie inside the 17 cells and 136 fF and 160 fF in the LO trees beside the column. The first
routed layout (commit 92d62d9) also had 440 fF between lo_an and lo_ap, and 75 fF between en and fl of one row.

**Cause:** each cell brings its LO phases out on Metal2 tracks that run from the cell's outer edge to
the farthest LO pin, about 140 um and 160 um in an MSB cell, and every Metal3 column of the cell's other
nets crosses them. The two phases first lay on neighbouring tracks, and so did en and fl.

**Fix:** a quiet track (vss, vdd2) now lies between the two LO phases and between en and fl, which
brought the couplings to 37 fF and 8 fF. The totals stay. The gates that take the LO (the AOI21
inputs of N1's and P1's drivers) should sit together near the cell's outer edge, so that the LO tracks
become short, and pa_lodrv must be sized for the wiring that remains.
