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
capacitors) takes 1.6 to 1.7 times as long. Which node sets the slower settling (the cascode bias
taps, kicked through the drawn coupling, are the first suspect) has not been found yet.

**Fix:** not yet. The benches keep the extracted array on their branch until backoff fits its
time-out at every corner and function settles at ss_hot; main still runs the schematic with the
drawn wire loads. The next steps are to find the slow node and to cut backoff's states before adding
any.
