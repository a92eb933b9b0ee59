# Output creeping for 20 ns after turn-on

**Seen:** at full scale the per-cycle output amplitude still rose by 0.1% a cycle 8 ns after the
cells turned on. The fullscale measurement refused the window as not settled (0.65% against 0.5%).

**Cause:** vcasp rose by 0.17 V and vcasn by 0.1 V at turn-on. The gate charge of the 34 cascode
devices (about 1.2 pF on each bias net) was dumped onto 2 pF bypass capacitors, and the ladder
recovered them with a time constant of about 8 ns.

**Fix:** the cascode bypass was raised to 10 pF each and vpb's to 4 pF. The ladder current was
raised four times, to 0.4 mW. vpb's tap was also moved to 0.77 vdd2, where the coupled P1 gate
averages with its top at vdd2. The per-cycle amplitude is now flat to 0.1% over the window.
