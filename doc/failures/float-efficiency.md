# Float-mode efficiency at 6 dB back-off

**Seen:** the backoff bench gives 20.2% at tt but 13.1% at ss_hot, 15.1% at ss_cold and 19.9% at ff_cold (interpolated at exactly 6 dB
below the bench's own peak, float mode with F_MIN = 30, schematic, `signoff run` on commit d5b91ab). The limit is 20% at every corner.

**Cause:** the published design raised the load in mode II with its reconfigurable transformer, so
that t, the ratio of load to switch resistance, stayed the same when only part of the array switched.
PAUFLO keeps the 50 ohm side load. At state C about half the switches are ON, so t falls from about
6.6 to about 3.3 at tt and lower at ss_hot. The floated plates also swing past the cascode window
(vcasn - Vth to vcasp + Vth), so N2 and P2 conduct briefly every cycle. The ON cells still pay
C_b vdd2^2 f each.

**Attempts (state C, schematic):** these are state-C runs of the backoff fixture made while designing,
on the working tree of the time, and are not kept in the project.

| Attempt | Change | tt | ss_hot |
|---|---|---|---|
| 1 | first cut, r = 0.375, F = 36 | 17.5% at -6.5 dB | not run |
| 2 | switches and unit capacitor 1.5x | 22.9% at -4.7 dB (F = 32) | 13.6% at -5.9 dB (F = 32) |

**Status:** met at every corner with the committed circuits, 24.06% at tt, 20.79% at ss_hot, 23.19% at
ss_cold and 23.59% at ff_cold (backoff, `signoff sim` per corner, doc/failures/backoff-settling.md).
It was unmet at the slow corners in the runs above. A higher float-mode load would need the
balun to switch, which the specification leaves for later ("a balun tuned by switched capacitors").
