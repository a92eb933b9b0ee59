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
