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

## The CI run on commit 94596e6

`.ci/run` in a clean clone with an empty HOME took 98 minutes on 8 cores (07:46 to 09:24). signoff
ran the decks of signoff/pauflo.toml eight at a time and those of signoff/pa_array.toml two at a time
beside them, so ten runs shared the eight cores. Each cell below is the deck's user CPU in units of
fullscale at tt from this run, with CPU-minutes in parentheses.

| Configuration and deck | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| pa_array stress | 3.28 (28.8) | 3.01 (26.4) | 3.13 (27.5) | 3.67 (32.2) |
| pauflo backoff | 2.84 (24.9) | 3.90 (34.2) | 3.63 (31.9) | 3.89 (34.2) |
| pauflo band | 2.27 (19.9) |  |  |  |
| pauflo cellchar | 0.01 (0.1) | 0.01 (0.1) | 0.01 (0.1) | 0.01 (0.1) |
| pauflo cellstates | 0.15 to 0.15 each of 5 (6.6 in all) |  |  |  |
| pauflo fullscale | 1.00 (8.8) | 0.96 (8.4) | 0.99 (8.7) | 1.22 (10.7) |
| pauflo function | 3.21 (28.2) | 3.00 (26.3) | 3.03 (26.6) | 3.87 (33.9) |
| pauflo idle | 0.13 (1.1) | 0.14 (1.2) | 0.13 (1.2) | 0.16 (1.4) |
| pauflo powerup | 0.02 (0.2) | 0.02 (0.2) | 0.02 (0.2) | 0.02 (0.2) |
| pauflo segment | 1.25 to 1.46 each of 5 (59.5 in all) |  |  |  |
| pauflo step | 1.77 (15.5) | 1.69 (14.8) | 1.72 (15.1) | 2.00 (17.6) |
| pauflo stress | 3.04 (26.7) | 2.84 (24.9) | 2.91 (25.5) | 3.57 (31.4) |

The simulator runs took 661 CPU-minutes in all, 75.4 units of fullscale at tt (526 s of user CPU in this run). Every deck stays within 4 units at its slowest corner: backoff at ss_hot (3.90) and ff_cold (3.89), function at ff_cold (3.87) and the array's stress at ff_cold (3.67) are the longest. The two planted faults reran short benches only: cellstates for p1_driver_tied_high (0.7 units for five samples, with a layout rebuild) and cellchar for b0_scaled_as_msb (0.04 units for four corners). Before this run the faults reran fullscale and segment's five samples, 5.7 units.

The whole `.ci/run` took 98 minutes against the 60 asked, so that budget is not met (signoff/pending, ci_time). The simulator runs alone need at least 83 minutes on 8 cores, because the stress deck now runs every change of state the decoder makes and runs twice at each corner, once for each configuration (223 CPU-minutes over both configurations and the four corners, a third of the whole). The rest of the run is pytest (2 minutes), the builds and the layout checks, and the end of the run, when fewer than eight decks are left. The decks are ordered longest first in signoff/pauflo.toml since this run, which shortens that end.

With the envelope model, the decoder's bench and its flow still to come, and a later machine that may have only 2 cores, the budget of 240 CPU-minutes needs the cell's next version, whose changes of state must settle within 8 LO cycles; today a float state takes 15 to 21 cycles (backoff) and the coupled P1 gates set that settling.

## make

`make` runs the eleven typical benches at tt, as many at once as `nproc` reports. It was not timed on its own; from the decks' times at tt in the run above, with eight cores free, it takes about as long as its slowest deck at tt (function or backoff, about 25 minutes of user CPU each) plus the builds, so roughly half an hour here.
