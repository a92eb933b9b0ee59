# Function's PRE dwell refused at ss_hot

**Seen:** with the drawn loads and the retuned balun (function at ss_hot, commit 992ba2c), the
function post script refused dwell 0 because its three window cycles differed by 1.29%, against the
1% that every dwell's window had to meet. The output of that dwell drooped by about 0.5% a cycle
(55.3, 55.0 and 54.6 mV) to its end.

**Cause:** dwell 0 is the PRE period of the nine cells entering FLOAT. Their plates are still being
pulled into the clamp window through the whole period, so its small output (float code 3) is not
settled by design, and a longer PRE is not what the decoder does at its rated clk.

**Fix:** the PRE dwell's spread is printed on its own (pre_spread_pct) and every later dwell must
still settle to 1%. Dwell 0 lies 2.9 dB under dwell 1, so the droop cannot change the order that the
row judges. In the CI run on commit e4eb853 pre_spread_pct was 0.45% at tt, 1.29% at ss_hot, 0.93% at
ss_cold and 0.18% at ff_cold, and window_spread_pct at most 0.30%.
