# Bench time

CI stops at 120 minutes, and a later machine may have only 2 cores, so every bench is budgeted. We count
a deck's user CPU, because ngspice's own analysis time (cpu_s) leaves out a deck's control loop and its
resets and, on a shared machine, counts time spent waiting for a core. `make signoff` samples the user
CPU of every ngspice process once a second while signoff runs (pauflo/benchtime.py), keyed by its run
folder, and prints the table at the end of the run. Machines of one kind differ in speed by three times
or more, so each deck is also given in units of fullscale at tt from the same run.

| Budget | Limit |
|---|---|
| One deck at its slowest corner | 4 units |
| The whole `.ci/run` on 8 cores | 60 minutes, 75 once the envelope model, the decoder's bench and its flow are in |
| The whole `.ci/run` in CPU-minutes | 240 with the cell's next version, which must settle within 8 LO cycles of a change of state |

## The CI run on commit e2218f7

`.ci/run` in a clean clone with an empty HOME took 62 minutes on 8 cores (11:51 to 12:53). The builds
took 35 s, pytest ran beside signoff, signoff ran the decks of signoff/pauflo.toml eight at a time and
those of signoff/pa_array.toml two at a time beside them, so ten runs shared the eight cores, and the
planted faults took the last 2 minutes. Each cell below is the deck's user CPU in units of fullscale at
tt from this run (402 s), with CPU-minutes in parentheses.

| Configuration and deck | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| pa_array stress | 3.06 (20.5) | 2.82 (18.9) | 3.11 (20.8) | 3.73 (25.0) |
| pauflo backoff | 1.59 (10.7) | 2.40 (16.1) | 1.82 (12.2) | 1.84 (12.4) |
| pauflo band | 1.39 (9.3) |  |  |  |
| pauflo cellchar | 0.01 (0.0) | 0.00 (0.0) | 0.01 (0.0) | 0.01 (0.0) |
| pauflo cellstates | 0.11 to 0.13 each of 5 (4.0 in all) |  |  |  |
| pauflo fullscale | 1.00 (6.7) | 0.98 (6.6) | 1.00 (6.7) | 1.19 (8.0) |
| pauflo function | 3.17 (21.3) | 2.94 (19.7) | 3.01 (20.2) | 3.93 (26.3) |
| pauflo idle | 0.10 (0.7) | 0.12 (0.8) | 0.12 (0.8) | 0.13 (0.9) |
| pauflo powerup | 0.02 (0.1) | 0.02 (0.1) | 0.02 (0.1) | 0.02 (0.1) |
| pauflo segment | 0.91 to 1.11 each of 5 (33.6 in all) |  |  |  |
| pauflo step | 1.58 (10.6) | 1.53 (10.2) | 1.55 (10.4) | 1.96 (13.1) |
| pauflo stress | 3.17 (21.3) | 2.97 (19.9) | 3.08 (20.6) | 3.70 (24.8) |

The simulator runs took 439 CPU-minutes in all, 65.5 units. Every deck stays within 4 units at its
slowest corner: function at ff_cold (3.93), the array's stress at ff_cold (3.73) and stress at ff_cold
(3.70) are the longest. The faults reran cellstates (0.6 units for five samples) and cellchar (0.03
units for four corners).

The unit itself moves from run to run on the same machine: fullscale at tt took 402 s of user CPU here
and 526 s in the run on 94596e6, with the same deck and circuits. Figures in units compare across runs,
CPU-minutes and wall time only roughly.

signoff queues the runs in the order of the rows that need them (fullscale, backoff, band, step,
function, stress, segment, then the short decks), not in the order of the [[bench]] entries, so the
longest runs start last: stress at ff_cold started 31 minutes into the run and ended at 60. A model of
the queue with these CPU times (eight cores shared evenly) gives 59 minutes for signoff/pauflo.toml
with eight runs at a time and 56 to 60 with nine to twelve, so overlapping more runs would not help.
439 CPU-minutes on eight cores need 55 minutes at best.

## Attempts at the hour

| CI run | Wall time, minutes | Simulator CPU-minutes | What changed before it |
|---|---|---|---|
| e9b22a9 | 110 | not sampled | every pa_core and pa_top bench on the extracted array, C-only extraction, decoder co-simulated |
| 94596e6 | 98 | 661 | function and backoff on trap at 10 ps, faults on short benches, the stress deck of every change of state added (223 CPU-minutes over both configurations) |
| e2218f7 | 62 | 439 | backoff without the 12 dB states (no state for a stretch row alone), segment and band on trap at 10 ps, pytest beside signoff |
| f017a84 | 70 | 490 | nothing that runs (docs and pending only); fullscale at tt took 538 s of user CPU, against 402 s on e2218f7, and no deck exceeded 3.02 units |

The same benches took 62 minutes on e2218f7 and 70 on f017a84, with the same machine at another load, so the
wall time moves by about an eighth from run to run. The 60 minutes are not met (signoff/pending, ci_time). Stress on trap at 10 ps and on gear at 10 ps
moved its turn-on peak at tt by more than the 10 mV allowed (doc/simulator-settings.md), and step on
either moved its settling figure at ff_cold by a third, so both keep gear at 5 ps. The stress deck
runs twice at every corner, once in each configuration, and with function it makes up 59% of the
simulator time. The states of the present cell take 15 to 21 LO cycles to settle after a change
(backoff), which sets the length of every deck; the cell's next version, whose changes of state must
settle within 8 LO cycles, is what makes room for the envelope model, the decoder's bench and its flow.

## make

`make` runs the eleven typical benches at tt, as many at once as `nproc` reports. It was not timed on its own; from the decks' times at tt in the run above, with eight cores free, it takes about as long as its slowest deck at tt (function, 21 minutes of user CPU in the run on e2218f7, with stress close behind) plus the builds, so roughly half an hour here.
