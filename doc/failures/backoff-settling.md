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

**Fix (first in benches/backoff.sp, since commit eef5f40 in benches/backoff_search.py):**

- The search runs in Python and drives one ngspice process through its pipe mode. At each cycle end
  it writes the state's record and applies the post script's own settling test to it (the last 8
  cycles counted from time zero), and it steers by the post script's own output power from that
  record, at exactly 6 dB and 12 dB below the peak. The deck's control script used to integrate
  v(out) against the fundamental itself, which matched the post script to 6 digits.
- A state stops at the first cycle end, from cycle 13 on, at which its last 8 cycles pass the post
  script's limits (`stop when` and `resume`, so no state is run twice). The record that passed is the
  one the post script reads, so the 1% margin that the deck kept for its 7-digit record is gone. The
  longest state is 60 cycles (24.6 ns); a state that has not settled by then ends the search and the
  bench gives no figure. The post script's limits are unchanged.
- State C starts at fcount 41. The second count comes from state C's divider: the output of state C
  is taken as (63 - F)/(63 - F + a F) of the peak, a is fitted to the first count, and the search goes
  to the count where that crosses 6 dB. Later steps use the secant in dB, and a step never goes back
  to a count already run. In a first ss_hot run the deck put the crossing at 40.06 from fcount 40,
  and the pair there is 40 and 41.
- The 12 dB point comes from at most two states beside the 6 dB pair, at the count of the pair
  nearer 6 dB. The first code is the one whose switched LSBs, in proportion to state C's, come
  nearest 12 dB in dB. The second lies on the other side of 12 dB by the same proportion from the
  first. When the two codes and state C at that count do not bracket 12 dB, the 12 dB figures are
  left out with a printed reason while the 6 dB figures stand, as when the budget runs out.
- The integration method and the step cap are set in one place at the top of
  benches/backoff_search.py (`method=gear` and 5 ps). The deck's own `.option` line follows signoff's
  header, so it overrides the [spice] options for this bench.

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
saved that state (about 290 s). The search has counted the switched LSBs since it moved to Python,
and it never runs two codes that switch the same cells.

**Runs of the search in Python:** `signoff sim signoff/pauflo.toml backoff --corner CORNER` on commit
eef5f40 (the circuits of e9b22a9, the extracted array), tt and ss_hot side by side with other work on
the machine, and fullscale at tt right after the tt run, beside the ss_hot run, at 529.6 s. The
136 latch presets of benches/presets.inc reached the extracted nets at time zero in both runs, which
the search checks in its first state. Times are ngspice's analysis time of each state.

| Corner | State | Count, code | Cycles | Output, dBm | Time, s |
|---|---|---|---|---|---|
| tt | peak | 0, 63 | 16 | 12.673 | 362 |
| tt | state C | 41, 63 | 17 | 6.665 | 370 |
| tt | state C | 40, 63 | 17 | 6.983 | 350 |
| tt | 12 dB | 41, 12 | 16 | 1.805 | 379 |
| tt | 12 dB | 41, 9 | 16 | 0.336 | 369 |
| ss_hot | peak | 0, 63 | 20 | 9.247 | 368 |
| ss_hot | state C | 41, 63 | 20 | 1.780 | 416 |
| ss_hot | state C | 37, 63 | 20 | 3.176 | 439 |
| ss_hot | state C | 36, 63 | 20 | 3.471 | 437 |
| ss_hot | 12 dB | 37, 13 | 21 | -2.682 | 480 |
| ss_hot | 12 dB | 37, 12 | 22 | -4.176 | 466 |

| Corner | de6_pct | de12_pct | States | LO cycles | cpu_s | User CPU, s | Wall, s | Units of 529.6 s |
|---|---|---|---|---|---|---|---|---|
| tt | 22.26 | 11.11 | 5 | 82 | 1831 | 1911 | 1933 | 3.46 |
| ss_hot | 18.94 | 8.45 | 6 | 123 | 2605 | 2707 | 2726 | 4.92 |

The figures agree with those of the deck in the CI run on commit e9b22a9 (22.3% and 11.1% at tt,
18.9% and 8.4% at ss_hot), where the deck took 3.78 and 4.89 units of analysis time. In those units
the search in Python is no faster at these two corners, though units from different runs and loads
differ by a few percent. The overhead beside the analysis is smaller. The tool notes (ngspice and
the kit) record that a deck with a control loop and resets used 2192 s of user CPU against 1750 s of
analysis, 25% more, while the whole command here, the Python process included, used 4% more than
ngspice's analysis time at both corners. At ss_hot the search used 123 of its 130 cycles, so a state
that settles more slowly there would leave de_float_12db unmeasured. At tt the first 12 dB code (12)
lay 1.1 dB above 12 dB, because the output at 12 of 22 switched LSBs is 4.9 dB below state C, not
5.3 dB, and the second code (9, the lowest that switches 10 LSBs) bracketed it. Each state still
restarts from the operating point, and chaining the 12 dB states onto state C within one transient
was not tried.

**Status:** the bench gives both figures at every corner and de_float_6db holds at every corner. It
takes 4 to 5 units except at ss_cold (6.0 to 7.3). The slow P1 bias mode
is a circuit matter and is left open. It makes every float-mode figure depend on where its state
stops, by a few hundredths of a dB for state C (fcount 40 at ss_hot gives 20.87% at cycle 22 and 20.58%
at cycle 39) and by about 0.1 dB for the 12 dB codes at ss_hot.

**Later change:** the 12 dB search was dropped, because no state is simulated for a stretch row alone
and it took two of the five or six states at every corner (a third of the bench's CPU at ss_hot in the
CI run on 94596e6). The bench now runs the peak and state C until it has the adjacent pair around
6 dB, starting at fcount 40, and the judge refuses any float state below state C. de_float_12db is no
longer measured on transistors. Its figures from the last run that measured it (94596e6) were 11.1%,
8.5%, 10.2% and 10.8% at tt, ss_hot, ss_cold and ff_cold.
