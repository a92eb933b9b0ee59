# Drawn level shifters that no longer flip back

**Seen:** the first function run on the extracted array (tt, layout of commit 0b8c1a7) failed its
settling check in dwell 1. The output jumped at every clk edge and then decayed by 70% to 85%
over the 4.5 ns dwell. cellstates on the extracted MSB cell counted 7 wrong states of 9: both
latches went ON at the first ON state and never returned, so cells could not leave ON or PRE.
fullscale did not show it, because every cell turns ON once and stays there.

**Cause:** the latch nodes carry 19 fF to 37 fF of drawn wiring. The channel router had packed
them beside the kick lines of the other latch, so `hb` took 13.7 fF from `on2` (its own latch's
opposite kick) and `h` 13.9 fF from `holdb2`. With the 38 fF kick capacitors the differential kick
fell to well under half of the schematic's, and the latch restored itself after every OFF kick.
The schematic benches could not see this, because neither the wiring nor the coupling was in them.

**Fix:**
- Each latch node gets an empty channel track on either side, which brings the worst coupling to
  another net's kick line down to 5.2 fF. The MSB cell grows from 52.7 um to 58.1 um in height.
- The kick capacitors grow to 8 x 8 um (96 fF), so the kick again dominates the node. On the old
  1/2 um inverters the kick edges then took about 0.5 ns, the latch restored during them, and 3 of 5
  mismatch samples left the on latch midway at the end of PRE. onb, on2, hold and holdb2 are now
  3/6 um inverters (edges of about 100 ps), and the NAND that makes on is twice as wide. Wider
  latch devices (1 um) regenerate faster but fight the kick, which then left 0.14 V instead of
  0.39 V across the latch, so the latch stays at 0.5 um.
- pauflo's cell benches (cellchar, cellstates, idle, powerup) now run the extracted MSB cell, so
  the mismatch row mismatch_states judges the drawn latch.
- The latch presets moved from pa_cell into the benches (benches/presets.inc for the array), since
  the extracted netlist has no initial state of its own and a DC solution leaves a latch midway.

With these changes cellstates on the extracted cell gave 0 wrong states in each of its 5 mismatch
samples at tt and at nominal at ss_hot, ss_cold and ff_cold (`signoff sim` of commit 9526376's
circuits with the cell's layout key).
