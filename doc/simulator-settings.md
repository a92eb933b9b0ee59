# Simulator settings of the benches

Every bench runs with signoff's `[spice]` options of signoff/pauflo.toml (`method=gear reltol=1e-3 klu`)
and a 5 ps cap on the time step (`.tran 5p`), unless it is named below. On the extracted array that cap
sets most of the time points, so trapezoidal integration with a 10 ps cap (`method=trap`, `.tran 10p`)
is cheaper. It is not L-stable, though, and rings after edges and clamps, and a 10 ps step samples short
peaks and the 7 ps to 8 ps overlap of N1 and P1 coarsely. So a bench moves to it only where every figure
that the bench prints agrees at every corner with the gear runs, within these bounds:

| Figure | Agreement |
|---|---|
| Output power of a state or dwell | 0.05 dB |
| Drain efficiency | 0.3 points |
| HD3 | 0.5 dB |
| Device stress | 10 mV |
| Time fractions and settling figures (overlap, transition, settle_pct, pre_spread_pct, window_spread_pct) | a tenth of the figure |
| Counts (order errors, cells on under reset, float counts of a bracket) | equal |

fullscale and stress would also have to agree at tt and ff_cold with gear at a 2 ps cap. Neither was
moved: at ff_cold fullscale's overlap of N1 and P1 was 1.95% of the cycle with gear at 1 ps, 1.97% at
2 ps, 2.05% at 5 ps and 2.37% with trap at 10 ps, which is more than a tenth apart.

## Runs

Each pair below is `signoff sim` of the same bench and commit at one corner, once with the gear settings
and once with `.option method=trap` and a 10 ps cap added, on the extracted array. The two runs of a
pair ran side by side on a loaded machine, so their CPU times compare with each other but not across
pairs.

### step

step stays with gear and a 5 ps cap. At ff_cold its settling figure moved by more than a tenth.

| Corner | settle_pct, gear / trap | final_v, gear / trap | reset_cells_on | cpu_s, gear / trap |
|---|---|---|---|---|
| tt | 0.01148 / 0.01176 | 1.3600 / 1.3586 | 0 / 0 | 1170 / 797 |
| ss_hot | 0.03699 / 0.03853 | 0.9181 / 0.9171 | 0 / 0 | 1122 / 848 |
| ff_cold | 0.00461 / 0.00629 (36% apart) | 1.5997 / 1.5997 | 0 / 0 | 1334 / 1071 |

ss_cold was not run, since ff_cold already decided.

### function

function moves to trap with a 10 ps cap. Every dwell's output agreed within 0.011 dB, the spreads
within a tenth of themselves and the order errors exactly, at every corner. The pairs at ss_hot and
ff_cold ran the committed deck (45.5 ns). The pairs at tt and ss_cold ran a shorter form of it, with
float code 16 held 6 ns and ground codes 33 and 63 held 4 ns (43.5 ns), which was not kept: with
trap at ss_hot it left ground code 27 ringing by 1.41% at its end (doc/failures/function-pre-dwell.md).

| Corner | Largest dwell difference, dB | pre_spread_pct, gear / trap | window_spread_pct, gear / trap | float_gain_db, gear / trap | order_errors | cpu_s, gear / trap |
|---|---|---|---|---|---|---|
| tt | 0.010 | 0.242 / 0.254 | 0.093 / 0.086 | 2.748 / 2.748 | 0 / 0 | 2317 / 1415 |
| ss_hot | 0.010 | 4.383 / 4.386 | 0.691 / 0.659 | 2.985 / 2.981 | 0 / 0 | 3011 / 1964 |
| ss_cold | 0.007 | 2.811 / 2.821 | 0.834 / 0.826 | 2.849 / 2.846 | 0 / 0 | 2857 / 1596 |
| ff_cold | 0.010 | 0.431 / 0.441 | 0.060 / 0.060 | 2.326 / 2.325 | 0 / 0 | 3611 / 2764 |

The ff_cold gear run's post script was rerun by hand with the deck's own clk periods, because
benches/function.py held the shorter form's periods when that run ended.

### backoff

backoff moves to trap with a 10 ps cap. At every corner the search ran the same states and picked
the same pair of float counts and the same 12 dB codes, and every figure agreed within the bounds above.
Its count of LO cycles moved by up to 4 of about 120, because a state's settling test passed a cycle
earlier or later. The gear runs at tt and ss_hot are from commit eef5f40 (branch backoff), the rest
from this comparison; user CPU includes the Python search.

| Corner | Peak, dBm, gear / trap | de6_pct, gear / trap | 6 dB pair | de12_pct, gear / trap | 12 dB codes | LO cycles, gear / trap | user CPU s, gear / trap |
|---|---|---|---|---|---|---|---|
| tt | 12.673 / 12.664 | 22.26 / 22.22 | 40, 41 | 11.11 / 11.09 | 9, 12 | 82 / 82 | 1911 / 1285 |
| ss_hot | 9.247 / 9.245 | 18.94 / 18.96 | 36, 37 | 8.45 / 8.46 | 12, 13 | 123 / 119 | 2707 / 1694 |
| ss_cold | 9.864 / 9.865 | 22.08 / 22.09 | 40, 41 | 10.13 / 10.16 | 9, 12 | 116 / 114 | 2233 / 1592 |
| ff_cold | 14.075 / 14.075 | 21.66 / 21.68 | 39, 40 | 10.84 / 10.85 | 11, 12 | 93 / 93 | 2333 / 1691 |

The two states of each 6 dB pair agreed within 0.02 dB between the settings.
