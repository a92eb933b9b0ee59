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
| The whole `.ci/run` on 8 cores | 60 minutes before the envelope model, 75 with it, the decoder's bench and its flow |
| The whole `.ci/run` in CPU-minutes | 240 with the cell's next version, which must settle within 8 LO cycles of a change of state |

## The CI run on commit 991ff11

`.ci/run` in a clean clone with an empty HOME took 45.7 minutes on 8 cores (2742 s, 22:03 to 22:49),
with the envelope model's two benches in it. pytest ran beside signoff, signoff ran the runs of
signoff/pauflo.toml eight at a time and those of signoff/pa_array.toml two at a time beside them, and
the four planted faults took the last 4 minutes. Each cell below is the deck's user CPU in units of
fullscale at tt from this run (253 s), with CPU-minutes in parentheses.

| Configuration and deck | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| pa_array stress | 3.01 (12.7) | 2.80 (11.8) | 2.88 (12.2) | 3.53 (14.9) |
| pauflo agreement | 1.47 (6.2) | 1.72 (7.2) | 1.75 (7.4) | 1.71 (7.2) |
| pauflo backoff | 1.56 (6.6) | 2.37 (10.0) | 1.79 (7.6) | 1.82 (7.7) |
| pauflo band | 1.37 (5.8) |  |  |  |
| pauflo cellchar | 0.00 (0.0) | 0.00 (0.0) | 0.00 (0.0) | 0.00 (0.0) |
| pauflo cellstates | 0.11 to 0.12 each of 5 (2.4 in all) |  |  |  |
| pauflo fullscale | 1.00 (4.2) | 0.97 (4.1) | 1.00 (4.2) | 1.17 (4.9) |
| pauflo function | 2.97 (12.5) | 2.75 (11.6) | 2.76 (11.6) | 3.82 (16.1) |
| pauflo idle | 0.10 (0.4) | 0.09 (0.4) | 0.09 (0.4) | 0.11 (0.5) |
| pauflo model | 0.34 (1.4) | 0.39 (1.6) | 0.42 (1.8) | 0.36 (1.5) |
| pauflo powerup | 0.01 (0.1) | 0.02 (0.1) | 0.01 (0.1) | 0.01 (0.1) |
| pauflo segment | 0.99 to 1.11 each of 5 (21.9 in all) |  |  |  |
| pauflo step | 1.59 (6.7) | 1.50 (6.3) | 1.55 (6.5) | 1.88 (7.9) |
| pauflo stress | 2.88 (12.1) | 2.64 (11.1) | 2.75 (11.6) | 3.58 (15.1) |
| pauflo logic | about 0.01 (3 s alone on commit 9daf6c2, in Icarus), no corner |  |  |  |
| pauflo flow | about 0.3 (111 s user and 22 s system alone on commit 9daf6c2), no corner |  |  |  |

The simulator runs took 305 CPU-minutes in all, 72.4 units. Every deck stays within 4 units at its
slowest corner: function at ff_cold (3.82), stress at ff_cold (3.58) and the array's stress at ff_cold
(3.53) are the longest. The model bench stays within 0.5 units at every corner (0.42 at ss_cold) and
the agreement bench within 3 (1.75 at ss_cold). The model bench's time is mostly its lone-cell
transients, which stop once every cell has settled (16 LO cycles at tt and ff_cold, 27 to 29 in state C
at the slow corners). The sampler counts ngspice processes only; the model bench's Icarus sweeps take
about a second each. The faults reran cellstates (0.55 units for five samples), the model bench (0.33
to 0.40 units a corner, b0_scaled_as_msb, caught by monotonic_ground) and the logic bench.

The run before it, on commit 6bd411f with every lone-cell run at a fixed 40 LO cycles and one more
idle run, took 49.2 minutes and 319 CPU-minutes (73.9 units, fullscale at tt 258 s), and its model
bench took 0.53 to 0.59 units, over the half unit that it is allowed, which the run on 991ff11 mends.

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
| 6bd411f | 49 | 319 | the envelope model's bench (2.2 units at the four corners) and its agreement bench (6.6) added, the b0 fault moved to the model bench; fullscale at tt took 258 s |
| 991ff11 | 46 | 305 | the model bench's lone-cell runs stop once settled (1.5 units at the four corners, 0.7 less); fullscale at tt took 253 s |
| 14dce4c | 43 | 288 | the datasheet and its generator only, the same benches; fullscale at tt took 229 s, and function at ff_cold took 921 s, 4.03 units |
| 15b312d | 44 | 297 | the datasheet's words on the float-count trim only, the same benches; fullscale at tt took 230 s, and function at ff_cold took 960 s, 4.17 units, with both stress decks at ff_cold at 3.94 and 3.96 |

The same benches took 62 minutes on e2218f7 and 70 on f017a84, and 54 on 9daf6c2 with the logic bench
and the flow added, on the same machine at other loads, so the wall time moves by an eighth or more from
run to run. With the envelope model in, the budget is 75 minutes, and the runs on 6bd411f and 991ff11
took 49 and 46. Both ran on a fast day of the machine: fullscale at tt took 253 s to 258 s of user CPU,
against 368 s to 402 s in the runs before them with the same deck. At the slower unit the 72.4 units
of the run on 991ff11 would be about 485 CPU-minutes, and the wall time, scaled the same way, about 73
minutes, which is inside 75 with little to spare and over the 60 asked before the model. The run on
14dce4c, with the same benches, took 43 minutes, but its unit was shorter still (229 s) while function
at ff_cold was not (921 s), so that deck read 4.03 units, over the 4 allowed (3.82 on 991ff11, 3.77 on
6bd411f, 3.42 to 3.50 before the model), and 4.17 units on 15b312d (960 s against 230 s). It stands in signoff/pending (function_time). Stress on
trap at 10 ps and on gear at 10 ps moved its turn-on peak at tt by more than the 10 mV allowed
(doc/simulator-settings.md), and step on either moved its settling figure at ff_cold by a third, so
both keep gear at 5 ps. The stress deck runs twice at every corner, once in each configuration, and
with function it makes up about half of the simulator time. The states of the present cell take 15 to
21 LO cycles to settle after a change (backoff), which sets the length of every deck; the cell's next
version, whose changes of state must settle within 8 LO cycles, is what gives the margin.

## make

`make` builds the views, the routed decoder among them, and runs the fourteen typical benches at tt, as many at once as `nproc` reports. It was not timed on its own; from the decks' times at tt in the run above, with eight cores free, it takes about as long as its slowest deck at tt (function, 12.5 minutes of user CPU in the run on 991ff11, with stress close behind) plus the builds, so roughly half an hour here.
