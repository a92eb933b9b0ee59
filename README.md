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

Every figure below comes from one run, `signoff run signoff/pauflo.toml` (and, for array_float_stress,
`signoff run signoff/pa_array.toml`) on commit 9daf6c2 through `.ci/run` in a clean clone, the command
that CI runs. "Extracted array" means the drawn pa_array, extracted by Magic with capacitance only,
with pa_lodrv, pa_bias, the balun and the kit buffers that stand for the decoder's cells as schematics;
"extracted cell" means the drawn cells alone. Rows marked (project) are the project's own, from the
design reviews, and rows marked (stretch) gate nothing.

| Row | Limit | Unit | tt | ss_hot | ss_cold | ff_cold | Netlist | Run | Status |
|---|---|---|---|---|---|---|---|---|---|
| pout_peak | at least 10 | dBm | 12.67 | 9.25 | 9.87 | 14.08 | extracted array | fullscale, CI 9daf6c2 | unmet at ss_hot, ss_cold |
| de_peak | at least 30 | % | 41.8 | 40.6 | 45.0 | 38.8 | extracted array | fullscale, CI 9daf6c2 | met |
| de_float_6db | at least 20 | % | 22.22 | 18.96 | 22.09 | 21.68 | extracted array | backoff, CI 9daf6c2 | unmet at ss_hot |
| band_flatness | at most 1.5 | dB | 0.98 | | | | extracted array | band, CI 9daf6c2 | met |
| supply_power | at most 130 | mW | 111.6 | | | | extracted array | fullscale, CI 9daf6c2 | met |
| envelope_settling | at most 5 | % | 0.011 | 0.037 | 0.095 | 0.005 | extracted array | step, CI 9daf6c2 | met |
| function_typical, function | 0 | order errors | 0 | 0 | 0 | 0 | extracted array | function, CI 9daf6c2 | met |
| float_stress | at most 1.6 | V | 1.84 | 1.48 | 1.64 | 1.86 | extracted array | stress, CI 9daf6c2 | unmet at tt, ss_cold, ff_cold |
| array_float_stress | at most 1.6 | V | 1.84 | 1.48 | 1.64 | 1.86 | extracted array | stress in signoff/pa_array.toml, CI 9daf6c2 | unmet at tt, ss_cold, ff_cold |
| mismatch_monotonic (5 samples at tt) | at least 0 | LSB | 0.969 | | | | extracted array | segment, CI 9daf6c2 | met |
| on_stress (project) | at most 1.6 | V | 1.95 | 1.63 | 1.70 | 2.13 | extracted array | stress, CI 9daf6c2 | unmet at tt, ss_hot, ss_cold, ff_cold |
| off_stress (project) | at most 1.6 | V | 1.79 | 1.57 | 1.68 | 2.06 | extracted array | stress, CI 9daf6c2 | unmet at tt, ss_cold, ff_cold |
| step_reset (project) | 0 | cells on under reset | 0 | 0 | 0 | 0 | extracted array | step, CI 9daf6c2 | met |
| mismatch_states (project, 5 samples at tt) | 0 | wrong states | 0 | | | | extracted cell | cellstates, CI 9daf6c2 | met |
| weight_b1, weight_b0 (project) | 1.5 to 2.5, 0.5 to 1.5 | LSB | 2.03, 1.03 | 2.03, 1.03 | 2.03, 1.03 | 2.04, 1.04 | extracted cells | cellchar, CI 9daf6c2 | met |
| idle_vpb_off, idle_vpb_float (project) | at most 1 | uA | 0.017, 0.007 | 0.001, 0.009 | 0.002, 0.006 | 0.017, 0.006 | extracted cell | idle, CI 9daf6c2 | met |
| powerup_stress (project) | at most 1.6 | V | 1.50 | 1.50 | 1.50 | 1.50 | extracted cell | powerup, CI 9daf6c2 | met |
| logic_bench | 0 | failed checks | 0 | | | | RTL | logic, CI 9daf6c2 | met |
| logic_reset | 0 | unknown outputs after reset | 0 | | | | RTL and the flow's netlist | logic, CI 9daf6c2 | met |
| flow_violations | 0 | routing DRC and antenna violations | 0 | | | | routed decoder | flow, CI 9daf6c2 | met |
| flow_setup | at least 0 | ns | 0.064 at slow | | | | routed decoder | flow, CI 9daf6c2 | met |
| flow_hold | at least 0 | ns | 0.185 at fast | | | | routed decoder | flow, CI 9daf6c2 | met |
| de_float_12db (stretch) | at least 12 | % | | | | | | backoff | not measured: no state is simulated for a stretch row alone (11.1, 8.5, 10.2 and 10.8 in the CI run on 94596e6, the last that ran the 12 dB states) |
| hd3_peak (stretch) | at most -35 | dBc | -21.4 | -27.2 | -28.1 | -19.5 | extracted array | fullscale, CI 9daf6c2 | unmet at tt, ss_hot, ss_cold, ff_cold |

Both configurations end SIGNOFF OPEN in that run: DRC, LVS and extraction of the drawn array pass,
the four planted faults (p1_driver_tied_high, b0_scaled_as_msb, binary_cells_skip_pre, plate_via_left_out) are caught, and
every failure is on the pending list. The logic and flow rows run once, in the tt column, because the
logic bench has no corner and the flow times its own slow and fast corners. The envelope model and its
agreement rows are not built yet, so their rows stand in `signoff/pending` with every unmet row above
and the reason for each. The causes of the misses and the attempts so far are in doc/failures/.


## Set-up and use

The benches need ngspice, Yosys (with read_slang), Icarus Verilog, Verilator, KLayout with the kit's
PCells, the kit under PDK_ROOT, OpenROAD with OpenROAD-flow-scripts under FLOW_HOME (platform
ihp-sg13g2) and the `signoff` command. The measurement code and its tests need
Python 3 with numpy and pytest, which one command installs:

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
