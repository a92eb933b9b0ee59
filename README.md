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
