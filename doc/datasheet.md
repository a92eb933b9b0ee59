# PAUFLO datasheet

PAUFLO is a polar switched/floated-capacitor power amplifier for 2.44 GHz in IHP SG13G2. It is one
differential array of 17 cells a side: 15 thermometer-coded MSB cells of 4 LSB, and binary cells b1
(2 LSB) and b0 (1 LSB). Each cell switches a cap_cmim unit capacitor between vss and vdd2 with the LO,
and the two array halves sum into a lumped balun outside the core that drives 50 ohms. The LO phase
carries the phase modulation and is not part of this IP. The array is drawn (layout/pa_array.py), and
unless a figure says otherwise it comes from the benches on the extracted array, with pa_lodrv, pa_bias,
the balun and the decoder's buffers as schematics.

## How it works

Each cell is a cascode inverter on vdd2 (N1, N2, P2, P1 from vss up). N1's gate is driven from the vdd
domain. P1's gate is AC coupled from the same kind of driver, and an rppd resistor sets its DC level.
The plate between N2 and P2 drives the bottom of the unit capacitor, whose top plate is the summing
node. Two enables from the decoder (en, fl) set the cell's state.

| State | en | fl | N1 | P1 | Plate |
|---|---|---|---|---|---|
| ON | 1 | 0 | switches with its own LO phase | switches with its own LO phase, coupled gate with its top at vdd2 | vss and vdd2 at the LO, with a dead time at each edge |
| OFF | 0 | 0 | on | off, gate at vdd2 | vss, and P2's midpoint held at vdd |
| FLOAT | 0 | 1 | off | off, gate at vdd2 | floating, held at vdd by a 150 kOhm keeper |
| PRE | 1 | 1 | off | off | both cascode midpoints at vdd, which clamps the plate to about 0.7 V to 1.7 V |

In ON, N1 turns on only after P1 is off and P1 only after N1 is off. pa_lodrv gives each side an N1
phase and a P1 phase whose turn-on edges are slow and turn-off edges fast, and the cell's two gate
paths are sized for equal delay, so each device turns on a fraction of an edge after the other turns
off. P1 then conducts for less than half the cycle, and vpb's tap sits at 0.79 of vdd2 so that the top
of the coupled gate's swing stays at vdd2.

P1's bias resistor ends on vpb while the cell is ON and on vdd2 otherwise. The coupling capacitor's
driver side rests at vdd when the cell is idle, so the capacitor holds the same charge in every state
and a cell turning on starts settled. No idle cell draws current from vpb. The switches that end the
bias resistor and hold P2's midpoint sit in the vdd to vdd2 domain. They are driven by two latches per
cell, whose NMOS sit in an isolated p-well tied to vdd. The latches are flipped by MIM kicks from the
vdd-domain decode and come up OFF at power-up.

The decoder registers every enable on the rising clk edge. In ground mode code[5:2] turns on MSB cells
from the bottom, code[1] turns on b1 and code[0] b0. In float mode it floats the top
F = max(fcount, F_MIN) LSBs of the array whatever the code: the top F[5:2] MSB cells, b1 if F[1] is set
and b0 if F[0] is set. The code fills the other cells from the bottom until it saturates at 63 - F, where
every cell that is not floated is ON. A code bit that names a floated binary cell turns on the other
binary cell instead where that one is free, so the ON capacitance never falls as the code rises (with
F = 2, code 2 turns on b0 rather than the floated b1). A cell joining the floated set spends one clk
period in PRE. Reset turns every cell OFF.

## Changes from the published design

The switched/floated-capacitor cell comes from the quadrature switched/floated capacitor PA of Yang,
Qian and Luo (IEEE Journal of Solid-State Circuits, December 2021), Section III-B. PAUFLO differs as
follows.

| Change | Cause |
|---|---|
| sg13_lv devices at 1.2 V, stacked as cascode inverters on a 2.4 V rail | The kit and the supply of the microcontroller radio; the stack keeps every gate oxide at vdd |
| No Doherty path and no reconfigurable transformer; one differential array | A microcontroller radio needs +10 dBm, not a watt |
| The load stays 50 ohms a side in float mode, so t falls with the ON count | The reconfigurable transformer that raised the load in mode II is gone |
| A 4-bit thermometer segment and a 2-bit binary segment a side, instead of a 6-bit thermometer segment and one LSB cell | 63 levels from 17 cells a side keep the array and its decoder small |
| Floating only at and below about 6 dB back-off, with a floor F_MIN | A floated plate follows the summing node by 1 - r, which thin-oxide devices survive only near and below 6 dB back-off |
| PRE state, keeper, and the bias resistor switched between vpb and vdd2 through level shifters | Plate centring on entry into FLOAT, and no current from vpb in idle cells |
| Floated-cell ratio r of 0.38 to 0.50 at state C's swing, depending on the corner (model bench) | The bottom-plate capacitance of cap_cmim and the drain capacitance of the wide sg13_lv switches that the switch resistance needs, which grows with the floated plate's swing |

## Ports

| Port | Direction | Level | Function |
|---|---|---|---|
| vdd | supply | 1.2 V (1.08 V to 1.32 V) | LO driver, cell gating, decoder, low rail of the level shifters |
| vdd2 | supply | 2 vdd | Output rail of the cascode inverters |
| vss | ground | 0 V | |
| lo_p, lo_n | input | 0 to vdd | LO phases, 2.44 GHz, from a 50 ohm source |
| clk | input | 0 to vdd, 200 MHz at most | Amplitude sample clock |
| rst_n | input | active low, asserted asynchronously, released 0.2 ns to 2.0 ns after a clk edge | Every cell OFF |
| code[5:0] | input | changes 0.2 ns to 2.0 ns after a clk edge, as mode and fcount do | Amplitude code, in LSBs of ON capacitance |
| mode | input | | 0 ground mode, 1 float mode |
| fcount[5:0] | input | | Floated LSBs in float mode (the trim pin); F_MIN applies below it. The trim holds only at the supply and temperature at which it was made, so the host trims again when either moves. |
| rf_p, rf_n | output | | Summing nodes, to the balun primary |

The supplies must keep vdd2 - vdd between 0 V and 1.5 V while they ramp up or down. The level shifters
and P1's bias switches span vdd to vdd2, so a larger difference overstresses them (the rating is 1.6 V,
and 0.1 V is left for ringing on the rails).

## Design constants

| Constant | Value | Reason |
|---|---|---|
| K_SW | 32 | Ground code 6 dB below full scale, the mode switch (state B) |
| F_NOM | 36 | Float count of the untrimmed part, used by function's state C dwell and for the untrimmed mode step. It came from the schematic's backoff runs at tt; on the extracted array the 6 dB pairs lie between 36 and 41 floated LSBs (backoff) |
| F_MIN | 30 | Lies under every float count of a 6 dB pair on the extracted array (36 at ss_hot is the lowest, backoff), so the trim is not overridden there |

## Cell

An MSB cell (units = 4) is sized as below; b1 and b0 scale the switch path by 1/2 and 1/4.

| Item | MSB cell | Reason |
|---|---|---|
| N1, N2 | 12 um / 0.13 um each | about 120 ohm for the N stack, 7.6 ohm a side with every cell ON |
| P1, P2 | 36 um / 0.13 um each | the same resistance as the N stack with the coupled P1 drive |
| C (cap_cmim) | 6.1 um square, 57 fF | 63 LSB make 0.9 pF a side, which the output lattice tunes |
| Coupling capacitor | 19.6 um square cap_cmim | about 9 times P1's gate, for a 1.1 V swing |
| P1 bias resistor | rppd, 6 kOhm | 2.5 ns with the coupling capacitor |
| S_vpb, the bias resistor's switch to vpb | 12 um / 0.13 um PMOS | its gate drive is only vpb - vdd (0.63 V at ss_hot); narrower, it let the resistor's far end swing and the coupled gate drift for tens of LO cycles on the drawn array |
| Keeper | rhigh, 150 kOhm to vdd | 8 uA in OFF |

The cell's switch resistance, unit capacitance and floated-cell ratio r at each corner, as the model
bench measures them, are under Performance (the second table), with t and the binary weights from
cellchar. The current that an OFF cell draws from vdd and vdd2 is there too, from the idle bench.

## Decoder

pa_decoder registers its 34 enables on the rising clk edge, one flop for each enable line, and each
flop drives its line through a buffer of its own. Reset is asynchronous and clears every flop, so
every cell is OFF. It goes through the kit's stock OpenROAD flow (OpenROAD-flow-scripts, platform
ihp-sg13g2, `make flow`), which repairs setup at the slow corner (1.08 V, 125 C) and hold at the fast
corner (1.32 V, -40 C) under the constraints below.

| Constraint | Value | Basis |
|---|---|---|
| clk | 200 MHz | The rated amplitude clock |
| Derate | 5% early and late, cells and nets | |
| Inputs (code, mode, fcount, release of rst_n) | 0.2 ns to 2.0 ns after the clk edge, driven by sg13g2_buf_4 | A synchronous host on the same clk |
| Enable settled at the pin | 1.0 ns after the clk edge at the clk port | Every cell changes state within 2.5 LO cycles of the others, and PRE lasts one period within 1 ns |
| Load of each enable line | 0.35 pF | The drawn crossing of the array (59 fF for en, 62 fF for fl), a 1.12 mm Metal4 feed from below the array (104 fF, doubled for its neighbours) and the gates of two cells (29 fF for en, 48 fF for fl) |

The flow's rows (violations, setup slack at slow, hold slack at fast) are under Performance. Its
corner report and cell count in the CI run on commit 9daf6c2 gave:

| Figure | Value |
|---|---|
| Worst hold slack at slow, setup slack at fast | 0.291 ns, 0.599 ns |
| Cells | 209 (34 sg13g2_dfrbpq_2, 34 sg13g2_buf_16 line drivers, 9 clock buffers), 4625 um2 in a core of 8404 um2 |

The violations figure counts the detailed router's DRC errors and the nets that break an antenna
rule after routing. The flow's own KLayout DRC (`make drc` on the same flow's output, run once by hand
outside CI) finds 15 errors, each a global density or fill-coverage rule of one layer (Activ, GatPoly,
Metal1 to Metal5, TopMetal1 and TopMetal2), which a whole chip meets after its fill and a block of
128 um by 128 um cannot meet alone. The flow's `make lvs` fails as installed and is not run, so the
routed decoder's layout is not compared with its netlist here.

The setup slack is small because the 1.0 ns output budget counts the clock tree's latency. With the
flow's default tree of sg13g2_buf_4 it missed by 0.04 ns, and a tree of sg13g2_buf_8 alone closed it.

The logic bench checks the RTL and the flow's netlist in Icarus against the decoder's rule written
apart from it: every code in float mode at every fcount and in ground mode at fcounts 0, F_MIN - 1,
F_MIN, F_NOM, 63 and every ninth between, mode changes both ways with exactly one clk of PRE for each
cell that joins the floated set, reset asserted within a burst and released between clk edges, the
floated set at the top of the array, the ON capacitance never falling as the code rises, the rule for
a floated binary cell, 3000 random cycles from a fixed seed, and the envelope model's output on the
decoder's enables (see Envelope model). Its reset test finds no unknown output
after reset on the RTL or on the flow's netlist with the kit's cell models. The decoder tests show
the flow's netlist equal to the RTL on every code, mode and fcount with a clk edge each, on the logic
bench's sequences sample by sample, and by a sequential equivalence proof in Yosys over all 34
outputs, so the co-simulated RTL of the pa_top benches stands for it.

## Envelope model

model/pa_model.sv is a real-number SystemVerilog model of the array and its output network at the
carrier. It takes the decoder's enables, so every code, mode and fcount reaches it through the
decoder's own rule, and it gives the output's amplitude and phase, the output power, the power from
vdd2 and the drain efficiency. Each half is one summing node. Both halves hold the same cells in the
same states and switch in antiphase, and they are solved together through the output network's
admittance matrix.

| Cell state | Element between the summing node and ground |
|---|---|
| ON | a source of (2/pi) vdd2 behind the switch resistance and C |
| OFF | C in series with the switch resistance of the N stack |
| FLOAT or PRE | C in series with the bottom-plate capacitance C_b, and a loss resistance |

The supply power is the ON sources' carrier power, plus the charge shared at each edge between the ON
capacitance and the rest of the node (C_on C_rest / (C_on + C_rest) vdd2^2 f, each half), plus the ON
plates' own bottom-plate capacitance charged every cycle (C_b vdd2^2 f each), plus the bias ladder. The
carrier part of the current that the ON cells drive into the rest of the node is in the charge-sharing
term already, so it is taken out of the switches' loss once. With no switch resistance and a lossless
network tuned to the state, the model gives the closed forms of the switched/floated capacitor paper
(Yang, Qian and Luo, Section II-A, eq. 8 to 11, with r = C_b / (C + C_b) = C_par / C) and of its
Appendix (eq. 25 to 29), and tests/test_model.py checks that at r = 0 and at r = 0.3. The paper's eq. 9
as printed is four times the dynamic power that its eq. 8 and eq. 11 imply, so the test uses the latter.

The model bench (`signoff sim signoff/pauflo.toml model`) takes every parameter from short runs at the
corner, on the extracted cells and array:

| Parameter | Run |
|---|---|
| Output network: admittance matrix seen from rf_p and rf_n, and the voltage at the 50 ohm load for each | AC of the balun with 50 ohms, driven from either side |
| Summing node's own capacitance | AC of the extracted array with every cell OFF, less its cells |
| LO load of the rest of the array | AC of the extracted array's four LO phases, less one cell of each size |
| C, C_b, OFF and FLOAT loss of each cell size | Transient of each size in OFF and in FLOAT, its summing node driven by a sine at the carrier, first at 0.5 V and then at the node's swing in state B and in state C at F_NOM |
| ON switch resistance of each size, full scale (ground mode) and state C at F_NOM (float mode) | Transient of one cell of each size ON, driven by pa_lodrv with the rest of the LO load, each into its share of that state's load, until every cell's current varies by less than 1% over 8 LO cycles (16 to 40 cycles); the resistance that gives the plate's settled fundamental from (2/pi) vdd2. State C runs twice, before and after the idle cells are measured at its swing |
| Bias ladder's power | Operating point of pa_bias |

An idle cell is measured in a transient, because an operating point alone left the MSB cell's on latch
ON in FLOAT at ss_cold, which read r as 0.61 (model bench, scratch run before commit 8c64b8d; cellchar
in the CI run on commit 06a022e read 0.63 at ss_hot the same way). A floated cell's C_par and loss grow
with the node's swing (r of 0.40, 0.44 and 0.48 at 0.5 V, 1.0 V and 1.5 V at tt, idle deck in scratch
runs between commits 8c64b8d and 76a6317), so the idle cells are measured again at the swing that a
first sweep gives. With the tt parameters of those runs, an ON MSB cell's current lags its source by
about 10 degrees at full scale and leads it by about 40 in state C at fcount 42, which costs a weak N1
pulse much more, so float mode has a switch resistance of its own.

The model then runs in Icarus through rtl/pa_decoder.sv over every code in both modes, in float mode at
every fcount from F_MIN to 63. The trim searches from F_MIN up for the fcount whose state C lies
nearest state B and stops at the first state C below state B. The trim is made at each corner, and the
mode_step figures hold for a part trimmed at the supply and temperature where it runs. The bench prints
the smallest rise between adjacent codes in each mode (steps of exactly zero, between codes that the
decoder gives the same enables, are left out), the mode step after trim and at F_NOM as magnitudes and
signed, the trimmed fcount, and the parameters, and it writes the AM-AM and AM-PM of every code in
ground mode and in float mode at the trimmed fcount (model_codes.csv). The agreement bench makes the
same runs and trim, then runs the extracted array at code 63 in ground mode and in state C at the
trimmed fcount, each until it settles, and prints the two differences in output power.

The logic bench runs the decoder's self-checking testbench with the model on its outputs, with the
model's built-in parameters (the tt cell runs), and checks that the output never falls as the code
rises in ground mode and in float mode at the fcount that the model trims there.

## Performance

Every figure in the tables and plots below is written by pauflo/datasheet.py from the build folder
of one CI run, which each block names. Every pa_core and pa_top bench runs the extracted array
(capacitance only) with pa_lodrv, pa_bias, the balun and the decoder's buffers as schematics, and
powerup, idle, cellchar and cellstates run the extracted cells. signoff's own values call every run
"schematic", because signoff/pauflo.toml is of kind models, so the Source column names the netlist
after the row's bench. The rows are grouped as signoff/pauflo.toml, signoff/pa_array.toml and their
limits files group them, and stretch rows gate nothing. Every row without a figure and every unmet row
stands in `signoff/pending` with its reason, and the causes of the misses and the attempts so far are
in doc/failures/.

<!-- begin generated: performance -->

pauflo/datasheet.py wrote this block from `signoff run signoff/pauflo.toml` and `signoff run signoff/pa_array.toml` on commit 991ff11 through `.ci/run`.

A figure in bold misses its limit. A row run under mismatch gives its worst sample and the number of samples, and its typical figure is the mean of the samples.

**Output power and efficiency**

| Row | What it is | Limit | Unit | tt | ss_hot | ss_cold | ff_cold | Min | Typ | Max | Source |
|---|---|---|---|---|---|---|---|---|---|---|---|
| pout_peak | Peak output power into 50 ohms (code 63, ground mode, 2.44 GHz) | at least 10 | dBm | 12.67 | **9.25** | **9.868** | 14.08 | **9.25** | 12.67 | 14.08 | extracted array |
| de_peak | Drain efficiency of the output rail at peak output | at least 30 | % | 41.83 | 40.58 | 44.97 | 38.84 | 38.84 | 41.83 | 44.97 | extracted array |
| de_float_6db | Drain efficiency of the output rail at 6 dB back-off in float mode | at least 20 | % | 22.22 | **18.96** | 22.09 | 21.68 | **18.96** | 22.22 | 22.22 | extracted array |
| band_flatness | Spread of peak output power across 2.2, 2.44 and 2.7 GHz | at most 1.5 | dB | 0.9802 |  |  |  | 0.9802 | 0.9802 | 0.9802 | extracted array |
| supply_power | Total power from vdd and vdd2 at full scale | at most 130 | mW | 111.6 |  |  |  | 111.6 | 111.6 | 111.6 | extracted array |

**Envelope**

| Row | What it is | Limit | Unit | tt | ss_hot | ss_cold | ff_cold | Min | Typ | Max | Source |
|---|---|---|---|---|---|---|---|---|---|---|---|
| envelope_settling | Largest envelope error from 10 ns after a full-scale code step on, as a share of its final value | at most 5 | % | 0.01148 | 0.03698 | 0.09504 | 0.00461 | 0.00461 | 0.01148 | 0.09504 | extracted array |

**Main function of the whole circuit with its decoder**

| Row | What it is | Limit | Unit | tt | ss_hot | ss_cold | ff_cold | Min | Typ | Max | Source |
|---|---|---|---|---|---|---|---|---|---|---|---|
| function_typical | Code staircase through the decoder in both modes at tt; adjacent dwells within a mode whose output does not rise | at most 0 |  | 0 |  |  |  | 0 | 0 | 0 | extracted array |
| function | Code staircase through the decoder in both modes; adjacent dwells within a mode whose output does not rise | at most 0 |  | 0 | 0 | 0 | 0 | 0 | 0 | 0 | extracted array |

**Reliability of floated cells**

| Row | What it is | Limit | Unit | tt | ss_hot | ss_cold | ff_cold | Min | Typ | Max | Source |
|---|---|---|---|---|---|---|---|---|---|---|---|
| float_stress | Largest gate-source, gate-drain, gate-bulk or drain-source voltage of any device in a floated cell (the kit's rating of sg13_lv is 1.6 V) | at most 1.6 | V | **1.843** | 1.475 | **1.639** | **1.863** | 1.475 | **1.843** | **1.863** | extracted array |

**Matching**

| Row | What it is | Limit | Unit | tt | ss_hot | ss_cold | ff_cold | Min | Typ | Max | Source |
|---|---|---|---|---|---|---|---|---|---|---|---|
| mismatch_monotonic | Output rise from code 3 to code 4 (binary to thermometer hand-over) under mismatch | at least 0 | LSB | 0.9689 (worst of 5) |  |  |  | 0.9689 | 0.9858 | 1.005 | extracted array |

**Envelope model**

| Row | What it is | Limit | Unit | tt | ss_hot | ss_cold | ff_cold | Min | Typ | Max | Source |
|---|---|---|---|---|---|---|---|---|---|---|---|
| monotonic_ground | Smallest output rise between adjacent codes in ground mode, on the model | at least 0 | LSB | 0.9408 | 0.707 | 0.7781 | 0.9437 | 0.707 | 0.9408 | 0.9437 | model |
| monotonic_float | Smallest output rise between adjacent codes in float mode, on the model | at least 0 | LSB | 1.214 | 0.5168 | 0.7058 | 1.209 | 0.5168 | 1.214 | 1.214 | model |
| mode_step | Magnitude of the output step at the mode switch after trim of the float count, on the model | at most 0.5 | dB | 0.1252 | 0.3839 | 0.09781 | 0.04994 | 0.04994 | 0.1252 | 0.3839 | model |
| mode_step_untrimmed | Output step at the mode switch before trim, on the model (reported) | none (stretch) | dB | 1.214 | 1.512 | 0.1612 | 0.8494 | 0.1612 | 1.214 | 1.512 | model |
| model_fullscale | Magnitude of the model's output power error against the transistors at full scale | at most 0.5 | dB | 0.03389 | 0.04212 | 0.04705 | 0.0508 | 0.03389 | 0.03389 | 0.0508 | model and extracted array |
| model_backoff | Magnitude of the model's output power error against the transistors at 6 dB back-off in float mode | at most 0.5 | dB | 0.1944 | **1.412** | **0.7488** | 0.02896 | 0.02896 | 0.1944 | **1.412** | model and extracted array |

**Amplitude decoder**

| Row | What it is | Limit | Unit | tt | ss_hot | ss_cold | ff_cold | Min | Typ | Max | Source |
|---|---|---|---|---|---|---|---|---|---|---|---|
| logic_bench | Failed checks of the decoder bench around the model | at most 0 |  | 0 |  |  |  | 0 | 0 | 0 | RTL and flow netlist |
| logic_reset | Unknown decoder outputs after reset | at most 0 |  | 0 |  |  |  | 0 | 0 | 0 | RTL and flow netlist |
| flow_violations | Routing and DRC violations of the routed decoder | at most 0 |  | 0 |  |  |  | 0 | 0 | 0 | flow netlist |
| flow_setup | Worst setup slack of the routed decoder at the slow corner with 5% derate | at least 0 | ns | 0.0637 |  |  |  | 0.0637 | 0.0637 | 0.0637 | flow netlist |
| flow_hold | Worst hold slack of the routed decoder at the fast corner with 5% derate | at least 0 | ns | 0.1848 |  |  |  | 0.1848 | 0.1848 | 0.1848 | flow netlist |

**Stretch**

| Row | What it is | Limit | Unit | tt | ss_hot | ss_cold | ff_cold | Min | Typ | Max | Source |
|---|---|---|---|---|---|---|---|---|---|---|---|
| de_float_12db | Drain efficiency of the output rail at 12 dB back-off in float mode | at least 12 (stretch) | % | not measured | not measured | not measured | not measured |  |  |  | extracted array |
| hd3_peak | Third harmonic at peak output | at most -35 (stretch) | dBc | **-21.42** | **-27.22** | **-28.09** | **-19.48** | **-28.09** | **-21.42** | **-19.48** | extracted array |

**Project rows from the design reviews**

| Row | What it is | Limit | Unit | tt | ss_hot | ss_cold | ff_cold | Min | Typ | Max | Source |
|---|---|---|---|---|---|---|---|---|---|---|---|
| idle_vpb_off | Current that an OFF cell draws from the vpb tap (design review DR-3) | at most 1 | uA | 0.01743 | 0.0006912 | 0.002454 | 0.01672 | 0.0006912 | 0.01743 | 0.01743 | extracted cell |
| idle_vpb_float | Current that a FLOAT cell draws from the vpb tap (design review DR-3) | at most 1 | uA | 0.006774 | 0.009234 | 0.006381 | 0.006477 | 0.006381 | 0.006774 | 0.009234 | extracted cell |
| powerup_stress | Largest device voltage in a cell while the rails ramp with vdd2 leading vdd by 1.5 V, the most the ports allow (second review, case 1) | at most 1.6 | V | 1.5 | 1.5 | 1.5 | 1.5 | 1.5 | 1.5 | 1.5 | extracted cell |
| powerup_on_latch | On latch above vdd after power-up under reset; 0 is OFF (design review DR-4) | at most 0.1 | V | 1e-7 | 1e-7 | 0 | 1e-7 | 0 | 1e-7 | 1e-7 | extracted cell |
| powerup_hold_latch | Hold latch below vdd2 after power-up under reset; 0 is OFF (design review DR-4) | at most 0.1 | V | 6e-7 | 2e-7 | 1e-7 | 1.6e-6 | 1e-7 | 6e-7 | 1.6e-6 | extracted cell |
| weight_b1 | Weight of the 2-LSB binary cell: its OFF capacitance seen from the summing node in LSBs of an MSB cell's, which holds 4; half an LSB either way keeps the steps of the binary codes within half an LSB | at least 1.5, at most 2.5 | LSB | 2.031 | 2.026 | 2.027 | 2.035 | 2.026 | 2.031 | 2.035 | extracted cell |
| weight_b0 | Weight of the 1-LSB binary cell, taken as weight_b1 | at least 0.5, at most 1.5 | LSB | 1.033 | 1.027 | 1.028 | 1.039 | 1.027 | 1.033 | 1.039 | extracted cell |
| mismatch_states | States that come out wrong in one MSB cell stepped through OFF, ON, PRE, FLOAT, ON, OFF, PRE, FLOAT and OFF, under mismatch: a level-shifter latch or the PRE clamp off its level, or in ON a switch gate that does not follow the LO | at most 0 |  | 0 (worst of 5) |  |  |  | 0 | 0 | 0 | extracted cell |
| step_reset | Cells not OFF while rst_n is held over a clk edge with code 63 applied, so flops that ignore reset fail (design review R4-4) | at most 0 | cells | 0 | 0 | 0 | 0 | 0 | 0 | 0 | extracted array |
| on_stress | Largest gate-source, gate-drain, gate-bulk or drain-source voltage of a device in an ON cell, turning on from OFF or FLOAT and steady, at full scale and at state C with fcount F_MIN and with the largest fcount the trim picks (the kit's 1.6 V rating of sg13_lv; review of the first cut R3-2, review of the changed plan R6-4) | at most 1.6 | V | **1.952** | **1.629** | **1.696** | **2.128** | **1.629** | **1.952** | **2.128** | extracted array |
| off_stress | Largest gate-source, gate-drain, gate-bulk or drain-source voltage of a device in an OFF cell in ground mode, at code 62 and after each exit from ON and FLOAT (the kit's 1.6 V rating of sg13_lv; review of the drawn array R5-3) | at most 1.6 | V | **1.788** | 1.57 | **1.675** | **2.056** | 1.57 | **1.788** | **2.056** | extracted array |

**The drawn array alone (signoff/pa_array.toml)**

| Row | What it is | Limit | Unit | tt | ss_hot | ss_cold | ff_cold | Min | Typ | Max | Source |
|---|---|---|---|---|---|---|---|---|---|---|---|
| array_float_stress | Largest gate-source, gate-drain, gate-bulk or drain-source voltage of any device in a floated cell of the extracted array, entering FLOAT from ON at both LO phases and from OFF (the kit's 1.6 V rating of sg13_lv) | at most 1.6 | V | **1.837** | 1.476 | **1.643** | **1.863** | 1.476 | **1.837** | **1.863** | extracted array |

<!-- end generated: performance -->

The benches print more figures than the rows hold. Those that explain the rows are below, from the
same run, each named as its bench prints it.

<!-- begin generated: figures -->

pauflo/datasheet.py wrote this block from `signoff run signoff/pauflo.toml` on commit 991ff11 through `.ci/run`.

| Figure | Unit | tt | ss_hot | ss_cold | ff_cold | Printed as |
|---|---|---|---|---|---|---|
| Power from vdd2 at peak | mW | 44.23 | 20.73 | 21.57 | 65.88 | fullscale.pvdd2_mw |
| Power from vdd at peak | mW | 67.39 | 48.27 | 49.09 | 85.17 | fullscale.pvdd_mw |
| Power into the load at peak | mW | 18.5 | 8.413 | 9.7 | 25.58 | fullscale.pload_mw |
| Loss in the series inductors at peak | mW | 3.159 | 1.739 | 1.993 | 3.946 | fullscale.loss_series_mw |
| Loss in the lattice inductors at peak | mW | 1.818 | 0.8239 | 0.9502 | 2.432 | fullscale.loss_lattice_mw |
| Loss in the array, share of the vdd2 power | % | 46.91 | 47.06 | 41.38 | 51.48 | fullscale.loss_array_pct |
| N1 and P1 of an ON cell on together, share of the cycle | % | 1.779 | 0 | 0 | 2.051 | fullscale.overlap_pct |
| Plate in transition (10% to 90%), share of the cycle | % | 26.93 | 68.32 | 61.44 | 14.06 | fullscale.transition_pct |
| Peak output of the 6 dB search's own full-scale state | dBm | 12.66 | 9.245 | 9.865 | 14.07 | backoff.peak_dbm |
| Lower float count of the pair that brackets 6 dB | LSB | 40 | 36 | 40 | 39 | backoff.de6_fcount_lower |
| LO cycles used by the 6 dB search | cycles | 50 | 80 | 61 | 47 | backoff.cycles_used |
| Peak output at 2.2 GHz | dBm | 13.02 |  |  |  | band.pout_2200_dbm |
| Peak output at 2.44 GHz | dBm | 12.66 |  |  |  | band.pout_2440_dbm |
| Peak output at 2.7 GHz | dBm | 12.04 |  |  |  | band.pout_2700_dbm |
| State C over ground code 27 | dB | 2.74 | 2.981 | 2.792 | 2.325 | function.float_gain_db |
| Largest window spread after PRE | % | 0.2219 | 0.6592 | 0.7117 | 0.06015 | function.window_spread_pct |
| Spread over the PRE dwell | % | 0.2536 | 4.386 | 2.82 | 0.4409 | function.pre_spread_pct |
| Largest device voltage in an ON cell turning on | V | 1.817 | 1.622 | 1.696 | 2.052 | stress.on_turnon_vmax_v |
| Largest device voltage in a steady ON cell | V | 1.952 | 1.629 | 1.684 | 2.128 | stress.on_steady_vmax_v |
| Largest device voltage in an ON cell at full scale, turn-on included | V | 1.771 | 1.622 | 1.696 | 2.052 | stress.on_full_vmax_v |
| Largest device voltage in an ON cell at state C with F_MIN | V | 1.721 | 1.317 | 1.359 | 2.023 | stress.on_state_c_vmax_v |
| Largest device voltage in an ON cell at state C with the largest fcount | V | 1.786 | 1.437 | 1.465 | 2.085 | stress.on_state_c_largest_vmax_v |
| Largest device voltage in an OFF cell over settled cycles at code 62 | V | 1.694 | 1.457 | 1.461 | 1.859 | stress.off_settled_vmax_v |
| Cell plates, lowest | V | -0.4974 | -0.2518 | -0.3093 | -0.3506 | stress.plate_min_v |
| Cell plates, highest | V | 1.947 | 1.675 | 1.745 | 2.063 | stress.plate_max_v |
| Current of an OFF cell from vdd and vdd2 | uA | 4.024 | 6.858 | 5.508 | 4.013 | idle.idle_off_ua |
| t, one side's load over the N stack's resistance with every cell ON |  | 7.515 | 5.287 | 6.316 | 9.433 | cellchar.t |
| Resistance of an MSB cell's N stack, OFF | ohm | 104.8 | 149 | 124.7 | 83.48 | cellchar.rstack_ohm |
| Unit capacitance of an MSB cell, C | fF | 57.82 | 62.8 | 63.08 | 52.4 | model.c_unit_msb_ff |
| Floated-cell ratio r = C_par / C of an MSB cell, at state C's node swing |  | 0.469 | 0.3811 | 0.3814 | 0.5039 | model.r |
| Summing node's own capacitance, each side | fF | 97.45 | 95.23 | 96.32 | 96.41 | model.c_node_ff |
| Switch resistance of an MSB cell, ON at full scale | ohm | 181.9 | 614.1 | 497.1 | 104.5 | model.r_on_msb |
| Switch resistance of an MSB cell, ON in state C | ohm | 191 | 1142 | 753 | 106.7 | model.r_on_float_msb |
| Series resistance of an OFF MSB cell | ohm | 107.7 | 152.1 | 129.1 | 85.56 | model.r_off_msb |
| Trimmed float count (model) | LSB | 40 | 30 | 35 | 39 | model.trimmed_fcount |
| State B, ground code 32 (model) | dBm | 7.047 | 4.279 | 4.775 | 8.305 | model.state_b_dbm |
| State C at the trimmed float count (model) | dBm | 7.172 | 3.895 | 4.873 | 8.255 | model.state_c_dbm |
| Signed mode step after trim, state C less state B (model) | dB | 0.1252 | -0.3839 | 0.09781 | -0.04994 | model.mode_step_signed_db |
| Signed mode step at F_NOM (model) | dB | 1.214 | -1.512 | -0.1612 | 0.8494 | model.mode_step_raw_signed_db |
| Peak output (model) | dBm | 12.7 | 9.203 | 9.818 | 14.13 | model.pout_dbm |
| Drain efficiency at peak (model) | % | 34.58 | 24.57 | 27.27 | 37.89 | model.de_pct |
| Peak output in the agreement bench (model) | dBm | 12.7 | 9.203 | 9.818 | 14.13 | agreement.model_fullscale_dbm |
| Peak output in the agreement bench (extracted array) | dBm | 12.66 | 9.245 | 9.865 | 14.07 | agreement.transistor_fullscale_dbm |
| State C at the model's trimmed count (model) | dBm | 7.172 | 3.895 | 4.873 | 8.255 | agreement.model_backoff6_dbm |
| State C at the model's trimmed count (extracted array) | dBm | 6.978 | 5.306 | 5.622 | 8.226 | agreement.transistor_backoff6_dbm |

<!-- end generated: figures -->

### Plots

The model's curves show ground mode and float mode at the float count that the trim picks at each
corner. The transistor points are fullscale's peak, the agreement bench's two points (full scale, and
state C at the trimmed count) and, against output power, backoff's interpolated 6 dB point, placed 6 dB
below backoff's own peak. Band runs code 63 in ground mode at 2.2, 2.44 and 2.7 GHz, at tt only.

<!-- begin generated: pout_de_vs_code -->

pauflo/datasheet.py wrote this block from `signoff run signoff/pauflo.toml` on commit 991ff11 through `.ci/run`.

![Output power and drain efficiency against code](pout_de_vs_code.png)

<!-- end generated: pout_de_vs_code -->

<!-- begin generated: de_vs_pout -->

pauflo/datasheet.py wrote this block from `signoff run signoff/pauflo.toml` on commit 991ff11 through `.ci/run`.

![Drain efficiency against output power](de_vs_pout.png)

<!-- end generated: de_vs_pout -->

<!-- begin generated: pout_vs_frequency -->

pauflo/datasheet.py wrote this block from `signoff run signoff/pauflo.toml` on commit 991ff11 through `.ci/run`.

![Peak output power across the band](pout_vs_frequency.png)

<!-- end generated: pout_vs_frequency -->

### How the figures are taken

The 6 dB efficiency is interpolated between state C at the two adjacent float counts whose output
brackets 6 dB below the bench's own peak, which is where the trim puts the part. The search stops at a
budget of 130 LO cycles. Drain efficiency at 12 dB is a stretch row, and no state is simulated for a
stretch row alone, so it is not measured on transistors. The last run that measured it (CI run on
commit 94596e6, two float codes at the nearer count of the pair) gave 11.1%, 8.5%, 10.2% and 10.8% at
tt, ss_hot, ss_cold and ff_cold, against at least 12%.

The stress bench runs every change of state that the decoder makes, as one sequence of clk edges:
full scale, ground code 62 (b0 OFF at the largest swing that leaves a cell OFF), float mode at fcount
41 (the largest that the trim picked at any corner) with its PRE period, state B, ground code 56,
float mode at F_MIN with its PRE period, and state B again. Three cells of each side take every edge
half an LO period late, so entries into FLOAT from ON and from OFF, and exits to ON and to OFF, come at
both LO phases. Each cell's figure counts in the row of its state: ON cells (turning on and steady
apart), OFF cells, and floated cells from their entry into PRE until they leave FLOAT.

### The pa_top benches

Step and function run the decoder RTL in Verilator through ngspice's d_cosim, because its
transistor cells had set their time at ss_cold (function took 77 CPU-minutes there). Its
inputs arrive through kit buffers (sg13g2_buf_2) and bridges, and each of its 34 enables drives the
core through a bridge and a sg13g2_buf_2. The routed decoder drives each line with a sg13g2_buf_16
sized for the whole line with its feed (see Decoder), while the benches' lines carry only the array's
drawn crossing, so the benches' enable edges are not exactly the part's. The decoder tests show the
flow's netlist equal to the RTL (see Decoder), and its timing is signed off by the flow.

Each deck opens with clk running, a nonzero code and rst_n held low over the clk edge at 0.5 ns, and
every cell must stay OFF until reset is released at 1 ns. Flops that ignore reset load the code on that
edge and fail: function counts each such cell in order_errors, and step prints it as reset_cells_on.
A decoder with its reset branch removed left 11 cells on under reset in a short run of the
fixture's decoder section.

To keep CI short, both decks run clk edges closer than the rated 200 MHz where the clk rate checks
nothing, since the RTL decoder has no timing. Step loads code 63 at 1.5 ns and stops the clk. Function
keeps the rated 5 ns for the PRE period and the first FLOAT period, holds float code 16 for 7 ns
because its output rings after the load on the drawn array at ss_hot, and loads its other six dwells
4.5 ns apart. It measures each dwell over its last three LO cycles, whose amplitudes must agree to 1%.
The PRE dwell is the exception: its floated plates are still being pulled into the clamp window, so its
small output droops over the window, which is printed as pre_spread_pct and given above as the spread
over the PRE dwell (doc/failures/function-pre-dwell.md). Function, backoff, segment and band run with trapezoidal
integration and a 10 ps cap on the time step, which gave the same figures as gear with a 5 ps cap at
every corner (doc/simulator-settings.md).

The time of every deck in units of fullscale at tt and in CPU-minutes is in doc/bench-time.md.

### Crossed corners

The short benches of each block also ran once at crossings that the supply and temperature ranges
allow but the locked corners do not hold (`make crossed`, benches/crossed.toml): fast and hot at the
low supply (ff_hot_low: ff, 1.08 V, 85 C), slow transistors with fast passives (ss_hot_bcs: ss, 1.08 V,
85 C, bcs) and fast transistors with slow passives (ff_cold_wcs: ff, 1.32 V, -40 C, wcs). These are
`signoff sim benches/crossed.toml BENCH --corner CORNER --samples 0` runs on commit 6eed9eb's circuits.

| Figure | ff_hot_low | ss_hot_bcs | ff_cold_wcs |
|---|---|---|---|
| Peak output, dBm | 12.19 | 9.60 | 14.36 |
| Drain efficiency at peak, % | 43.6 | 41.1 | 43.8 |
| Total supply power at peak, mW | 81.1 | 57.6 | 128.4 |
| Largest device voltage in a floated cell, V | 1.55 | 1.43 | 2.19 |
| Largest device voltage in an ON cell, V | 1.54 | 1.64 | 2.05 |
| Wrong latch or clamp states (cellstates, nominal) | 0 | 0 | 0 |
| vpb current of an OFF cell, uA | 0.008 | 0.0005 | below 0.001 |

No block stopped working there. The misses are the ones the locked corners already show: peak output
below 10 dBm with slow transistors and hot, and device stress above 1.6 V with fast transistors and
cold, where slow passives raise the floated cell's figure to 2.19 V, from 2.03 V at ff_cold on the same
circuits.

## Layout

pa_array is drawn by layout/pa_array.py with klayout.db and the kit's PCells (`make layout`, about 5 s),
which writes the GDS of pa_cell, pa_cell_b1, pa_cell_b0, a dummy cell and pa_array under build/layout/.
The script reads every device and size from the cell's schematic, so a size change follows into the
layout. A cell is two rows of devices with one routing channel between them. The AOI gates and
inverters that take the LO phases come first in both rows, at the cell's outer edge, so each cell's LO
tracks are a few um long. The output stage (N1, N2, P2 and P1) sits side by side in the lower row in
its own vdd2 well, with one Metal2 bar over N2's and P2's drains as the plate and the unit capacitor
below it, so the plate never enters the channel. The keeper is two rhigh halves in series folded below
the capacitor. Each side of the array is a column of cells with b1 and b0 in the middle and a dummy cell
(its unit capacitor only, tied to vss) at each end, and side n mirrors side p. The summing nodes run on
TopMetal1 over the unit capacitors, and each LO phase reaches its 17 cells through a four-level tree of
equal length, 3 um from the vpb spine and from the other phase.

| Figure | Value | Run |
|---|---|---|
| Array size | 623.3 um x 1119.3 um | `make layout` on commit e9b22a9 |
| Cell areas | MSB 15880 um2, b1 12601 um2, b0 11010 um2 | signoff/pa_array.toml, CI run on commit e9b22a9 |
| DRC, every cell and the array | no violation | signoff/pa_array.toml, CI run on commit e9b22a9 |
| LVS, every cell and the array | match | signoff/pa_array.toml, CI run on commit e9b22a9 |
| Extracted netlist of the array | 4488 devices (a finger each) and 16426 capacitors | extraction on commit 5b9e388 |
| Wiring on each LO phase | 208.6 fF (N phases), 232.3 fF (P phases) | extraction on commit 5b9e388 |
| Summing node, each side | 113.5 fF | extraction on commit 5b9e388 |

Each latch node of a level shifter keeps an empty track on either side in the routing channel, because
the first drawn latches, packed beside the kick drivers' tracks, never flipped back
(doc/failures/level-shifter-drawn.md); this made the MSB cell 58.1 um high rather than 52.7 um. The gate
drivers of every cell scale with their units plus a constant for the drawn gn and gp wiring
(doc/failures/gate-wiring-drawn.md). Every pa_core and pa_top bench runs the extracted array, and the
cell benches the extracted MSB cell; each run of the extracted array takes about 1.6 to 1.7 times as
long as the schematic with wire estimates did. The transistors alone hold r near 0.39, because P2
and N2 have drain-source capacitance between their fingers in the extraction that the device models
leave out, so the plan's r of 0.35 is out of reach with these switches (doc/failures/plate-wiring-drawn.md).

![pa_array](pa_array.png)

![pa_cell](pa_cell.png)

Both pictures are written by layout/pa_array.py (`make layout`), the array's in the same CI run as the
tables above.

## Limitations and open items

Every figure of a row is in the generated tables under Performance. This list gives the mechanisms
behind the misses and what no row holds.

- The drain and source junctions of N2 and P2 see up to vdd2 in every state of every cell, because
  the specified stacked rail puts vdd2 on them. The stress rows cover gate-source, gate-drain,
  gate-bulk and drain-source voltages only.
- While a cell is ON, N2's drain-source voltage peaks above the 1.6 V rating (row on_stress). N1 turns
  on while the plate is still at vdd2, so the peak is largest with few cells ON (state B, state C,
  other cells in PRE).
- N1 and P1 of an ON cell conduct together for part of the cycle at tt and ff_cold (fullscale's
  overlap figure), because pa_lodrv's N1 phase was made stronger for N1's gate pulse at ss_hot.
- A floated cell's devices exceed the rating at tt, ss_cold and ff_cold (rows float_stress and
  array_float_stress). The worst is a cell entering PRE from OFF at a large swing, whose plate still
  dips below ground, and after PRE P2's midpoint stays at the plate's peaks.
- An OFF cell in ground mode pulls its plate below ground, and N2's gate-drain voltage then exceeds the
  rating. A cell turning OFF from ON reaches more (row off_stress).
- The stress figures come from gear with a 5 ps cap on the time step. Gear with a 2 ps cap reads the
  peaks up to 26 mV higher at tt and 16 mV higher at ff_cold (doc/simulator-settings.md), so the
  stress figures may be that much low.
- Cell plates swing below vss (the stress bench's lowest plate figure), which forward-biases N2's drain
  junction for part of the cycle. No row holds this.
- Peak output falls short at ss_hot and ss_cold, and float-mode efficiency at 6 dB at ss_hot, where
  N1's gate pulse is weak on the extracted array: the plate of an ON MSB cell falls only to 0.15 V at
  full scale, and in state C to 0.70 V (scratch run with probes, doc/failures/extracted-bench-time.md).
- The envelope model meets the extracted array at full scale at every corner, but reads state C low at
  ss_hot and ss_cold (row model_backoff), because the weak N1 pulse costs an ON cell more as its current
  turns from lagging to leading, and the model takes one switch resistance for each mode
  (doc/failures/model-state-c-slow-corners.md). At ss_hot its trim therefore clamps at F_MIN, while the
  extracted array's 6 dB pair lies at 36 and 37 floated LSBs (backoff).
- The model's drain efficiency reads low at the slow corners, because its large-signal switch
  resistance carries the plate's short swing as loss, while the transistors' short swing costs output
  but little rail power. No row holds the model's efficiency.
- signoff/pending lists each unmet row with its best figure, and the time of the whole CI run is in
  doc/bench-time.md.
- ngspice has no periodic noise analysis and its devices make no noise in a transient, so no noise
  figure is given.
