# Function dwells that do not settle at ss_hot

**Seen:** with the drawn loads and the retuned balun (function at ss_hot, commit 992ba2c), the
function post script refused dwell 0 because its three window cycles differed by 1.29%, against the
1% that every dwell's window had to meet. The output of that dwell drooped by about 0.5% a cycle
(55.3, 55.0 and 54.6 mV) to its end.

**Cause:** dwell 0 is the PRE period of the nine cells entering FLOAT. Their plates are still being
pulled into the clamp window through the whole period, so its small output (float code 3) is not
settled by design, and a longer PRE is not what the decoder does at its rated clk.

**Fix:** the PRE dwell's spread is printed on its own (pre_spread_pct) and every later dwell must
still settle to 1%. Dwell 0 lies 2.5 dB to 2.6 dB under dwell 1 at every corner, so the droop cannot
change the order that the row judges.

**On the drawn array** the droop is larger at ss_hot: pre_spread_pct was 4.38% there in the scratch
runs of function on this branch (45.5 ns deck, gear with a 5 ps cap and trap with a 10 ps cap alike),
against 0.43% at ff_cold. The same runs showed float code 16 (dwell 2) ringing after its load and
settling to 1% over three cycles only 12 LO cycles after it, which had failed the run at ss_hot with
the 4.5 ns dwell (1.37% in the CI run on commit e9b22a9). It is now held for 7 ns. A shorter deck that
held it for 6 ns and the one-LSB ground steps for 4 ns passed at tt, ss_cold and ff_cold but not at
ss_hot, where state C was still settling at the mode switch and ground code 27 rang by 1.41% over its
last three cycles (scratch run, trap with a 10 ps cap).
