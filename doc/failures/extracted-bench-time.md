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
capacitors) takes 1.6 to 1.7 times as long. The bias taps move with the array. In fullscale on the
extracted array (circuits of commit 9063101, vcasn, vcasp and vpb added to a scratch copy of the
deck), turning every cell ON lifts vcasn by 56 mV, vcasp by 80 mV and vpb by 125 mV at tt. vpb settles
in about 1 ns, but vcasp still falls by about 1.5 mV every two LO cycles at 10 ns. At ss_hot vcasn is
still rising at 10 ns, 58 mV above its start, and the rail current moves with them. So the taps'
own time constants, not the cells, set the slow settling, and whether the drawn coupling or the
array's rectified current pumps them has not been separated yet.

**Fix:** not yet. The benches keep the extracted array on their branch until backoff fits its
time-out at every corner and function settles at ss_hot; main still runs the schematic with the
drawn wire loads. The next steps are to stiffen or speed up the bias taps and to cut backoff's
states before adding any.
