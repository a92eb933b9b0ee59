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

## The CI run on commit 9daf6c2

`.ci/run` in a clean clone with an empty HOME took 54 minutes on 8 cores (16:59 to 17:53). The views
took 1.6 minutes, the routed decoder (`make flow`, 1.5 minutes) beside the layout and the co-simulation
libraries. pytest ran beside signoff, signoff ran the runs of signoff/pauflo.toml eight at a time and
those of signoff/pa_array.toml two at a time beside them, so ten runs shared the eight cores, and the
four planted faults took the last 2 minutes. Each cell below is the deck's user CPU in units of
fullscale at tt from this run (377 s), with CPU-minutes in parentheses.

| Configuration and deck | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| pa_array stress | 3.10 (19.5) | 2.83 (17.8) | 2.63 (16.5) | 3.06 (19.2) |
| pauflo backoff | 1.60 (10.1) | 2.36 (14.8) | 1.86 (11.7) | 1.87 (11.7) |
| pauflo band | 1.39 (8.8) |  |  |  |
| pauflo cellchar | 0.01 (0.0) | 0.00 (0.0) | 0.01 (0.0) | 0.00 (0.0) |
| pauflo cellstates | 0.08 to 0.09 each of 5 (2.7 in all) |  |  |  |
| pauflo fullscale | 1.00 (6.3) | 0.98 (6.2) | 0.97 (6.1) | 1.19 (7.5) |
| pauflo function | 2.91 (18.3) | 2.72 (17.1) | 2.70 (16.9) | 3.42 (21.5) |
| pauflo idle | 0.07 (0.5) | 0.08 (0.5) | 0.08 (0.5) | 0.09 (0.6) |
| pauflo powerup | 0.02 (0.1) | 0.01 (0.1) | 0.01 (0.1) | 0.01 (0.1) |
| pauflo segment | 0.68 to 0.86 each of 5 (24.3 in all) |  |  |  |
| pauflo step | 1.63 (10.3) | 1.56 (9.8) | 1.58 (9.9) | 1.84 (11.6) |
| pauflo stress | 2.73 (17.1) | 2.58 (16.2) | 2.64 (16.6) | 2.98 (18.7) |
| pauflo logic | about 0.01 (3 s alone, in Icarus), no corner |  |  |  |
| pauflo flow | about 0.3 (111 s user and 22 s system alone, OpenROAD on up to 2 threads), no corner |  |  |  |

The simulator runs took 373 CPU-minutes in all, 59.5 units. Every deck stays within 4 units at its
slowest corner: function at ff_cold (3.42), the array's stress at tt (3.10) and its stress at ff_cold
(3.06) are the longest. The sampler counts ngspice processes only, so the logic and flow rows give
their commands' CPU measured alone with `signoff sim` on this machine. In this run the flow bench took
100 s of wall time (17:44:11 to 17:45:51), and its stages logged 58 s of user CPU; the rest is ORFS's
own make starting each stage. The faults reran cellstates (0.5 units for five samples), cellchar (0.03
units for four corners) and the logic bench.

The unit itself moves from run to run on the same machine: fullscale at tt took 377 s of user CPU here,
402 s on e2218f7 and 538 s on f017a84, with the same deck and circuits, and even the units moved by a
tenth (65.5 units in all on e2218f7). Figures in units compare across runs, CPU-minutes and wall time
only roughly.

signoff queues the runs in the order of the rows that need them (fullscale, backoff, band, step,
function, stress, segment, then the short decks, logic and flow), not in the order of the [[bench]]
entries, so the longest runs start last. A model of the queue with the CPU times of the run on e2218f7
(eight cores shared evenly) gave 59 minutes for signoff/pauflo.toml with eight runs at a time and 56 to
60 with nine to twelve, so overlapping more runs would not help.

## Attempts at the hour

| CI run | Wall time, minutes | Simulator CPU-minutes | What changed before it |
|---|---|---|---|
| e9b22a9 | 110 | not sampled | every pa_core and pa_top bench on the extracted array, C-only extraction, decoder co-simulated |
| 94596e6 | 98 | 661 | function and backoff on trap at 10 ps, faults on short benches, the stress deck of every change of state added (223 CPU-minutes over both configurations) |
| e2218f7 | 62 | 439 | backoff without the 12 dB states (no state for a stretch row alone), segment and band on trap at 10 ps, pytest beside signoff |
| f017a84 | 70 | 490 | nothing that runs (docs and pending only); fullscale at tt took 538 s of user CPU, against 402 s on e2218f7, and no deck exceeded 3.02 units |
| 9daf6c2 | 54 | 373 | the decoder's logic bench and its flow added (about 0.3 units), `make flow` beside the other views; fullscale at tt took 377 s |
| 06a022e | 54 | 365 | a test's sample string and the datasheet only, the same benches; fullscale at tt took 368 s, and the slowest deck was function at ff_cold at 3.50 units |

The same benches took 62 minutes on e2218f7 and 70 on f017a84, and 54 on 9daf6c2 with the logic bench
and the flow added, on the same machine at other loads, so the wall time moves by an eighth or more from
run to run. The run on 9daf6c2 met the 60 minutes, but CI's own run of 6bf0818, with the same analog
benches, took 62 (3722 s), so the hour is not held with margin and stays open (signoff/pending,
ci_time). Stress on trap at 10 ps and on gear at 10 ps
moved its turn-on peak at tt by more than the 10 mV allowed (doc/simulator-settings.md), and step on
either moved its settling figure at ff_cold by a third, so both keep gear at 5 ps. The stress deck
runs twice at every corner, once in each configuration, and with function it makes up 58% of the
simulator time. The states of the present cell take 15 to 21 LO cycles to settle after a change
(backoff), which sets the length of every deck; the cell's next version, whose changes of state must
settle within 8 LO cycles, is what makes room for the envelope model, the decoder's bench and its flow.

## make

`make` builds the views, the routed decoder among them, and runs the twelve typical benches at tt, as many at once as `nproc` reports. It was not timed on its own; from the decks' times at tt in the run above, with eight cores free, it takes about as long as its slowest deck at tt (function, 18 minutes of user CPU in the run on 9daf6c2, with stress close behind) plus the builds, so roughly half an hour here.
