# PAUFLO datasheet

PAUFLO is a polar switched/floated-capacitor power amplifier for 2.44 GHz in IHP SG13G2. It is one
differential array of 17 cells a side: 15 thermometer-coded MSB cells of 4 LSB, and binary cells b1
(2 LSB) and b0 (1 LSB). Each cell switches a cap_cmim unit capacitor between vss and vdd2 with the LO,
and the two array halves sum into a lumped balun outside the core that drives 50 ohms. The LO phase
carries the phase modulation and is not part of this IP. Every figure below is from the schematic with
estimated wire loads. The array is not drawn yet.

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

The decoder registers every enable on the rising clk edge. In float mode it floats the top
F = max(fcount, F_MIN) LSBs of the array whatever the code, and the code fills the other cells from the
bottom until it saturates at 63 - F. A cell joining the floated set spends one clk period in PRE.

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
| Floated-cell ratio r of about 0.36 | The bottom-plate capacitance of cap_cmim and the drain capacitance of the wide sg13_lv switches that the switch resistance needs |

## Ports

| Port | Direction | Level | Function |
|---|---|---|---|
| vdd | supply | 1.2 V (1.08 V to 1.32 V) | LO driver, cell gating, decoder, low rail of the level shifters |
| vdd2 | supply | 2 vdd | Output rail of the cascode inverters |
| vss | ground | 0 V | |
| lo_p, lo_n | input | 0 to vdd | LO phases, 2.44 GHz, from a 50 ohm source |
| clk | input | 0 to vdd, 200 MHz at most | Amplitude sample clock |
| rst_n | input | active low, asynchronous | Every cell OFF |
| code[5:0] | input | | Amplitude code, in LSBs of ON capacitance |
| mode | input | | 0 ground mode, 1 float mode |
| fcount[5:0] | input | | Floated LSBs in float mode (the trim pin); F_MIN applies below it |
| rf_p, rf_n | output | | Summing nodes, to the balun primary |

The supplies must keep vdd2 - vdd between 0 V and 1.5 V while they ramp up or down. The level shifters
and P1's bias switches span vdd to vdd2, so a larger difference overstresses them (the rating is 1.6 V,
and 0.1 V is left for ringing on the rails).

## Design constants

| Constant | Value | Reason |
|---|---|---|
| K_SW | 32 | Ground code 6 dB below full scale, the mode switch (state B) |
| F_NOM | 36 | Float count whose state C lies nearest state B at tt (backoff bench: state_b_dbm and state_c_fnom_dbm) |
| F_MIN | 30 | Lies under the float count that places state C nearest state B at every corner (about 32 at ss_hot), so the trim is never overridden |

## Cell

An MSB cell (units = 4) is sized as below; b1 and b0 scale the switch path by 1/2 and 1/4.

| Item | MSB cell | Reason |
|---|---|---|
| N1, N2 | 12 um / 0.13 um each | about 120 ohm for the N stack, 7.6 ohm a side with every cell ON |
| P1, P2 | 36 um / 0.13 um each | the same resistance as the N stack with the coupled P1 drive |
| C (cap_cmim) | 6.1 um square, 57 fF | 63 LSB make 0.9 pF a side, tuned by 4.75 nH |
| Coupling capacitor | 19.6 um square cap_cmim | about 9 times P1's gate, for a 1.1 V swing |
| P1 bias resistor | rppd, 6 kOhm | 2.5 ns with the coupling capacitor |
| Keeper | rhigh, 150 kOhm to vdd | 8 uA in OFF |

| Figure at tt | Value | Run |
|---|---|---|
| t | 6.57 | cellchar |
| r = C_par / C | 0.367 (C 56.7 fF, C_par 20.8 fF) | cellchar |
| Current of an OFF cell | 10.8 uA from vdd and vdd2 | idle |
| Current of a FLOAT cell | 1.9 uA | idle |
| Current from vpb, OFF or FLOAT | below 0.001 uA | idle |

These come from `signoff sim signoff/pauflo.toml BENCH --corner tt` on commit d5b91ab.

## Performance

The figures below come from `signoff run signoff/pauflo.toml` on commit d5b91ab, the command that CI
runs, on the schematic with estimated wire loads. "not run" marks a corner that no row asks of that
bench. The function run at ss_cold had not finished when this table was written.

| Figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| Peak output, dBm | 13.07 | 9.19 | 9.81 | 14.12 |
| Drain efficiency at peak, % | 37.7 | 27.7 | 31.4 | 35.8 |
| vdd2 power at peak, mW | 53.8 | 30.0 | 30.5 | 72.2 |
| vdd power at peak, mW | 33.5 | 21.4 | 21.8 | 43.9 |
| Total supply power at peak, mW | 87.3 | 51.4 | 52.3 | 116.2 |
| HD3 at peak, dBc | -23.7 | -31.0 | -37.1 | -21.7 |
| State C at F_MIN, dBm | 8.92 | 3.70 | 4.55 | 9.88 |
| Drain efficiency at 6 dB, float mode, % | 20.2 | 13.1 | 15.1 | 19.9 |
| Drain efficiency at 12 dB, float mode, % | 10.1 | 6.3 | 7.3 | 10.2 |
| Envelope error 10 ns after a full-scale step, % | 0.045 | 0.456 | 0.311 | 0.014 |
| Function order errors | 0 | 0 | 0 | 0 |
| State C over ground code 27, dB | 1.86 | 2.06 | 1.92 | 1.56 |
| State C at F_NOM (function dwell), dBm | 7.40 | 2.21 | 3.05 | 8.21 |
| State B, ground code 32 (function dwell), dBm | 7.08 | 1.88 | 2.92 | 8.15 |
| Largest device voltage in a floated cell, V | 1.611 | 1.464 | 1.564 | 1.965 |
| Largest device voltage in an ON cell, V | 1.976 | 1.840 | 1.897 | 2.215 |
| Floated plate, lowest, V | -0.30 | -0.14 | -0.16 | -0.00 |
| Floated plate, highest, V | 2.48 | 2.54 | 2.64 | 2.67 |

The 6 dB and 12 dB efficiencies are interpolated between float-mode states that bracket each point,
with F_MIN = 30 floated. State C at F_NOM and state B are single 5 ns dwells of the function bench
through the decoder, so they show the untrimmed mode step only roughly (0.1 dB to 0.35 dB).

Other corners, from `signoff sim signoff/pauflo.toml BENCH --corner CORNER` on commit d5b91ab (the runs
that `make corners` now makes):

| Bench | ss_hot | ss_cold | ff_cold |
|---|---|---|---|
| band, spread | not settled in its 8 ns states (0.96%) | not settled (0.53%) | 0.69 dB |
| segment, step from code 3 to 4 | not settled (3.5%) | not settled (1.5%) | 0.978 to 1.004 LSB over 5 samples |

The measurement refuses a window that varies by more than 0.5% from cycle to cycle, so at the slow
corners these benches need longer states before they print figures.

CPU minutes of ngspice for each deck, from the same signoff run. Eight runs shared the machine, so
these are longer than a run alone. The backoff and segment decks reported only their last state then,
which the decks now fix by timing every state. The band figure is from a run alone at tt. The whole CI
run took 90 minutes of wall time on 8 cores, and the function run at ss_cold alone took 77 CPU-minutes.

| Bench | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| fullscale | 2.3 | 1.8 | 1.9 | 3.3 |
| backoff (last of 6 states) | 1.7 | 1.2 | 1.4 | 2.0 |
| band (3 states, measured alone) | 7.3 | not run | not run | not run |
| step | 9.7 | 8.3 | 37.0 | 9.2 |
| function | 26.4 | 21.0 | 76.9 | 31.2 |
| stress | 3.1 | 2.4 | 2.6 | 11.8 |
| segment (last of 2 states, slowest sample) | 6.4 | not run | not run | not run |

### The pa_top benches

The table above was taken with the decoder's transistors in step and function, which set their
time at ss_cold. Both decks now run the decoder RTL in Verilator through ngspice's d_cosim. Its
inputs arrive through kit buffers (sg13g2_buf_2) and bridges, and each of its 34 enables drives the
core through a bridge and a sg13g2_buf_2, as the decoder's output cells would. The decoder tests show
the RTL and the Yosys cell netlist equal, in Icarus, over every code, mode and fcount with a clk edge
each. The cell netlist's own timing belongs to the decoder's flow.

Each deck opens with clk running, a nonzero code and rst_n held low over one clk edge, and every
cell must stay OFF until reset is released at 5 ns. Flops that ignore reset load the code on that
edge and fail: function counts each such cell in order_errors, and step prints it as reset_cells_on.
A decoder with its reset branch removed left 11 cells on under reset in a short run of the
fixture's decoder section.

CPU seconds of ngspice, from `signoff sim` on commit 1b42b89 (step on be2a227, whose decks differ
only in how many digits the tables print). Each deck ran in its own folder, two at a time, on a
machine that other runs shared. A unit is fullscale at tt timed on the same machine in the same
hour, which took 614 s, 528 s and 430 s in three runs, so each figure is given as a range.

| Deck | Corner | CPU s | Units | Decoder as transistors (CI run on d5b91ab) |
|---|---|---|---|---|
| step | tt | 848 | 1.4 to 2.0 | 4.2 |
| step | ss_cold | 829 | 1.3 to 1.9 | 16.1 |
| function | tt | 2291 | 3.7 to 5.3 | 11.5 |
| function | ss_cold | 1738 | 2.8 to 4.0 | 33.4 |

Without the decoder's transistors the array sets the time, so tt now costs more than ss_cold, and
ff_cold, where fullscale took 1.4 times its tt time, is likely the slowest corner of both decks. It
was not timed. If function at ff_cold passes 6 units, its dwells can be shortened to 4 ns, where the
step bench shows the envelope within 0.24% of its final value 1.5 ns after the clk edge at tt.

## Limitations and open items

- The drain and source junctions of N2 and P2 see up to vdd2 in every state of every cell, because
  the specified stacked rail puts vdd2 on them. The float_stress row covers gate-source, gate-drain,
  gate-bulk and drain-source voltages only.
- While a cell is ON, N2's drain-source voltage still peaks above the 1.6 V rating at ff_cold, 1.90 V at
  full scale and 2.05 V at state C with F_MIN (on_vmax_v of the stress bench, row on_stress), because
  the tank current leads the plate in float mode and drives it past the rail during the dead time.
- An OFF cell draws about 10.7 uA from vdd, 8 uA of it through the keeper, against a budget of 10 uA.
- Peak output and drain efficiency fall short at the slow corners, and float-mode efficiency at 6 dB
  back-off falls short at every corner. signoff/pending lists each with its best figure.
- ngspice has no periodic noise analysis and its devices make no noise in a transient, so no noise
  figure is given.
