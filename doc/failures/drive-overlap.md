# N1 and P1 conducting together in an ON cell

**Seen:** in the first cut N1's gate (gn) and P1's coupled gate (gpp) came from the same LO through the
same gate count, but the P1 path lagged. In fullscale at tt (uncommitted working tree on commit
6165cce, first-cut circuits with the new figures) both devices conducted for 13.5% of the cycle
(a device conducts while its drive exceeds 0.3 V), the plate was in transition for 26.5% of it, and
the array lost 27.2 of 53.8 mW of rail power.

**Cause:** P1's turn-off went through the AOI21's three-deep PMOS pull-up and a 2 um NMOS that pulled
down the input of the 31 um last inverter. In a one-cell run at tt the LO-to-P1-off delay was 183 ps
against 137 ps for N1's turn-on.

**What was tried:** all of these are one-cell ngspice runs outside the project's benches (one MSB cell
on the LO driver, 100 ohm and 0.1 pF on the summing node, 4 ns), at the four corners, not kept.

| Step | Drive | tt | ss_hot | ff_cold |
|---|---|---|---|---|
| 1 | interlock in the cell: N1's driver needs gp high, P1's needs gn low (NAND and NOR with skewed sense devices) | works, dead times 40 ps and 73 ps | N1 never turns on | works |
| 2 | step 1 with faster AOIs and a smaller last P inverter | N1 on 20% | P1 stuck on | works |
| 3 | step 1 rebuilt as AOI, inverter and a two-input last stage with a skewed sense inverter | overlap 1.1% | P1 on 6% | works |
| 4 | two phases a side from pa_lodrv (AND and OR of the LO and a delayed LO), cell paths rebalanced | dead times 12 ps and 38 ps | dead times 102 ps and 114 ps | 5 ps and 25 ps |
| 5 | step 4 in the full array (fullscale at ss_hot, uncommitted) | | no output: the N1 and P1 pulses did not survive the cell's gates | |
| 6 | two phases a side from skewed last inverters in pa_lodrv, no series stacks | dead times 11 ps and 28 ps | 83 ps and 66 ps | 4 ps and 17 ps |
| 7 | step 6 in the full array (fullscale at ss_hot, uncommitted) | | P1's coupled gate swung only 0.55 V and the plate stayed below 0.15 V | |
| 8 | step 6 with a faster P1 turn-on path in the cell and the skew of pa_lodrv retuned | dead times 14 ps and 13 ps | 57 ps and 62 ps | 7 ps and 6 ps |

The interlock puts two gate delays into each dead time, about 60 ps to 70 ps a delay at ss_hot, so the
on-time that remains cannot carry the plate. The series stacks of the NAND and NOR in step 4 are three to
four times slower at ss_hot than at tt, and their extra dead time swallowed the pulses in the array.

**Fix:** step 8. pa_lodrv gives each side an N1 phase and a P1 phase whose turn-on edges are slow and
turn-off edges fast, and the cell's two paths are sized for equal delay. pa_cell has separate lon and
lop inputs. The remaining risk is the thin dead time at ff_cold where P1 turns off and N1 turns on
(about 7 ps in the one-cell run). The fullscale figures of the final drive are in the note on peak
output below 10 dBm at the slow corners.
