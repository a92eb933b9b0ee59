# Power-up stress above the rating after the drive change

**Seen:** the powerup bench, which ramps vdd2 to 1.5 V with vdd at 0 and then both rails together,
gave a largest device voltage of 1.61 V at tt and 1.74 V at ff_cold (1.50 V at ss_hot and ss_cold) in
`signoff run signoff/pauflo.toml` on commit 6eed9eb. The first cut gave 1.50 V at tt.

**Cause:** not analysed yet. The drive change resized the gate drivers of N1 and P1 and moved the
cascode and vpb taps of pa_bias, and both act on the cell while vdd is still low.

**Fix:** none yet; powerup_stress stands in signoff/pending.
