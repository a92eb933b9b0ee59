# LO wiring of the drawn array far above its estimate

**Seen:** the extracted pa_array (Magic, capacitance only, `signoff run signoff/pa_array.toml --only
drc,lvs,pex` on commit 7dc97c6) held 723 fF of wiring on lo_an and lo_bn and 1111 fF on lo_ap and
lo_bp, against the schematic's estimate of 50 fF a phase and side. Of these, 587 fF and 951 fF lay
inside the 17 cells and 136 fF and 160 fF in the LO trees beside the column. The first routed layout
(commit 92d62d9) also had 440 fF between lo_an and lo_ap, and 75 fF between en and fl of one row.

**Cause:** each cell brought its LO phases out on Metal2 tracks that ran from the cell's outer edge to
the farthest LO pin, about 140 um and 160 um in an MSB cell, and every Metal3 column of the cell's
other nets crossed them. The two phases first lay on neighbouring tracks, and so did en and fl. Beside
the column, each tree's leaf tracks ran 0.85 um from the vpb spine or from the other phase's tree for
about half the column's length.

**Fix:** a quiet track (vss, vdd2) lies between the two LO phases and between en and fl, which brought
the couplings to 37 fF and 8 fF. The AOI21 gates and the inverters of N1's and P1's drivers now come
first in both rows, ahead of the first tap at the cell's outer edge, so the LO tracks of a cell are a
few microns long. Each tree also keeps 3 um from its neighbours. Figures from `signoff extract
signoff/pa_array.toml pa_array` and `pa_cell`:

| Net | Array, 2cd51a0 | Array, 4c4940f | MSB cell, 2cd51a0 | MSB cell, 4c4940f |
|---|---|---|---|---|
| lo_an, lo_bn | 724 fF | 193 fF | 34.6 fF | 4.0 fF |
| lo_ap, lo_bp | 1113 fF | 218 fF | 56.0 fF | 5.5 fF |

About 125 fF a phase now lies in the trees, whose balanced length (about 40 cell pitches) sets what
remains, and 20 fF of it is between lo_an and lo_ap.

circuits/pa_array_wires.spice now holds these LO figures and the drawn plates (see the note on the
bottom plate), and pa_lodrv keeps its sizes, which were chosen for 0.3 pF to 0.4 pF a phase with the
50 fF estimate. `signoff sim signoff/pauflo.toml fullscale --corner tt` on the schematic, whose circuits
are the same on b3dd36c and afbef95, gives with each set of loads:

| Loads | pout_dbm | de_pct | overlap_pct | n1_on_pct | p1_on_pct | transition_pct | pvdd_mw |
|---|---|---|---|---|---|---|---|
| Estimates (50 fF LO, 4.5 fF plate), b3dd36c | 13.14 | 46.0 | 0 | 46.4 | 48.0 | 27.1 | 51.5 |
| Drawn (193 fF and 218 fF LO, 8.5 fF plate), afbef95 | 13.00 | 45.8 | 0 | 44.3 | 46.7 | 31.5 | 53.6 |

The slower LO edges take 1.3 to 2.2 points of the cycle from each device's on time, the plate spends
4.5 points longer in transition, and vdd supplies 2.1 mW more. No overlap appears at tt. The slow and
fast corners were not run with the drawn loads.

**Seen with the extracted array:** before the resize, fullscale at tt on the extracted array of the
first layout (a configuration under build/ that gives pa_array its layout key, on the working tree
that became commit 7de9a80) did not
settle (cycle amplitude varying by 1.1%) and settled near 0.31 V peak to peak at the load, about 19 dB
down, because N1's gate reached only 0.72 V: the skewed N1 phase of pa_lodrv (26 um NMOS) could not pull
0.9 pF of LO line down within half a cycle. With the compact layout (193 fF and 218 fF) and pa_lodrv
1.5 times larger, the extracted array gave 12.27 dBm at tt (commit e2cda1e), with N1 and P1 overlapping
for 0.44% of the cycle, which the cells' own gate drivers must now remove.
