# Model's state C at the slow corners

**Seen:** the envelope model meets the extracted array within 0.06 dB at full scale at every corner,
but in state C at its trimmed fcount it lay 1.67 dB under the array at ss_hot (fcount 30) and 0.89 dB
under at ss_cold (fcount 35), against 0.19 dB at tt and 0.03 dB at ff_cold (agreement bench, `signoff
sim` at each corner on commit 76a6317). After the attempts below the CI run on commit 991ff11 gives
1.41 dB and 0.75 dB there.

**Cause:** at the slow corners N1's gate pulse is weak, so an ON plate falls short of its swing, and
by how much depends on the phase of the cell's current. At full scale the current lags its source by
about 10 degrees and carries the plate across the dead time. In state C the floated cells take
capacitance out of the tank and the current leads by about 40 degrees, which drives the plate the
wrong way during the dead time (phases from the model's tt parameters, fcount 42, scratch run between
commits 8c64b8d and 76a6317). A lone MSB cell at ss_hot gave 0.65 of (2/pi) vdd2 at its plate at the
full-scale load and 0.43 at the load of state C at fcount 40 (model bench, scratch run of attempt 3
below). The model takes one large-signal switch
resistance for each mode, so it cannot follow the loss between those two phases: with the full-scale
resistance it overstates state C, with the state C one it understates it at lower float counts.

**Attempts,** each the model's state C less the extracted array's at the same fcount, in dB (`signoff
sim` of model against the states that agreement ran):

| Attempt | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| 1. Idle cells at 0.5 V of node swing, full-scale switch resistance, LO load estimated from pa_lodrv's comment (agreement, scratch run before commit 8c64b8d, at fcount 42, 38, 41, 40) | +0.77 | +0.33 (full scale -1.69) | +0.62 (full scale -0.59) | +0.49 |
| 2. LO load measured on the extracted array, idle cells at the node's swing in states B and C (model, scratch run between commits 8c64b8d and 76a6317, same fcounts) | +0.32 | +2.01 | +1.15 | +0.06 |
| 3. Float mode's switch resistance from a lone cell in state C at the first trim (model, scratch run, same fcounts) | +0.24 | -1.40 | -1.06 | +0.03 |
| 4. The same in state C at F_NOM (agreement on commit 76a6317, at the model's trim: fcount 40, 30, 35, 39) | +0.19 | -1.67 | -0.89 | +0.03 |
| 5. Swings and the state C run taken twice, the second from the first pass's model (commit 7c333b7, same fcounts as 4) | +0.20 | -1.48 | -0.80 | +0.03 |
| 6. State C run first from the 0.5 V idle cells, then once more after the idle cells at its swing, and every lone-cell run stopped once settled to 1% (agreement, .ci/run on commit 991ff11, same fcounts) | +0.19 | -1.41 | -0.75 | +0.03 |

Attempt 1 also showed that the LO load estimate was larger than the whole array's measured load
(0.42 pF against 0.38 pF on N1's phase at ss_cold), which weakened the lone cell's drive. That is fixed.

**Fix:** none yet. The model stays at attempt 6, which also cut the model bench from 0.53 to 0.59
units of fullscale at tt (CI run on commit 6bd411f) to 0.34 to 0.42 (CI run on commit 991ff11). model_backoff is unmet at ss_hot and ss_cold and
stands in signoff/pending. At ss_hot the model's trim clamps at F_MIN, while the array's 6 dB pair lies
at 36 and 37 (backoff), so the model's trimmed fcount is not the part's there. A switch resistance
that follows the phase of the cell's current, taken from lone-cell runs at two or more phases, is the
next step, and the cell's next version, whose dead time is made once a side and whose N1 pulse is whole
at ss_hot, removes most of the dependence.
