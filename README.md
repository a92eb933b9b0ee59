# PAUFLO

PAUFLO is a 2.44 GHz polar switched/floated-capacitor power amplifier in IHP SG13G2 for the radio of a
wireless microcontroller. A 6-bit amplitude code chooses how many capacitor cells of one differential
array switch with the LO. In ground mode the idle cells are tied to ground, as in a plain switched-capacitor
PA. In float mode a set of cells at the top of the array is left floating while every other cell switches,
which removes most of the charge-sharing loss at back-off. The two array halves drive a lumped balun
outside the core into 50 ohms. The devices are sg13_lv at 1.2 V, stacked as cascode inverters on a 2.4 V
output rail.

```
             lo_p, lo_n (50 ohm source)
                   |
               pa_lodrv --- N and P phases a side ----------------+
                                                                  v
 clk, rst_n,  pa_decoder --- en_b[1:0], en_m[14:0],         pa_array --- rf_p, rf_n --> balun --> 50 ohm
 code[5:0],                  fl_b[1:0], fl_m[14:0] ------>  (2 x 17 cells)
 mode, fcount[5:0]                                                ^
                                         pa_bias --- vcasn, vcasp, vpb
```

The design, its ports and its limits are in [doc/datasheet.md](doc/datasheet.md). The review of the plan
is in [doc/design_review.rst](doc/design_review.rst), and each design failure met so far has a note in
[doc/failures/](doc/failures/).

## Results

Figures are from `signoff run signoff/pauflo.toml` on commit e9b22a9 in a clean clone through `.ci/run`
(CI's command, every corner). Every pa_core and pa_top bench runs the extracted array (Magic,
capacitance only), and the cell benches run the extracted MSB cell. pa_lodrv, pa_bias, the balun and
the decoder's buffers stay schematic, because they are not drawn.

| Row | Limit | tt | ss_hot | ss_cold | ff_cold | Bench | Status |
|---|---|---|---|---|---|---|---|
| pout_peak | at least 10 dBm | 12.67 | 9.25 | 9.87 | 14.08 | fullscale | unmet at ss_hot, ss_cold |
| de_peak | at least 30% | 41.8 | 40.6 | 45.0 | 38.8 | fullscale | met |
| de_float_6db | at least 20% | 22.3 | 18.9 | 22.1 | 21.7 | backoff | unmet at ss_hot |
| band_flatness (tt) | at most 1.5 dB | 0.98 |  |  |  | band | met |
| supply_power (tt) | at most 130 mW | 111.6 |  |  |  | fullscale | met |
| envelope_settling | at most 5% | 0.010 | 0.031 | 0.082 | 0.004 | step | met |
| function_typical, function | 0 order errors | 0 | not measured: dwell 2 unsettled (1.37%) | 0 | 0 | function | unmet at ss_hot |
| float_stress | at most 1.6 V | 1.72 | 1.48 | 1.66 | 1.79 | stress | unmet at tt, ss_cold, ff_cold |
| on_stress (project) | at most 1.6 V | 1.77 | 1.62 | 1.67 | 2.00 | stress | unmet at tt, ss_hot, ss_cold, ff_cold |
| mismatch_monotonic (5 samples at tt) | at least 0 LSB | 0.969 LSB, the least of 5 | | | | segment | met |
| mismatch_states (project, 5 samples at tt) | 0 wrong states | 0 in every sample | | | | cellstates | met |
| step_reset (project) | 0 cells on under reset | 0 | 0 | 0 | 0 | step | met |
| powerup_stress (project) | at most 1.6 V | 1.50 | 1.50 | 1.50 | 1.50 | powerup | met |
| de_float_12db (stretch) | at least 12% | 11.1 | 8.4 | 10.2 | 10.8 | backoff | unmet at tt, ss_hot, ss_cold, ff_cold |
| hd3_peak (stretch) | at most -35 dBc | -21.4 | -27.2 | -28.1 | -19.5 | fullscale | unmet at tt, ss_hot, ss_cold, ff_cold |

fullscale also splits the loss. At tt the load takes 18.5 mW of the 44.2 mW of rail power, the series
and lattice inductors 3.2 mW and 1.8 mW, and the array 20.7 mW (47%). The plate of an MSB cell is in
transition for 27% of the cycle at tt, 68% at ss_hot, 61% at ss_cold and 14% at ff_cold. On the
extracted array N1 and P1 of an ON cell conduct together for 1.78% of the cycle at tt and 2.05% at
ff_cold (0 at the slow corners), because pa_lodrv's N1 phase was made stronger to keep N1's gate
pulse whole at ss_hot (signoff/pending, dead_time). At ss_hot the plate of MSB cell 7 falls only to
0.15 V over fullscale's last 8 cycles, and in state C at 41 floated LSBs the ON cells' plates stay above
0.70 V (a scratch run with probes, doc/failures/extracted-bench-time.md); N1's weak gate pulse there
costs the peak output and puts de_float_6db at 18.9%. The ON cell's plate stays inside the rails in
fullscale at every corner (0.012 V to 2.627 V at ff_cold, vdd2 2.64 V), but a floated plate falls to
-0.36 V at tt in the stress bench, which forward-biases N2's drain junction.

The array's own configuration, `signoff run signoff/pa_array.toml` in the same `.ci/run`, checks DRC,
LVS and extraction of the drawn array, catches its layout fault, and runs the stress bench on the
extracted array for its row array_float_stress: DRC and LVS pass, the layout fault is caught, and array_float_stress is 1.70 V at tt, 1.48 V at ss_hot, 1.64 V at ss_cold and 1.79 V at ff_cold (unmet, signoff/pending). Its stress runs took 1062 s to 1345 s a corner, 1.9 to 2.4 units, and its DRC 1201 s.

### Bench time

Each deck's time is ngspice's analysis time (cpu_s), which counts wall time, so it grows when runs
share the machine. A unit is fullscale at tt in the same run, 572 s in the CI run above, where signoff
ran eight simulations at a time on 8 cores and signoff/pa_array.toml ran two more beside it.

| Deck | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| fullscale | 1.00 (572 s) | 0.99 | 0.95 | 1.28 |
| backoff (5 or 6 states, each until it settles, 130 LO cycles at most) | 3.78 | 4.89 | 4.81 | 4.82 |
| band (tt only) | 2.25 | | | |
| step | 1.77 | 1.73 | 1.75 | 1.88 |
| function | 3.95 | 3.63 (its post refused dwell 2) | 3.82 | 4.74 |
| stress | 1.56 | 1.58 | 1.67 | 2.31 |
| segment (tt only, each of 5 samples) | 1.27 to 1.46 | | | |
| cellstates (tt only, each of 5 samples) | 0.14 to 0.16 | | | |
| idle | 0.13 | 0.12 | 0.12 | 0.18 |
| powerup | 0.02 | 0.02 | 0.03 | 0.02 |

In CPU-minutes the slowest decks were backoff at ss_hot (46.6) and function at ff_cold (45.2), three
times the 15 a deck that a CI of 30 minutes needs. The rows sum to 63.2 units, and the faults add 5.7 (fullscale at tt for p1_driver_tied_high, five
segment samples for b0_scaled_as_msb), so the whole run of signoff/pauflo.toml took 69.0 units,
over the 65 budgeted, while every deck stays within 6 at its slowest corner (backoff 4.89 at ss_hot,
function 4.74 at ff_cold). signoff/pa_array.toml ran its stress bench on the extracted array beside
it, two runs at a time: 1062 s to 1345 s a corner, 8.2 units. The whole `.ci/run` took 110 minutes on
8 cores (22:38 to 00:28): pytest 73 s, the rows of signoff/pauflo.toml 5257 s and its faults 1231 s,
against the 30 minutes aimed at and the 120 at which CI stops (signoff/pending, ci_time). Function and
step co-simulate the decoder's RTL in Verilator, and backoff ends each state as soon as its last 8
cycles settle, within 130 LO cycles for the whole search.

The envelope model, the decoder's logic bench and its OpenROAD flow are not built yet, so their rows stand
in `signoff/pending` with every unmet row above. Their causes and the attempts so far are in doc/failures/.

## Commands

| Command | What it does |
|---|---|
| `make` | Builds the decoder's cell netlist, its two co-simulation libraries and the array's layout, and runs every bench at the typical corner |
| `make test` | Runs the pytest suite, then `signoff run` on signoff/pauflo.toml (every corner) and on signoff/pa_array.toml (the drawn array), then prints signoff/pending |
| `make crossed` | Runs the short benches at the crossed corners of benches/crossed.toml, outside CI |

CI runs `.ci/run`, which installs the Python packages and calls `make test`.

## Sign-off

The project needs `signoff`, the sign-off command installed on this machine (`signoff help`). It runs
the benches of `signoff/pauflo.toml` at the corners of the locked limits in `signoff/pauflo.limits.toml`
and holds each figure to the specification, and it checks the drawn array of `signoff/pa_array.toml`
(DRC, LVS, extraction and its row) against `signoff/pa_array.limits.toml`. Only a last line of `SIGNOFF PASS` is signed off. A last
line of `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`, with its
reason, and the design is not signed off.

The tools used are ngspice with the kit's PSP models, Yosys with read_slang for the decoder, Icarus
Verilog for the decoder tests, Verilator (through ngspice's vlnggen and d_cosim) for the decoder in
the pa_top benches, KLayout with the kit's PCells for the layout, and Python 3 with numpy, scipy
and pytest.
