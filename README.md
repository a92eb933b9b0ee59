# PAUFLO

PAUFLO is a 2.44 GHz polar switched/floated-capacitor power amplifier for the radio of a wireless
microcontroller, in IHP SG13G2. It delivers at least 10 dBm into 50 ohms. A 6-bit amplitude code
chooses how many capacitor cells of one differential array switch with the LO. In ground mode the idle
cells are tied to ground, as in a plain switched-capacitor PA. In float mode a set of cells at the top of
the array is left floating while every other cell switches, which removes most of the charge-sharing
loss at back-off. The two array halves drive a lumped balun outside the core into 50 ohms. The devices
are sg13_lv at 1.2 V, stacked as cascode inverters on a 2.4 V output rail.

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

The design, its ports and its limits are in [doc/datasheet.md](doc/datasheet.md), the design review
in [doc/design_review.rst](doc/design_review.rst), and each design failure met so far has a note in
[doc/failures/](doc/failures/).

## Results

The table below gives every row of the specification and of the project at each corner, with its
limit and the netlist it ran on, from one CI run, which the table names. "Extracted array" means the
drawn pa_array, extracted by Magic with capacitance only, with pa_lodrv, pa_bias, the balun and the kit
buffers that stand for the decoder's cells as schematics; "extracted cell" means the drawn cells alone;
"model" means the envelope model, whose parameters come from runs of the extracted cells and array at
the same corner. pauflo/datasheet.py writes the table, and the datasheet's tables and plots, from that
run's build folder. Rows read once run in the tt column, and stretch rows gate nothing.

<!-- begin generated: results -->

pauflo/datasheet.py wrote this block from `signoff run signoff/pauflo.toml` and `signoff run signoff/pa_array.toml` on commit 991ff11 through `.ci/run`.

| Row | Limit | Unit | tt | ss_hot | ss_cold | ff_cold | Source | Status |
|---|---|---|---|---|---|---|---|---|
| pout_peak | at least 10 | dBm | 12.67 | **9.25** | **9.868** | 14.08 | extracted array | missed at ss_hot, ss_cold |
| de_peak | at least 30 | % | 41.83 | 40.58 | 44.97 | 38.84 | extracted array | met |
| de_float_6db | at least 20 | % | 22.22 | **18.96** | 22.09 | 21.68 | extracted array | missed at ss_hot |
| band_flatness | at most 1.5 | dB | 0.9802 |  |  |  | extracted array | met |
| supply_power | at most 130 | mW | 111.6 |  |  |  | extracted array | met |
| envelope_settling | at most 5 | % | 0.01148 | 0.03698 | 0.09504 | 0.00461 | extracted array | met |
| function_typical | at most 0 |  | 0 |  |  |  | extracted array | met |
| function | at most 0 |  | 0 | 0 | 0 | 0 | extracted array | met |
| float_stress | at most 1.6 | V | **1.843** | 1.475 | **1.639** | **1.863** | extracted array | missed at tt, ss_cold, ff_cold |
| mismatch_monotonic | at least 0 | LSB | 0.9689 (worst of 5) |  |  |  | extracted array | met |
| monotonic_ground | at least 0 | LSB | 0.9408 | 0.707 | 0.7781 | 0.9437 | model | met |
| monotonic_float | at least 0 | LSB | 1.214 | 0.5168 | 0.7058 | 1.209 | model | met |
| mode_step | at most 0.5 | dB | 0.1252 | 0.3839 | 0.09781 | 0.04994 | model | met |
| mode_step_untrimmed | none (stretch) | dB | 1.214 | 1.512 | 0.1612 | 0.8494 | model | reported |
| model_fullscale | at most 0.5 | dB | 0.03389 | 0.04212 | 0.04705 | 0.0508 | model and extracted array | met |
| model_backoff | at most 0.5 | dB | 0.1944 | **1.412** | **0.7488** | 0.02896 | model and extracted array | missed at ss_hot, ss_cold |
| logic_bench | at most 0 |  | 0 |  |  |  | RTL and flow netlist | met |
| logic_reset | at most 0 |  | 0 |  |  |  | RTL and flow netlist | met |
| flow_violations | at most 0 |  | 0 |  |  |  | flow netlist | met |
| flow_setup | at least 0 | ns | 0.0637 |  |  |  | flow netlist | met |
| flow_hold | at least 0 | ns | 0.1848 |  |  |  | flow netlist | met |
| de_float_12db | at least 12 (stretch) | % | not measured | not measured | not measured | not measured | extracted array | not measured |
| hd3_peak | at most -35 (stretch) | dBc | **-21.42** | **-27.22** | **-28.09** | **-19.48** | extracted array | stretch, missed at tt, ss_hot, ss_cold, ff_cold |
| idle_vpb_off | at most 1 | uA | 0.01743 | 0.0006912 | 0.002454 | 0.01672 | extracted cell | met |
| idle_vpb_float | at most 1 | uA | 0.006774 | 0.009234 | 0.006381 | 0.006477 | extracted cell | met |
| powerup_stress | at most 1.6 | V | 1.5 | 1.5 | 1.5 | 1.5 | extracted cell | met |
| powerup_on_latch | at most 0.1 | V | 1e-7 | 1e-7 | 0 | 1e-7 | extracted cell | met |
| powerup_hold_latch | at most 0.1 | V | 6e-7 | 2e-7 | 1e-7 | 1.6e-6 | extracted cell | met |
| weight_b1 | at least 1.5, at most 2.5 | LSB | 2.031 | 2.026 | 2.027 | 2.035 | extracted cell | met |
| weight_b0 | at least 0.5, at most 1.5 | LSB | 1.033 | 1.027 | 1.028 | 1.039 | extracted cell | met |
| mismatch_states | at most 0 |  | 0 (worst of 5) |  |  |  | extracted cell | met |
| step_reset | at most 0 | cells | 0 | 0 | 0 | 0 | extracted array | met |
| on_stress | at most 1.6 | V | **1.952** | **1.629** | **1.696** | **2.128** | extracted array | missed at tt, ss_hot, ss_cold, ff_cold |
| off_stress | at most 1.6 | V | **1.788** | 1.57 | **1.675** | **2.056** | extracted array | missed at tt, ss_cold, ff_cold |
| array_float_stress (signoff/pa_array.toml) | at most 1.6 | V | **1.837** | 1.476 | **1.643** | **1.863** | extracted array | missed at tt, ss_cold, ff_cold |

<!-- end generated: results -->

Every row that misses stands in `signoff/pending` with its reason, and the causes of the misses and the
attempts so far are in doc/failures/. The datasheet gives the bench figures behind the rows.

## Set-up and use

The benches need ngspice, Yosys (with read_slang), Icarus Verilog, Verilator, KLayout with the kit's
PCells, the kit under PDK_ROOT, OpenROAD with OpenROAD-flow-scripts under FLOW_HOME (platform
ihp-sg13g2) and the `signoff` command. The measurement code and its tests need
Python 3 with numpy, pytest and matplotlib (for the datasheet's plots), which one command installs:

```
python3 -m pip install -r requirements.txt
python3 -m pytest -q tests
```

| Command | What it does |
|---|---|
| `make` | Builds the decoder's cell netlist, its two co-simulation libraries, the array's layout and the routed decoder, then runs every bench at the typical corner, as many at once as `nproc` reports (`JOBS=N` sets it), each in `build/typical/BENCH` with its output in `build/typical/BENCH.log`; about half an hour here, estimated from the decks' times in the CI run (it was not timed on its own) |
| `make test` | Builds the views (the routed decoder beside the others), then runs `signoff run` on signoff/pauflo.toml (every corner) and on signoff/pa_array.toml (the drawn array) with the pytest suite beside them, then prints the user CPU of every simulator run, signoff/pending and pytest's output |
| `make flow` | Runs the decoder through the stock OpenROAD flow into `build/flow` and prints the flow bench's figures, in about 1.5 minutes |
| `make corners`, `make crossed` | Every bench at the four corners, or the short benches at the crossed corners of benches/crossed.toml, outside CI |
| `python3 -m pauflo.datasheet build/signoff --run COMMIT` | After `make test` on COMMIT, writes the results table above, the datasheet's tables and its plots from that run's build folder |

CI runs `.ci/run`, which installs the Python packages from requirements.txt, stops if a tool, the kit's cell models or the flow's platform is missing, and calls `make test`.
The time of each deck and of the whole run is in [doc/bench-time.md](doc/bench-time.md), and the
simulator settings of each bench in [doc/simulator-settings.md](doc/simulator-settings.md).

## Sign-off

The project needs `signoff`, the sign-off command installed on this machine (`signoff help`). It runs
the benches of `signoff/pauflo.toml` at the corners of the locked limits in `signoff/pauflo.limits.toml`
and holds each figure to the specification, and it checks the drawn array of `signoff/pa_array.toml`
(DRC, LVS, extraction and its row) against `signoff/pa_array.limits.toml`. Only a last line of
`SIGNOFF PASS` is signed off. A last line of `SIGNOFF OPEN` means that everything that failed is listed
in `signoff/pending`, with its reason, and the design is not signed off.
