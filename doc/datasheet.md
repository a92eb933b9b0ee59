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
| C (cap_cmim) | 6.1 um square, 57 fF | 63 LSB make 0.9 pF a side, which the output lattice tunes |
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

The figures below come from `signoff run signoff/pauflo.toml` on commit e4eb853 through `.ci/run` in a
clean clone, the command that CI runs, on the schematic with the drawn array's wire loads.

| Figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| Peak output, dBm | 12.74 | 9.76 | 10.26 | 14.12 |
| Drain efficiency at peak, % | 41.7 | 43.2 | 46.8 | 38.4 |
| vdd2 power at peak, mW | 45.1 | 21.9 | 22.7 | 67.2 |
| vdd power at peak, mW | 58.0 | 41.0 | 41.6 | 74.4 |
| Total supply power at peak, mW | 103.1 | 62.8 | 64.3 | 141.5 |
| HD3 at peak, dBc | -21.5 | -28.5 | -29.9 | -19.5 |
| Load power, mW | 18.8 | 9.5 | 10.6 | 25.8 |
| Loss in the series inductors, mW | 3.2 | 1.9 | 2.1 | 4.0 |
| Loss in the lattice inductors, mW | 1.8 | 0.9 | 1.0 | 2.4 |
| Loss in the array, mW (share of the rail power) | 21.3 (47%) | 9.6 (44%) | 8.9 (39%) | 34.9 (52%) |
| N1 and P1 on together, % of the cycle | 0 | 0 | 0 | 0 |
| Plate in transition (10% to 90%), % of the cycle | 26 | 64 | 58 | 14 |
| Drain efficiency at 6 dB, float mode, % | 22.2 | 20.9 | 22.9 | 21.4 |
| Float counts that bracket 6 dB | 40, 41 | 40, 41 | 42, 43 | 39, 40 |
| Drain efficiency at 12 dB, float mode, % | 11.1 | 9.5 | 10.8 | 10.8 |
| Envelope error 10 ns after a full-scale step, % | 0.009 | 0.18 | 0.23 | 0.003 |
| Function order errors | 0 | 0 | 0 | 0 |
| State C over ground code 27, dB | 2.70 | 2.86 | 2.78 | 2.24 |
| Largest device voltage in a floated cell, V | 1.78 | 1.57 | 1.60 | 1.78 |
| Largest device voltage in an ON cell, V | 1.75 | 1.67 | 1.71 | 2.05 |
| Largest device voltage while vdd2 leads vdd, V | 1.50 | 1.50 | 1.50 | 1.50 |
| Floated plate, lowest, V | -0.41 | -0.34 | -0.37 | -0.13 |
| Floated plate, highest, V | 1.96 | 1.73 | 1.76 | 2.60 |

The 6 dB efficiency is interpolated between state C at the two adjacent float counts whose output
brackets 6 dB below the bench's own peak, which is where the trim puts the part, and the 12 dB figure
goes down the codes from the nearer of the two counts. Segment gives a rise of at least 1.028 LSB
from code 3 to code 4 over five mismatch samples at tt, and the one-cell state run (cellstates) gives
no wrong latch or clamp state in any of its five samples.

### The pa_top benches

Step and function run the decoder RTL in Verilator through ngspice's d_cosim, because its
transistor cells had set their time at ss_cold (function took 77 CPU-minutes there). Its
inputs arrive through kit buffers (sg13g2_buf_2) and bridges, and each of its 34 enables drives the
core through a bridge and a sg13g2_buf_2, as the decoder's output cells would. The decoder tests show
the RTL and the Yosys cell netlist equal, in Icarus, over every code, mode and fcount with a clk edge
each. The cell netlist's own timing belongs to the decoder's flow.

Each deck opens with clk running, a nonzero code and rst_n held low over the clk edge at 0.5 ns, and
every cell must stay OFF until reset is released at 1 ns. Flops that ignore reset load the code on that
edge and fail: function counts each such cell in order_errors, and step prints it as reset_cells_on.
A decoder with its reset branch removed left 11 cells on under reset in a short run of the
fixture's decoder section.

To keep CI short, both decks run clk edges closer than the rated 200 MHz where the clk rate checks
nothing, since the RTL decoder has no timing. Step loads code 63 at 1.5 ns and stops the clk. Function
keeps the rated 5 ns for the PRE period and the first FLOAT period, where the small output of codes 3
and 4 rings for about 3 ns after nine cells change state, and loads its other seven dwells 4.5 ns
apart. It measures each dwell over its last three LO cycles, whose amplitudes must agree to 1%.
The PRE dwell is the exception: its floated plates are still being pulled into the clamp window, so
its small output droops by up to 1.3% over the window (ss_hot), which is printed as pre_spread_pct.

The time of every deck in the run above, in units of fullscale at tt, is in README.md (Bench time).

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
cold, where slow passives raise the floated cell's figure from 2.03 V (ff_cold) to 2.19 V.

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
| Array size | 595.7 um x 1022.1 um | `make layout` |
| MSB cell area | 13677 um2 | signoff/pa_array.toml |
| DRC, every cell and the array | no violation | signoff/pa_array.toml |
| LVS, pa_array | match | signoff/pa_array.toml |
| Extracted wiring, whole array | 25.4 pF | signoff/pa_array.toml |
| Wiring on each LO phase | 193 fF (N phases), 218 fF (P phases) | extraction on 4c4940f |
| Capacitance on an MSB cell's plate | 10.0 fF (8.5 fF to vss gives the same r on the schematic) | extraction and cellchar on 4c4940f |
| r = C_par / C of an MSB cell | 0.398 at tt, 0.380 at ss_hot, 0.423 at ff_cold | cellchar on the extracted cell, 4c4940f |
| Summing node, each side | about 100 fF | extraction on 4c4940f |

The signoff/pa_array.toml figures are from `signoff run signoff/pa_array.toml` on commit 4b3786d.
circuits/pa_array_wires.spice carries the drawn LO wiring, plates and summing node, and pa_lodrv and
the balun are sized for them. The transistors alone hold r at 0.389, because P2 has 4.1 fF and N2 1.6 fF
between their drain and source fingers in the extraction, which the device models leave out, so the
plan's r of 0.35 is out of reach with these switches (doc/failures/plate-wiring-drawn.md).

With the array's extracted netlist in place of its schematic (a configuration under build/ that gives
pa_array its layout key, `signoff sim ... fullscale --corner tt` on the circuits of commit e2cda1e
before the balun's retune), fullscale gives 12.27 dBm and 41.2% against 12.45 dBm and 40.9% for the
schematic with the drawn loads. N1 and P1 overlap for 0.44% of the cycle there, because the gate
wiring of N1 (33 fF) and P1's coupling node (49 fF) slows the cell's own drivers, which were sized for
the gates alone. The product's benches still run the schematic (signoff/pending, extracted_benches).

![pa_cell](pa_cell.png)

## Limitations and open items

- The drain and source junctions of N2 and P2 see up to vdd2 in every state of every cell, because
  the specified stacked rail puts vdd2 on them. The float_stress row covers gate-source, gate-drain,
  gate-bulk and drain-source voltages only.
- While a cell is ON, N2's drain-source voltage still peaks above the 1.6 V rating at ff_cold, 1.92 V at
  full scale and 2.03 V at state C with F_MIN (on_vmax_v of the stress bench, row on_stress), because
  the tank current leads the plate in float mode and drives it past the rail during the dead time.
- A floated cell's devices reach 1.78 V at tt and ff_cold (row float_stress), because both cascode
  midpoints float once PRE ends and follow the plate's peaks.
- An OFF cell draws 3.5 uA from vdd at tt and up to 7.0 uA at ss_hot (idle bench, averaged from 5 ns
  to 10 ns), against a budget of 10 uA.
- Peak output falls short at ss_hot (9.76 dBm). signoff/pending lists each unmet row with its best
  figure.
- ngspice has no periodic noise analysis and its devices make no noise in a transient, so no noise
  figure is given.
