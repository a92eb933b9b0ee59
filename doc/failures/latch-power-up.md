# Level shifters came up ON

**Seen:** in the powerup bench (vdd2 to 1.6 V first, then both rails), both latches of the cell ended
with h and q at vdd2. That is the ON and PRE setting, in a cell whose enables were low.

**Cause:** while vdd is still at 0, the latch is powered from vdd2 alone and nothing in the vdd
domain can kick it. It resolved by its own small asymmetries.

**Fix:** 9 fF MIMs from h and q to vdd, and from hb and qb to vdd2. These make each latch follow the
rails into its OFF state. Both latches now end at vdd (OFF) after the ramp, and the kick MIMs were
enlarged to keep their margin.
