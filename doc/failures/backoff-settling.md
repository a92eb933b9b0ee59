# Float-mode states not settled in 8 ns at ss_hot

**Seen:** in `signoff run signoff/pauflo.toml` on commit 6eed9eb the backoff bench at ss_hot refused its
first float-mode state: the output amplitude varied by 0.57% from cycle to cycle over the last 8 LO
cycles of the 8 ns state, against the measurement's 0.5%, and the rail current of every float-mode state
varied by 1.2% to 1.3% against 1%. The ground-mode peak was settled. At tt and ss_cold the deck ran past
signoff's 30-minute time-out with seven states.

**Cause:** the rail current of a float-mode state still drifts after 8 ns at ss_hot, by about 0.1% of a
cycle's mean every 0.4 ns. The bias taps and the coupled P1 gates settle more slowly there than at
full scale.

**Fix:** every backoff state lasts 11 ns, the deck may take 75 minutes, and the 12 dB search jumps along
the secant of its last two states instead of stepping one code at a time. The measurement's limits
were not changed. With 11 ns (signoff sim on the circuits of 6eed9eb) tt, ss_cold and ff_cold give
their figures, but ss_hot still refuses code 11 of its 12 dB search (0.55%), and there the deck's rough
RMS put fcount 40 above 6 dB while the fundamental puts it 0.01 dB below. At ss_cold the secant jump
ran code 10 twice and went on searching; a jump onto a code or count already run now steps to the
neighbour instead. Still open: the 6 dB search should steer by the fundamental, not the RMS.
