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
  of the log amplitude. In a first ss_hot run it put the crossing at 40.06 from fcount 40, and the pair
  there is 40 and 41.

**Tried and dropped:**

| Change | Result (code 11 or state C at fcount 40, ss_hot, one-state runs) | Why dropped |
|---|---|---|
| Start the bias taps and the ON cells' P1 gates and bias-resistor ends at the values of a 19 ns run (.ic) | settled in 17 cycles, but at 0.217 V against 0.228 V from a cold start, 0.4 dB apart | The check passes on a different, still drifting point, so the figure would depend on the start |
| Largest time step 10 ps instead of 5 ps | 1.35 times faster, but 0.054 dB lower and 0.15 points lower in efficiency | The error is as large as the margins around 6 dB |

**Runs:** `signoff sim signoff/pauflo.toml backoff --corner CORNER` with the deck of commit ebdb9f7 on
the circuits of 6eed9eb. The ss_hot run used the deck of 9e6103c, which took the first 12 dB code by
floor instead of rounding, and both give code 11 there. Two runs shared the machine at a time with
other work. fullscale at tt took 242 s of analysis time before the ss_hot and tt runs and 296 s at the
end of the ss_cold run, so each deck is given in both units. Times are ngspice's analysis time of each
state, its operating point included.

| Corner | State | Count, code | Cycles | Time, s |
|---|---|---|---|---|
| ss_hot | peak | 0, 63 | 14 | 172 |
| ss_hot | state C | 41, 63 | 21 | 230 |
| ss_hot | state C | 40, 63 | 22 | 267 |
| ss_hot | 12 dB | 40, 11 | 21 | 252 |
| ss_hot | 12 dB | 40, 12 | 24 | 298 |
| tt | peak | 0, 63 | 13 | 153 |
| tt | state C | 41, 63 | 17 | 235 |
| tt | state C | 42, 63 | 18 | 234 |
| tt | 12 dB | 41, 11 | 14 | 194 |
| tt | 12 dB | 41, 12 | 14 | 186 |
| ss_cold | peak | 0, 63 | 20 | 249 |
| ss_cold | state C | 41, 63 | 25 | 302 |
| ss_cold | state C | 42, 63 | 26 | 316 |
| ss_cold | 12 dB | 42, 11 | 23 | 313 |
| ss_cold | 12 dB | 42, 13 | 23 | 288 |
| ss_cold | 12 dB | 42, 12 | 23 | 294 |
| ff_cold | peak | 0, 63 | 13 | 156 |
| ff_cold | state C | 41, 63 | 17 | 223 |
| ff_cold | state C | 40, 63 | 16 | 203 |
| ff_cold | state C | 39, 63 | 16 | 226 |
| ff_cold | 12 dB | 39, 12 | 15 | 214 |
| ff_cold | 12 dB | 39, 11 | 13 | 165 |

| Corner | de6_pct | de12_pct | States | Time, s | Units of 242 s or 296 s |
|---|---|---|---|---|---|
| tt | 24.06 | 11.98 | 5 | 1001 | 4.13 or 3.38 |
| ss_hot | 20.79 | 9.71 | 5 | 1220 | 5.03 or 4.12 |
| ss_cold | 23.19 | 11.28 | 6 | 1763 | 7.27 or 5.96 |
| ff_cold | 23.59 | 11.95 | 6 | 1187 | 4.90 or 4.01 |

A settled state costs 165 s to 316 s, or 0.7 to 1.3 units, about 28 s for each ns of transient, and
ss_cold is the slowest corner because its states need 20 to 26 cycles. At
ss_hot fcount 40 lies 0.037 dB above 6 dB (3.627 dBm against 3.590 dBm) and 41 below, and code 11
passes the amplitude check at cycle 21 with 0.493%. A one-state run of the same code without the
deck's stops passes at cycle 20 (0.44%), varies by 0.51% to 0.55% from cycle 21 to cycle 38 and passes
again at cycle 39, so the level taken at cycle 21 (0.2313 V) lies 1.4% (0.12 dB) above the one at
cycle 39 (0.2281 V).

The first 12 dB code assumes an output proportional to the code, but a code bit that names a floated
binary cell turns on the other binary cell, so at fcount 42 codes 9 to 11 all switch 9 LSBs and code
12 switches 12. At ss_cold the deck started at code 11, 1.26 dB below 12 dB, and needed a third code.
Taking the first code from the LSBs the decoder actually switches would have started at code 12 and
saved that state (about 290 s). The deck does not do this yet.

**Status:** the bench gives both figures at every corner and de_float_6db holds at every corner. It
takes 4 to 5 units except at ss_cold (6.0 to 7.3). The slow P1 bias mode
is a circuit matter and is left open. It makes every float-mode figure depend on where its state
stops, by a few hundredths of a dB for state C (fcount 40 at ss_hot gives 20.87% at cycle 22 and 20.58%
at cycle 39) and by about 0.1 dB for the 12 dB codes at ss_hot.
