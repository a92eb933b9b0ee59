# Float-mode states slow to settle in the backoff bench

**Seen:** in `signoff run signoff/pauflo.toml` on commit 6eed9eb the backoff bench at ss_hot refused its
first float-mode state: the output amplitude varied by 0.57% from cycle to cycle over the last 8 LO
cycles of the 8 ns state, against the measurement's 0.5%, and the rail current of every float-mode state
varied by 1.2% to 1.3% against 1%. At tt and ss_cold the deck ran past signoff's 30-minute time-out
with seven states. With states of 11 ns (commit 5c66b43) tt, ss_cold and ff_cold gave their figures,
but ss_hot gave none. Code 11 of its 12 dB search varied by 0.55%, and the deck's RMS put fcount 40
above 6 dB while the fundamental puts it 0.01 dB below, so the pair it chose did not bracket. The deck
took 8 to 9.5 runs of fullscale at tt.

**Cause:** two faults in the deck and one slow mode in the circuit.

- The search compared the RMS of v(out), harmonics included, against half the peak's RMS, which is
  6.02 dB, while the post script interpolates the fundamental at exactly 6 dB. Near a tie the two
  disagree on the side of the target.
- Every state ran a fixed 11 ns, too long for the peak and too short for the slow states.
- The coupled P1 gate of an ON cell keeps drifting down for tens of ns, with the far end of its bias
  resistor and vpb, so P1's duty grows and the output falls. A one-state run of code 11 at fcount 40 at
  ss_hot shows it: the P1 gate's cycle mean goes from 1.82 V at 2 ns to 1.66 V at 19 ns, the ON plate's
  mean from 1.42 V at 3 ns to 1.51 V, and the output falls by about 0.07% a cycle, still 0.06% a cycle at 19 ns.
  The last 8 cycles first vary by less than 0.5% at cycle 39 (16 ns). State C drifts less
  because its rail current, not its amplitude, is the slower of the two checks there.

**Fix (benches/backoff.sp):**

- After each stretch of transient the control script integrates v(out) against the fundamental
  exactly over each linear segment, on the same whole cycles that the post script measures (the last
  8 counted from time zero). Both searches compare that amplitude with the peak's at exactly 6 dB and
  12 dB. A run of the deck against a stand-in circuit matched the post script to 6 digits.
- A state stops at the first cycle end, from cycle 13 on, at which its last 8 cycles pass the post
  script's limits with 1% to spare (`stop when` and `resume`, so no state is run twice). The longest
  is 60 cycles (24.6 ns); a state that has not settled by then ends the search and the bench gives no
  figure. The post script's limits are unchanged.
- State C starts at fcount 41, inside the pairs seen at every corner. The second count comes from
  state C's divider: the output of state C is taken as (63 - F)/(63 - F + a F) of the peak, a is fitted
  to the first count, and the deck goes to the count where that crosses 6 dB. Later steps use the secant
  of the log amplitude. At ss_hot this predicts the crossing at 40.06 from fcount 40.

**Tried and dropped:**

| Change | Result (code 11 or state C at fcount 40, ss_hot, one-state runs) | Why dropped |
|---|---|---|
| Start the bias taps and the ON cells' P1 gates and bias-resistor ends at the values of a 19 ns run (.ic) | settled in 17 cycles, but at 0.217 V against 0.228 V from a cold start, 0.4 dB apart | The check passes on a different, still drifting point, so the figure would depend on the start |
| Largest time step 10 ps instead of 5 ps | 1.35 times faster, but 0.054 dB lower and 0.15 points lower in efficiency | The error is as large as the margins around 6 dB |

**Status:** see the runs below. The slow P1 bias mode is a circuit matter and is left open. It
also makes every float-mode figure depend by a few hundredths of a dB on where the state stops
(state C at fcount 40, ss_hot: 20.87% at cycle 22, 20.58% at cycle 39).
