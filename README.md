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
               pa_lodrv --- lo_a, lo_b ---------------------------+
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

RESULTS_TABLE

## Commands

| Command | What it does |
|---|---|
| `make` | Builds the decoder's cell netlist from the RTL and runs every bench at the typical corner |
| `make test` | Runs the pytest suite and `signoff run signoff/pauflo.toml` over every corner, then prints signoff/pending |

CI runs `.ci/run`, which installs the Python packages and calls `make test`.

## Sign-off

The project needs `signoff`, the sign-off command installed on this machine (`signoff help`). It runs
the benches of `signoff/pauflo.toml` at the corners of the locked limits in `signoff/pauflo.limits.toml`
and holds each figure to the specification. Only a last line of `SIGNOFF PASS` is signed off. A last
line of `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`, with its
reason, and the design is not signed off.

The tools used are ngspice with the kit's PSP models, Yosys with read_slang for the decoder, Icarus
Verilog for the decoder tests, and Python 3 with numpy, scipy and pytest.
