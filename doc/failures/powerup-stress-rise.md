# Power-up stress above the rating after the drive change

**Seen:** the powerup bench, which ramps vdd2 to 1.5 V with vdd at 0 and then both rails together,
gave a largest device voltage of 1.61 V at tt and 1.74 V at ff_cold (1.50 V at ss_hot and ss_cold) in
`signoff run signoff/pauflo.toml` on commit 6eed9eb. The first cut gave 1.50 V at tt. The worst device
was P2's gate-bulk at the end of the ramp (80 ns): vcasp stood at 0.90 V with vdd2 at 2.64 V at ff_cold,
where its tap of 0.45 vdd2 is 1.19 V.

**Cause:** both cascode bypass capacitors (10 pF each) went to vss. Through the ladder's kilo-ohms they
took tens of ns to follow the ramp, so vcasp lagged its tap and P2's gate sat far below its nwell at vdd2.
The drive change lowered vcasp's tap to 0.45 of vdd2, which took the lag over the rating.

**Fix:** each cascode bypass is split between vdd2 and vss in the ratio of its own tap (vcasp 4.4 pF to
vdd2 and 5.4 pF to vss, vcasn the other way round), so the capacitive divider equals the resistive one and
the taps follow any vdd2 ramp at once. The total bypass on each tap, and so its hold against the cells'
gate kicks, is unchanged. `signoff sim signoff/pauflo.toml powerup` at each corner then gave 1.50 V at tt,
ss_hot, ss_cold and ff_cold, which is the 1.5 V that vdd2 leads by, on a latch PMOS's gate-source at 20 ns.
