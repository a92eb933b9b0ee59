# Benches on the extracted array: slow settling at the slow corners

**Seen:** the first whole run with every pa_core and pa_top bench on the extracted array
(`.ci/run` on commit 5b9e388 in a clean clone) did not fit the benches as they were set on the
schematic.

- backoff timed out at its 75 minutes at ss_hot and at ss_cold, after five states. Each float-mode
  state there needed 31 to 40 LO cycles before its last 8 cycles settled, against 15 to 17 at tt and
  ff_cold, so one state took about a quarter of an hour of wall time on a loaded machine.
  de_float_6db was therefore measured only at tt (22.2%) and ff_cold (21.7%).
- function at ss_hot failed its settling check in dwell 2: the output of float code 16 overshoots by
  about 10% after its load and still falls by 1.4% over the dwell's last three LO cycles.
- band at tt needed 1.3 ns more per carrier: in a run on commit 9526376's circuits the rail current
  still moved by 9% over the old window at 2.44 GHz, and band passed with the longer runs here.

**Cause:** the drawn array settles more slowly after a change of state than the schematic with its
wire estimates, and each run of the extracted netlist (4488 devices, one a finger, and 16426
capacitors) takes 1.6 to 1.7 times as long. First the bias taps were suspected, because they move
with the array: in fullscale on the extracted array (circuits of commit 9063101, the taps added to a
scratch copy of the deck) turning every cell ON lifts vcasn by 56 mV, vcasp by 80 mV and vpb by
125 mV at tt. Scratch runs of one float state (state C at 41 floated LSBs, 60 LO cycles, ss_hot,
circuits of commit 37149ee, the state's own settling test applied to every cycle) ruled them out:

| Scratch run at ss_hot, state C at 41 | Cycles to settle |
|---|---|
| as committed | 43 |
| a second divider for vpb, so that its load leaves vcasn and vcasp | over 60 |
| ladder resistors a third as large (1.2 mW) | over 60 |
| the three taps replaced by ideal sources (diagnosis only) | 47 |
| keeper 50 kOhm instead of 150 kOhm | 34 |
| keeper 75 kOhm | 37 |
| the schematic array without wire loads | 19 |

With the nodes of an ON and a floated MSB cell probed, the ON cell's plate in this state at ss_hot never falls below
0.70 V on the extracted array (0.23 V on the schematic), and its coupled P1 gate still drifts down
by about 1.3 mV a cycle after 30 cycles. The far end of P1's bias resistor (f), which S_vpb should
hold at vpb, swung 0.34 V peak to peak: S_vpb has only vpb - vdd, 0.63 V at ss_hot, of gate drive,
so it rectifies the resistor's ripple and the coupled gate's mean level settles through S_vpb's
resistance, tens of LO cycles. Where N1's pulse is as weak as on the extracted array at ss_hot, the
output follows P1's gate level, so the float states settle with it.

**Fix:** S_vpb three times wider (12 um, ng=4, circuits/pa_cell.spice). The same scratch run, on a copy of
commit 37149ee with only S_vpb changed, settles
in 20 cycles, the far end swings 0.16 V, fullscale at ss_hot on the extracted array gives 9.25 dBm
and 40.6% (9.26 dBm and 40.6% before), and cellstates on the extracted cell gives 0 wrong states in
5 samples at ss_hot and at ff_cold. Halving P1's bias resistor as well settled in the same 20 cycles
and was not kept. backoff now has a budget of 130 LO cycles, counted rather than timed, so that it
ends within its time at every corner on any machine; when the budget runs out during the 12 dB
states the 6 dB figures stand and de_float_12db goes unmeasured.

**Result:** in the CI run on commit e9b22a9 every corner's backoff finished inside its budget, with 5
or 6 states and both the 6 dB and 12 dB points measured (4.89 runs of fullscale at ss_hot, the
slowest), and de_float_6db was measured at ss_hot for the first time on the extracted array: 18.9%,
unmet. function at ss_hot still refuses dwell 2 (1.37% over its last three cycles, against 1%), so
that settling is not yet mended.
