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
2 ps, 2.05% at 5 ps and 2.37% with trap at 10 ps, which is more than a tenth apart, and stress's
turn-on peak at tt moved by 11.8 mV with trap at 10 ps and by 15 mV with gear at 10 ps.

| Bench | Setting |
|---|---|
| function, backoff, segment, band | trap, 10 ps cap |
| fullscale, stress, step, cellstates, idle | gear, 5 ps cap |
| powerup | gear, 50 ps cap (a rail ramp of 120 ns) |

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

### stress

stress stays with gear and a 5 ps cap, because no cheaper setting agreed with it within 10 mV at tt.
With trap at 10 ps the peak of the ON cells turning on rose by 11.8 mV there, with gear at 10 ps it
fell by 15 mV, and with trap at 7 ps it rose by 16.9 mV and the OFF cells' peak by 17.6 mV. At
ff_cold trap at 10 ps agreed within 6 mV on every figure.

The comparison with gear at 2 ps shows that the 5 ps cap itself reads the peaks low. At tt gear at
2 ps gave the turn-on peak 20.6 mV higher, the OFF cells' peak 19.6 mV higher and the ON cells' peak
at full scale 26 mV higher than gear at 5 ps, and at ff_cold up to 15.6 mV higher. Trap at 7 ps lies
within 7 mV of gear at 2 ps on every figure at tt but one, at about 0.6 of the CPU of gear at 5 ps.
The exception is the ON cells' peak at full scale, which every setting but gear at 2 ps reads 26 mV
to 33 mV lower, which suggests a spike shorter than those steps resolve. At ff_cold trap at 7 ps lies
within 9 mV of gear at 5 ps but up to 12 mV below gear at 2 ps. The adoption rule asks for agreement with both within 10 mV, which trap at 7 ps misses at
tt against the present settings and at ff_cold against gear at 2 ps, so it is not adopted. The stress figures in the datasheet and in signoff/pending are
those of gear at 5 ps and may be up to 26 mV low. Every stress row that they hold is already unmet by
far more.

The gear figures at 5 ps are those of the CI run on commit 94596e6, which the run on e2218f7 repeated
exactly. Each other column is one `signoff sim` of the deck with only its `.tran` line (and for trap
an `.option method=trap` line) changed, run in the working tree between commits ba67779 and 76cbb61,
whose circuits and stress deck are those of 94596e6.

| Figure, V, at tt | gear 5 ps | gear 2 ps | trap 10 ps | trap 7 ps | gear 10 ps |
|---|---|---|---|---|---|
| vmax_v (floated cells) | 1.8428 | 1.8462 | 1.8377 | 1.8454 | 1.8406 |
| off_vmax_v | 1.7879 | 1.8075 | 1.7779 | 1.8055 | 1.7746 |
| off_settled_vmax_v | 1.6944 | 1.6978 | 1.6926 | 1.6974 | 1.6871 |
| on_turnon_vmax_v | 1.8166 | 1.8372 | 1.8284 | 1.8335 | 1.8016 |
| on_steady_vmax_v | 1.9516 | 1.9615 | 1.9426 | 1.9598 | 1.9384 |
| on_full_vmax_v | 1.7714 | 1.7974 | 1.7643 | 1.7659 | 1.7655 |
| on_state_c_vmax_v | 1.7208 | 1.7356 | 1.7245 | 1.7291 | 1.7134 |
| on_state_c_largest_vmax_v | 1.7861 | 1.7982 | 1.7806 | 1.7971 | 1.7748 |
| cpu_s | 1959 | 2863 | 1091 | 1059 | 1309 |

| Figure, V, at ff_cold | gear 5 ps | gear 2 ps | trap 10 ps | trap 7 ps |
|---|---|---|---|---|
| vmax_v (floated cells) | 1.8629 | 1.8681 | 1.8610 | 1.8572 |
| off_vmax_v | 2.0562 | 2.0678 | 2.0578 | 2.0633 |
| off_settled_vmax_v | 1.8592 | 1.8697 | 1.8628 | 1.8574 |
| on_turnon_vmax_v | 2.0516 | 2.0672 | 2.0574 | 2.0596 |
| on_steady_vmax_v | 2.1276 | 2.1378 | 2.1310 | 2.1300 |
| on_state_c_vmax_v | 2.0226 | 2.0308 | 2.0227 | 2.0187 |
| on_state_c_largest_vmax_v | 2.0852 | 2.0926 | 2.0852 | 2.0853 |
| cpu_s | 2132 | 2968 | 1316 | 1306 |

| Figure, V | ss_hot: gear 5 ps / trap 10 ps / trap 7 ps | ss_cold: gear 5 ps / trap 10 ps / trap 7 ps |
|---|---|---|
| vmax_v (floated cells) | 1.4753 / 1.4758 / 1.4772 | 1.6392 / 1.6388 / 1.6401 |
| off_vmax_v | 1.5700 / 1.5690 / 1.5721 | 1.6754 / 1.6768 / 1.6754 |
| on_turnon_vmax_v | 1.6217 / 1.6118 / 1.6259 | 1.6964 / 1.6963 / 1.6951 |
| on_steady_vmax_v | 1.6290 / 1.6318 / 1.6319 | 1.6844 / 1.6756 / 1.6895 |
| on_state_c_vmax_v | 1.3174 / 1.3151 / 1.3147 | 1.3586 / 1.3586 / 1.3597 |
| cpu_s | 1862 / 1062 / 1043 | 1845 / 1039 / 1062 |

### band

band moves to trap with a 10 ps cap. It runs at tt only. The output at 2.2, 2.44 and 2.7 GHz moved by
-0.010, -0.009 and -0.012 dB, and the spread from 0.979 dB to 0.980 dB, against the CI run on commit
94596e6 (cpu_s 1570 there, 649 for trap on a less loaded machine). The trap run is one `signoff sim`
at tt in the working tree of commit faed4b7, with band's deck changed as in e2218f7, on the circuits of 94596e6.

### step at gear with a 10 ps cap

One `signoff sim` at ff_cold in the working tree of commit ba67779, on the circuits of 94596e6: gear at 10 ps gave the same settling figure at ff_cold as trap at 10 ps (0.00628% against 0.00461% at
5 ps), so step keeps its 5 ps cap.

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

### segment

segment moves to trap with a 10 ps cap. It runs at tt only, in five mismatch samples, and every sample
gave the same output at codes 3 and 4 within 0.01 dB and the same rise within 0.001 LSB. The gear
figures are those of the CI run on commit 94596e6; the trap runs are `signoff sim` of the deck with
`.option method=trap` and `tran 10p`, five samples at tt on a loaded machine, in the working tree of
commit ba67779 on the circuits of 94596e6. The CI run on e2218f7 repeated the trap figures exactly.

| Sample | code3_mv, gear / trap | code4_mv, gear / trap | step_lsb, gear / trap | cpu_s, gear / trap |
|---|---|---|---|---|
| 1 | 64.442 / 64.374 | 85.724 / 85.645 | 0.9921 / 0.9925 | 773 / 531 |
| 2 | 64.390 / 64.327 | 85.962 / 85.892 | 1.0043 / 1.0049 | 784 / 551 |
| 3 | 64.692 / 64.627 | 85.470 / 85.391 | 0.9686 / 0.9689 | 705 / 383 |
| 4 | 64.597 / 64.534 | 85.681 / 85.609 | 0.9821 / 0.9825 | 700 / 365 |
| 5 | 64.628 / 64.571 | 85.670 / 85.601 | 0.9800 / 0.9803 | 760 / 494 |
