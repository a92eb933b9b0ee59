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

Figures are from the schematic with estimated wire loads. The array is drawn, DRC and LVS clean, but the
benches do not run its extracted netlist yet (see below). Unless a row says otherwise, they come from
`signoff run signoff/pauflo.toml` on commit 6eed9eb (CI's command, every corner), run in a work tree
beside other simulations. backoff comes from `signoff sim signoff/pauflo.toml backoff --corner CORNER`
on the same circuits with the deck of commit ebdb9f7, whose states run until they settle and whose
searches steer by the fundamental (doc/failures/backoff-settling.md).

| Row | Limit | tt | ss_hot | ss_cold | ff_cold | Bench | Status |
|---|---|---|---|---|---|---|---|
| pout_peak | at least 10 dBm | 13.13 | 9.64 | 10.27 | 14.65 | fullscale | unmet at ss_hot |
| de_peak | at least 30% | 46.0 | 44.4 | 48.6 | 43.0 | fullscale | met |
| de_float_6db | at least 20% | 24.06 | 20.79 | 23.19 | 23.59 | backoff | met |
| band_flatness (tt) | at most 1.5 dB | 0.99 | | | | band | met |
| supply_power (tt) | at most 130 mW | 96.2 | | | | fullscale | met |
| envelope_settling | at most 5% | 0.034 | 0.21 | 0.24 | 0.027 | step | met |
| function_typical, function | 0 order errors | 0 | 0 | 0 | 0 | function | met |
| float_stress | at most 1.6 V | 1.90 | 1.59 | 1.62 | 2.03 | stress | unmet at tt, ss_cold and ff_cold |
| on_stress (project) | at most 1.6 V | 1.76 | 1.65 | 1.69 | 2.07 | stress | unmet |
| mismatch_monotonic (5 samples at tt) | at least 0 LSB | 1.047 LSB, the least of 5 | | | | segment | met |
| mismatch_states (project, 5 samples at tt) | 0 wrong states | 0 in every sample | | | | cellstates | met |
| step_reset (project) | 0 cells on under reset | 0 | 0 | 0 | 0 | step | met |
| powerup_stress (project) | at most 1.6 V | 1.61 | 1.50 | 1.50 | 1.74 | powerup | unmet at tt and ff_cold |
| de_float_12db (stretch) | at least 12% | 11.98 | 9.71 | 11.28 | 11.95 | backoff | reported |
| hd3_peak (stretch) | at most -35 dBc | -22.3 | -28.1 | -33.6 | -20.1 | fullscale | unmet |

fullscale also splits the loss. At tt the load takes 20.6 mW of the 44.7 mW of rail power, the series
and lattice inductors 3.8 mW and 2.0 mW, and the array 18.3 mW (41%). N1 and P1 never conduct together
at any corner (overlap_pct 0), and the plate of an MSB cell is in transition for 27% of the cycle at
tt, 69% at ss_hot, 62% at ss_cold and 14% at ff_cold. The first cut lost 27.1 of 53.8 mW in the array
at tt, with both stacks on for 5.7% of the cycle.

The array's own configuration, `signoff run signoff/pa_array.toml`, checks DRC, LVS and extraction of the
drawn array, catches its layout fault, and runs the stress bench on the extracted array for its row
array_float_stress. The compact layout brought the LO wiring from 0.72 pF and 1.11 pF a phase to 193 fF
and 218 fF and r from 0.433 to 0.398 at tt. The schematic now carries these drawn loads and the drawn
summing node, pa_lodrv is 1.5 times larger for them, and the balun is retuned. The product's benches
still run the schematic of pa_array, because the extracted array takes about 1.6 times as long to
simulate and its own gate drivers need resizing first (doc/datasheet.md, Layout).

### Bench time

Each deck's time is ngspice's analysis time (cpu_s), which counts wall time, so it grows when runs
share the machine. A unit is fullscale at tt in the same run, 275 s here. Function and step
co-simulate the decoder's RTL in Verilator, which took function from 33 units to 6.8 at ss_cold. The whole
run of signoff/pauflo.toml took 60.5 minutes of wall time on 8 cores while other simulations shared the
machine, and signoff/pa_array.toml took under 2 minutes.

| Deck | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| fullscale | 1.00 (275 s) | 0.95 | 1.00 | 1.02 |
| backoff (signoff sim, two runs at a time, 5 or 6 states) | 3.4 to 4.1 | 4.1 to 5.0 | 6.0 to 7.3 | 4.0 to 4.9 |
| band (tt only) | 2.19 | | | |
| step | 2.03 | 1.90 | 2.01 | 2.36 |
| function | 6.70 | 6.07 | 6.78 | 7.77 |
| stress | 2.52 | 2.75 | 3.11 | 3.31 |
| segment (tt only, each of 5 samples) | 2.12 to 2.62 | | | |
| cellstates (tt only, each of 5 samples) | 0.18 to 0.24 | | | |
| idle | 0.24 | 0.20 | 0.20 | 0.25 |
| powerup | 0.03 | 0.05 | 0.04 | 0.04 |

The backoff row divides its runs by two timings of fullscale at tt made between them, 242 s and 296 s,
because the shared load changed while they ran.

Band, step, segment and function have since been shortened. A band or segment run now ends 8 LO
cycles after its output settles, step loads code 63 at 1.5 ns and ends 11 LO cycles after the 10 ns
from which its settling is taken, and function's dwells are 5 ns for PRE and the first FLOAT period
and 4.5 ns for the other seven.
The figures below come from `signoff sim signoff/pauflo.toml BENCH --corner CORNER`, one run at a time
beside other simulations, against fullscale at tt timed in the same state (288 s). Function's 3.5 ns
dwells (commit ff7ec0c) took 3.55 units at tt, 3.38 at ss_hot and 3.84 at ff_cold, but a window at
ss_hot varied by 0.93% against the 1% it is allowed, so the dwells were lengthened.

| Deck | Length | tt | ss_hot | ff_cold |
|---|---|---|---|---|
| band (three runs) | 18.0 ns, was 24 ns | 1.91 (1.65 for 17.6 ns) | | |
| step | 16.4 ns, was 22 ns | 1.75 | 1.72 | 1.69 |
| segment (nominal, two runs) | 12.3 ns, was 16 ns | 1.18 | | |
| function | 43 ns, was 52.5 ns | not run (about 4.2) | 4.24 | not run (about 4.6) |

The aim of 6 units a deck and 65 for the whole run is not met yet, and stands in signoff/pending.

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
