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

Figures are from the schematic, which carries the drawn array's wire loads (LO phases, plates and
summing node, taken from its extraction). The array is drawn, DRC and LVS clean, but the product's
benches do not run its extracted netlist yet (see below). They come from `signoff run
signoff/pauflo.toml` on commit e4eb853 in a clean clone through `.ci/run` (CI's command, every corner),
while two other simulations shared the machine for its first half hour.

| Row | Limit | tt | ss_hot | ss_cold | ff_cold | Bench | Status |
|---|---|---|---|---|---|---|---|
| pout_peak | at least 10 dBm | 12.74 | 9.76 | 10.26 | 14.12 | fullscale | unmet at ss_hot |
| de_peak | at least 30% | 41.7 | 43.2 | 46.8 | 38.4 | fullscale | met |
| de_float_6db | at least 20% | 22.2 | 20.9 | 22.9 | 21.4 | backoff | met |
| band_flatness (tt) | at most 1.5 dB | 0.97 | | | | band | met |
| supply_power (tt) | at most 130 mW | 103.1 | | | | fullscale | met |
| envelope_settling | at most 5% | 0.009 | 0.18 | 0.23 | 0.003 | step | met |
| function_typical, function | 0 order errors | 0 | 0 | 0 | 0 | function | met |
| float_stress | at most 1.6 V | 1.78 | 1.57 | 1.60 | 1.78 | stress | unmet at tt, ss_cold and ff_cold |
| on_stress (project) | at most 1.6 V | 1.75 | 1.67 | 1.71 | 2.05 | stress | unmet |
| mismatch_monotonic (5 samples at tt) | at least 0 LSB | 1.028 LSB, the least of 5 | | | | segment | met |
| mismatch_states (project, 5 samples at tt) | 0 wrong states | 0 in every sample | | | | cellstates | met |
| step_reset (project) | 0 cells on under reset | 0 | 0 | 0 | 0 | step | met |
| powerup_stress (project) | at most 1.6 V | 1.50 | 1.50 | 1.50 | 1.50 | powerup | met |
| de_float_12db (stretch) | at least 12% | 11.1 | 9.5 | 10.8 | 10.8 | backoff | unmet |
| hd3_peak (stretch) | at most -35 dBc | -21.5 | -28.5 | -29.9 | -19.5 | fullscale | unmet |

float_stress at ss_cold is 1.6003 V, just over its limit. fullscale also splits the loss. At tt the load
takes 18.8 mW of the 45.1 mW of rail power, the series and lattice inductors 3.2 mW and 1.8 mW, and the
array 21.3 mW (47%). N1 and P1 never conduct together at any corner (overlap_pct 0), and the plate of an
MSB cell is in transition for 26% of the cycle at tt, 64% at ss_hot, 58% at ss_cold and 14% at
ff_cold. The drawn loads cost 0.4 dB at tt against the first estimates (13.13 dBm in the run on commit
6eed9eb), most of it from
the summing node (doc/failures/peak-output-slow-corners.md).

The array's own configuration, `signoff run signoff/pa_array.toml`, checks DRC, LVS and extraction of the
drawn array, catches its layout fault, and runs the stress bench on the extracted array for its row
array_float_stress. The compact layout brought the LO wiring from 0.72 pF and 1.11 pF a phase to 193 fF
and 218 fF and r from 0.433 to 0.398 at tt. The schematic now carries these drawn loads and the drawn
summing node, pa_lodrv is 1.5 times larger for them, and the balun is retuned. The product's benches
still run the schematic of pa_array, because the extracted array takes about 1.6 times as long to
simulate and its own gate drivers need resizing first (doc/datasheet.md, Layout).

### Bench time

Each deck's time is ngspice's analysis time (cpu_s), which counts wall time, so it grows when runs
share the machine. A unit is fullscale at tt in the same run, 411 s in the CI run above, where signoff
ran eight simulations at a time on 8 cores. The whole run of signoff/pauflo.toml took 62 minutes of
wall time, 49 for its rows and 13 for its faults.

| Deck | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| fullscale | 1.00 (411 s) | 0.96 | 1.01 | 1.16 |
| backoff (5 to 7 states, each until it settles) | 2.96 | 3.62 | 5.50 | 3.50 |
| band (tt only, 18 ns) | 1.58 | | | |
| step (16.4 ns) | 1.56 | 1.41 | 1.41 | 1.39 |
| function (43 ns) | 3.27 | 3.15 | 3.29 | 3.74 |
| stress | 1.42 | 1.36 | 1.40 | 1.54 |
| segment (tt only, each of 5 samples, 12.3 ns) | 0.83 to 0.98 | | | |
| cellstates (tt only, each of 5 samples) | 0.08 to 0.12 | | | |
| idle | 0.08 | 0.08 | 0.08 | 0.09 |
| powerup | 0.01 | 0.01 | 0.01 | 0.01 |

The rows sum to 51.6 units, and the faults add 3.2 (fullscale at tt for p1_driver_tied_high, five
segment samples for b0_scaled_as_msb), so the whole run took 54.8 units and every deck stays within
6 at its slowest corner. signoff/pa_array.toml then runs the stress bench again on the extracted
array at every corner, four runs at a time: 870 s to 1096 s a corner, 9.4 units of the pauflo run's
fullscale at tt, so both configurations together took 64.2. Its whole run took 22 minutes of wall
time (DRC 66 s, LVS 33 s, extraction 33 s, the stress rows 1155 s, the layout fault 34 s).
In CPU-minutes the slowest decks were backoff at ss_cold (37.7) and function at ff_cold (25.6), above
the 15 a deck that a CI of 30 minutes needs, and the whole `.ci/run` took 85 minutes on 8 cores
(13:04 to 14:28), against the 30 aimed at and the 120 at which CI stops (signoff/pending, ci_time).
Function and step co-simulate the decoder's RTL in Verilator, and backoff ends each state as soon as
its last 8 cycles settle, so its time varies with the corner.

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
