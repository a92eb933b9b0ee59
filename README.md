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

Figures are from the schematic with estimated wire loads; the array is not drawn yet. They come from
`signoff run signoff/pauflo.toml` on commit d5b91ab (CI's command, every corner), except t and r, which come
from `signoff sim signoff/pauflo.toml cellchar --corner tt` on the same commit.

| Row | Limit | tt | Worst corner | Bench | Status |
|---|---|---|---|---|---|
| pout_peak | at least 10 dBm | 13.07 dBm | 9.19 dBm (ss_hot) | fullscale | unmet at ss_hot and ss_cold |
| de_peak | at least 30% | 37.7% | 27.7% (ss_hot) | fullscale | unmet at ss_hot |
| de_float_6db | at least 20% | 20.2% | 13.1% (ss_hot) | backoff | unmet except at tt |
| band_flatness (tt) | at most 1.5 dB | 0.35 dB | | band | met |
| supply_power (tt) | at most 130 mW | 87.3 mW | | fullscale | met |
| envelope_settling | at most 5% | 0.045% | 0.46% (ss_hot) | step | met |
| function_typical, function | 0 order errors | 0 | 0 at every corner | function | met |
| float_stress | at most 1.6 V | 1.61 V | 1.96 V (ff_cold) | stress | unmet |
| mismatch_monotonic (5 samples at tt) | at least 0 LSB | 1.015 LSB, the least of 5 | | segment | met |
| de_float_12db (stretch) | at least 12% | 10.1% | | backoff | unmet |
| hd3_peak (stretch) | at most -35 dBc | -23.7 dBc | | fullscale | unmet |

| Cell figure at tt | Value | Bench |
|---|---|---|
| t, side load over switch resistance with every cell ON | 6.57 | cellchar |
| r = C_par / C of a floated MSB cell | 0.367 | cellchar |

CI's run took 90 minutes on 8 cores against an aim of 30, while other simulations shared the machine.
The decoder's transistors then set the time of the two pa_top benches (function took 33 runs of
fullscale at tt at ss_cold). Both now co-simulate the decoder RTL in Verilator. Function then took
3.7 to 5.3 runs of fullscale at tt at tt and 2.8 to 4.0 at ss_cold, and step 1.3 to 2.0, against an
aim of 6 for each deck. ff_cold is likely their slowest corner now and has not been timed.
doc/datasheet.md lists the time of every bench and how these were measured.

The envelope model, the decoder's logic bench and its OpenROAD flow are not built yet, so their rows stand
in `signoff/pending` with every unmet row above. The float-mode efficiency and the slow-corner peak output
are the design's main open problems. Their causes and the attempts so far are in doc/failures/.

## Commands

| Command | What it does |
|---|---|
| `make` | Builds the decoder's cell netlist and its two co-simulation libraries from the RTL and runs every bench at the typical corner |
| `make test` | Runs the pytest suite and `signoff run signoff/pauflo.toml` over every corner, then prints signoff/pending |

CI runs `.ci/run`, which installs the Python packages and calls `make test`.

## Sign-off

The project needs `signoff`, the sign-off command installed on this machine (`signoff help`). It runs
the benches of `signoff/pauflo.toml` at the corners of the locked limits in `signoff/pauflo.limits.toml`
and holds each figure to the specification. Only a last line of `SIGNOFF PASS` is signed off. A last
line of `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`, with its
reason, and the design is not signed off.

The tools used are ngspice with the kit's PSP models, Yosys with read_slang for the decoder, Icarus
Verilog for the decoder tests, Verilator (through ngspice's vlnggen and d_cosim) for the decoder in
the pa_top benches, and Python 3 with numpy, scipy and pytest.
