# Peak output below 10 dBm at the slow corners

**Seen:** the first cut gave 11.7 dBm at tt but 7.5 dBm at ss_hot and 7.6 dBm at ss_cold (fullscale,
schematic). The drain efficiency there was 28% to 29%.

**Cause:** at 1.08 V and the ss corner the LO chain and the AOI drivers no longer reached the rails.
lo_a swung 0.15 V to 1.05 V, and the coupled P1 gate never rose to vdd2, so P1 never turned fully off.
The switch resistance also doubles at ss. With the Q-10 series inductor (10.7 ohm a side) and the
50 ohm side load, the slow corners lose about 1.3 dB more than tt.

**Attempts (fullscale, schematic):** attempts 1 to 3 are `signoff sim` runs of fullscale on the working
tree of the time.

| Attempt | Change | ss_hot | ss_cold | tt |
|---|---|---|---|---|
| 1 | first cut | 7.51 dBm, 27.6% | 7.63 dBm, 29.1% | 11.69 dBm, 38.2% |
| 2 | LO chain 2.5/10/40 um, AOI21 plus two inverters in each gate path | not run | 8.64 dBm, 30.4% | 11.91 dBm, 36.9% |
| 3 | switches and unit capacitor 1.5x, series inductor 4.75 nH | 9.39 dBm, 28.1% | 9.97 dBm, 31.7% | 13.09 dBm, 37.5% |
| as committed | attempt 3 with the PRE changes of the float-entry fix | 9.19 dBm, 27.7% | 9.81 dBm, 31.4% | 13.07 dBm, 37.7% |

The last row is from `signoff run` on commit d5b91ab. While the PRE changes went in, the inverter that
feeds fl to N1's driver was first drawn at minimum size. The LO kicked the gate of the AOI21's series
PMOS through it, N1's duty cycle fell from 41% to 33%, and ss_cold lost 1.1 dB until the inverter
was made stronger.

**Attempts with the break-before-make drive (fullscale, schematic):** the drive and the output network
changed together. A run is named by the commit whose circuits it simulated.

| Attempt | Change | ss_hot | tt |
|---|---|---|---|
| 4 | two LO phases a side with skewed edges, network A (commit b64b7be) | 4.81 dBm, 20.7%, plate in transition 51% of the cycle | 12.78 dBm, 41.9% |
| 5 | stronger N1 path and less skew on N1's phase (commit f17185d), network A | 8.81 dBm, 36.5% | not run |
| 6 | attempt 5 with the three-inductor lattice (commit e0b266a) | 9.24 dBm, 44.1% | 12.99 dBm, 48.1% |
| 7 | attempt 6 with vcasn at 0.55 and vcasp at 0.45 of vdd2 (commit 03ba3eb) | 9.66 dBm, 44.6% | 13.15 dBm, 46.3% |

With attempt 7 ss_cold gives 10.30 dBm and 48.8% (commit 03ba3eb).

**With the drawn loads:** the compact layout's LO wiring (193 fF and 218 fF a phase), plates (8.5 fF to
vss) and summing node (100 fF a side) went into the schematic together with a 1.5 times larger pa_lodrv.

| Attempt | Change | ss_hot | ss_cold | tt |
|---|---|---|---|---|
| 8 | pa_lodrv 1.5 times larger, LO estimates raised to 202 fF and 243 fF (commit 08e3954) | 9.82 dBm, 44.8% | 10.42 dBm, 48.9% | 13.15 dBm, 45.8% |
| 9 | attempt 8 with the drawn plates and summing node (commit e2cda1e) | 9.56 dBm, 43.2% | not run | 12.45 dBm, 40.9% |
| 10 | attempt 9 with both series inductors of the balun 0.33 nH shorter (commit d6a7e55) | 9.76 dBm, 43.2% | 10.26 dBm, 46.8% | 12.74 dBm, 41.7% |

The summing node's 100 fF divides the array's drive by C / (C + C_w), about 0.6 dB more than the first
30 fF estimate, and no tuning of the network wins that back. Shortening the series inductors further
gives more output at tt (12.96 dBm with 7.5 nH and 2.45 nH) by loading the array harder, with the
current lagging less at the dead time. It was not kept, because float-mode stress and the band were not
run with it.

In attempt 4 the N1 pulse at ss_hot was too short for the plate to reach ground (it turned back at
0.85 V). The dead time at ss_hot is still 50 ps to 60 ps an edge, against 7 ps at ff_cold, because
the phases' skew comes from edge rates, which slow down about three times from ff_cold to ss_hot.

**Status:** pout_peak is met at ss_cold (10.26 dBm) but still short at ss_hot (9.76 dBm), so it stays in
signoff/pending. Drain efficiency now clears 30% at tt, ss_hot and ss_cold. The next step is the dead
time at ss_hot: it is set by edge rates and grows three times from ff_cold, and the plate spends most of
the cycle in transition there.
