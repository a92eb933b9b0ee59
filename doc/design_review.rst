Design review
=============

The plan was reviewed before design work by working concrete cases through it, and the first cut and
the second plan were reviewed the same way (R3 and R4), then the drawn array (R5) and the plan as it
changed after it (R6). Each finding below names its failing case,
the fix that is now in the design, and the run that covers it. Runs are the
benches of ``signoff/pauflo.toml``. A finding whose part is not built yet says so.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - DR-1
     - ff_cold, float mode at high codes: the floated plate follows the summing node by 1 - r,
       up to 1.7 V of amplitude, which no thin-oxide stack survives
     - blocker
     - Floating only near and below 6 dB back-off, with a floor F_MIN = 30 LSB in the decoder, and the
       plate centred at vdd2/2. The limit is the kit's 1.6 V rating of sg13_lv. Drain and source
       junctions of N2 and P2 see up to vdd2 in every state, which the datasheet states.
     - stress bench (float_stress) at state C with F_MIN, every corner
   * - DR-2
     - A cell entering FLOAT from OFF or from ON freezes its plate at 0 V or vdd2, and the swing then
       pushes N2 or P2 past breakdown
     - blocker
     - PRE for one clk period on entry: both cascode midpoints are pulled to vdd, which clamps the
       plate between about 0.7 V and 1.7 V. A 150 kOhm keeper to vdd then centres it. N1 turns off
       only after the clamp on its midpoint is on, and P2's midpoint is also held at vdd in OFF.
     - stress bench, entries from ON at both LO phases and from OFF
   * - DR-3
     - P1 held off through its bias resistor returned to vpb pulls 50 to 100 uA a cell into vpb, which
       slows the envelope and costs back-off efficiency
     - blocker
     - The resistor's far end switches from vpb to vdd2 in OFF, FLOAT and PRE, and the coupling
       capacitor rests at vdd, so its charge is the same in every state
     - idle bench (vpb current of an OFF and a FLOAT cell), step bench (envelope_settling)
   * - DR-4
     - The switch of P1's bias cannot be driven from the vdd domain without 2.6 V on an oxide
     - major
     - A level shifter per cell into the vdd to vdd2 domain: a latch whose NMOS sit in an isolated
       p-well at vdd, flipped by two MIM kicks, with MIM bias so that it comes up OFF. On the drawn
       cell the kicks are 96 fF with fast drivers and the latch nodes have quiet tracks, because the
       first drawn latch never flipped back (doc/failures/level-shifter-drawn.md)
     - powerup bench (latch states after the ramp, device voltages) and cellstates (mismatch_states),
       both on the extracted cell; fullscale (P1 fully on)
   * - DR-5
     - The mode step does not cancel at code 32, and the trim rule picks no floating at all
     - blocker
     - Mode II of the switched/floated paper: state B is ground code K_SW = 32, state C is float mode
       with every other cell ON, and the trim picks the fcount whose state C is nearest state B
     - model bench (mode_step after the trim from F_MIN up, mode_step_untrimmed at F_NOM, every
       corner); agreement bench (model_backoff, state C at the trimmed fcount on the extracted array)
   * - DR-6
     - Float mode dips near full scale when floated cells turn ON at MSB carries
     - major
     - The floated set is fixed at the top of the array and the code saturates once every other
       cell is ON
     - function bench float dwells; logic bench (logic_bench: the floated set at the top and every
       code in both modes, and the model's output on the decoder's enables); model bench
       (monotonic_float, every code at every fcount from F_MIN, every corner)
   * - DR-7
     - A staircase through every code on pa_top does not fit in CI
     - major
     - Every code is checked on the model; function runs nine dwells of one clk period on
       transistors
     - cpu_s printed by every bench
   * - DR-8
     - The budget left out the plate loss of the ON cells
     - minor
     - A budget line for it; shared-drain N2 and P2 and a short plate wire in the layout. The
       envelope model charges each ON plate's bottom-plate capacitance every cycle
     - fullscale (pvdd2_mw, de_pct); the model's plate_w (tests/test_model.py)
   * - DR-9
     - Floating b1 makes the float-mode output fall from code 1 to code 2
     - major
     - A code bit naming a floated binary cell turns on the other binary cell where it is free
     - logic bench (logic_bench: ON capacitance never falls with the code, every fcount in float
       mode, and the model's output never falls at the trimmed fcount); decoder tests; model bench
       (monotonic_float)
   * - R2-1
     - vdd2 up before vdd puts 2.4 V across the devices of the vdd to vdd2 domain
     - major
     - Requirement on the supplies: vdd2 - vdd stays between 0 V and 1.5 V during ramps, stated with
       the ports. The cascode bypass capacitors are split between vdd2 and vss in their taps' ratio,
       so vcasn and vcasp follow the ramp (doc/failures/powerup-stress-rise.md)
     - powerup bench (rows powerup_stress, powerup_on_latch, powerup_hold_latch): vdd2 leads to
       1.5 V with vdd at 0, then both rise
   * - R2-2
     - The function row passes with the float enables cut, because state C still beats float code 16
     - major
     - A ground dwell at code 63 - F_NOM = 27 follows the float dwells; order_errors counts one more
       error unless state C is at least 1 dB above it
     - function bench (float_gain_db)
   * - R2-3
     - The trim can pick an fcount below F_MIN, which the decoder then overrides
     - major
     - K_SW = 32 and F_MIN = 30, below the float count that puts state C nearest state B at every
       corner; the trim search must apply the decoder's clamp
     - model bench: the model runs through the decoder's RTL, and the trim searches from F_MIN up
   * - R2-4
     - Keepers returned to vcasn pull it down at code 0, so a full-scale step starts with the
       cascodes off
     - major
     - The keeper returns to vdd, which equals vdd2/2 and is stiff, and is 150 kOhm
     - idle bench (8 uA of keeper current in OFF goes to vdd), step bench
   * - R3-1
     - N1 and P1 conduct together in an ON cell, because P1's path carries the coupling capacitor
       and lags (5.7% of the cycle at tt, the plate in transition 27% of the cycle, 27.1 of 53.8 mW
       lost in the array)
     - blocker
     - pa_lodrv makes an N1 phase and a P1 phase a side, whose turn-on edges are slow and turn-off
       edges fast, and the cell's two paths are sized for equal delay (doc/failures/drive-overlap.md).
       On the extracted array N1's phase had to be made stronger to keep N1's gate pulse whole at
       ss_hot, and N1 and P1 overlap again for 1.78% of the cycle at tt and 2.05% at ff_cold in the
       CI run on commit e9b22a9 (doc/failures/gate-wiring-drawn.md)
     - fullscale (overlap_pct, transition_pct, the loss split), de_peak, pout_peak; the dead time
       at the fast corners is open (signoff/pending, dead_time)
   * - R3-2
     - N2 and P2 of an ON cell exceed the 1.6 V rating (N2 1.93 V at tt, 2.15 V at ff_cold)
     - blocker
     - R3-1, cascode taps moved, and the project row on_stress on the stress bench's ON cells.
       Still unmet at state C (doc/failures/on-cell-overstress.md)
     - stress (on_stress, every corner; pending)
   * - R3-3
     - function takes 77 CPU-minutes and step 37 at ss_cold, because the decoder's kit cells
       simulate slowly there
     - blocker
     - function and step co-simulate the decoder's RTL in Verilator through d_cosim, with kit
       buffers on its inputs and outputs; a test shows the RTL equal to the Yosys cell netlist
     - cpu_s of every deck and the CI time, in README.md
   * - R3-4
     - de_float_6db was taken at F_MIN, whose state C lies only 4.15 dB below peak
     - major
     - backoff searches the reachable float counts (F = max(fcount, F_MIN)) for the adjacent pair
       whose state C brackets 6 dB, interpolates there, and goes down the codes from the nearer count
       for 12 dB. The search is steered by the fundamental over the post script's own cycles, and
       each state runs until those cycles settle (doc/failures/backoff-settling.md)
     - backoff (de_float_6db, de6_fcount_lower, de6_fcount_upper)
   * - R3-5
     - The output network loses 6.4 mW in its inductors against 20.3 mW out
     - major
     - Two networks compared; a lattice that takes the series tuning, with three inductors, is kept
       (doc/failures/output-network-loss.md)
     - fullscale (series and lattice inductor loss), hd3_peak
   * - R4-1
     - A leading tank current in state C drives the plate past the rails during the dead time
     - major
     - ON-cell stress is checked at full scale and at state C with F_MIN. A network tuned to lag in
       state C cost 1.5 dB at full scale in the phasor model and was not taken, so the finding
       stands open
     - stress (on_stress at both states, every corner; pending)
   * - R4-2
     - P1's bias must follow its on fraction once there is a dead time
     - major
     - vpb's tap moved to 0.79 of vdd2 for P1's on fraction; idle cells still return the bias
       resistor to vdd2
     - fullscale (p1_gate_top_v, overlap_pct), idle_vpb_off, idle_vpb_float
   * - R4-3
     - The 6 dB bracket can use a floated set that the part cannot reach
     - major
     - backoff builds its enables from F = max(fcount, F_MIN) and fails when state C at F_MIN already
       lies below 6 dB; stress runs F_MIN
     - backoff, float_stress
   * - R4-4
     - A co-simulated decoder can hide a broken reset, because Verilator has no unknown state
     - major
     - Each pa_top run holds rst_n low over clk edges with a nonzero code and counts cells not OFF
     - function (order_errors), step (step_reset); unknown outputs after reset: the logic bench's
       reset test in Icarus on the RTL and on the flow's netlist (logic_reset)
   * - R4-5
     - The CPU budget has no room on a slower machine or with 2 cores
     - major
     - Decks are budgeted by user CPU in runs of fullscale at tt timed in the same run, 4 a deck at
       its slowest corner, and the whole .ci/run at 60 minutes on 8 cores (75 with the envelope
       model). function, step, band and
       segment were shortened to the settling that their checks need, backoff runs each state only
       until it settles, within a budget of 130 LO cycles counted rather than timed, and no state for
       a stretch row alone, function and backoff run with trap and a 10 ps cap, and the planted faults
       rerun short benches (cellstates, the model bench)
     - user CPU of every simulator run, sampled by make signoff, and the wall time of each CI run
       (doc/bench-time.md: 46 minutes on commit 991ff11)
   * - R5-1
     - fullscale at ss_hot on the extracted array gives 9.25 dBm against 12.67 dBm at tt. The plate
       swings only from 0.15 V to 2.04 V and is in transition for 68% of the cycle, because N1's gate
       is above 0.9 vdd for only 11.7% of the cycle; the dead time comes from edge-rate skew through
       seven gate stages and grows about three times from ff_cold to ss_hot
     - blocker
     - None in this cell: sizing trades the ss_hot pulse against the overlap at the fast corners.
       The cell's next version makes its dead time once a side, with gate paths of inverters only
     - not yet covered: waits for the cell's next version (pout_peak, de_float_6db and dead_time in
       signoff/pending)
   * - R5-2
     - stress at ff_cold: an ON cell's N2 holds 1.93 V to 2.00 V in every cycle, because N1 turns on
       while P1 still conducts (overlap 2.05% of the cycle). At tt and ss_hot the on_stress figures are
       the transient of cells turning on from OFF, and steady ON cells stay lower
     - major
     - The stress bench prints the turn-on transient and the steady state apart beside on_vmax_v, and
       the pending reasons and failure notes name the overlap. The stress runs that cover every change
       of state show steady ON cells above 1.6 V at tt too when few cells are ON (state B, state C,
       other cells in PRE), not only at full scale. The remedy is the dead time of R5-1
     - stress (on_vmax_v, on_turnon_vmax_v, on_steady_vmax_v); on_stress stays pending
   * - R5-3
     - OFF cells are never measured: at ff_cold N2's gate-drain voltage in an OFF cell reaches 1.76 V
       with the plate at -0.255 V, and the float_stress figure of 1.79 V is the same dip early in PRE
     - blocker
     - The stress bench measures OFF cells in ground mode at the code with the largest swing over
       whole settled cycles, held by the project row off_stress at 1.6 V; the cell's next version
       keeps the OFF plate above vcasn - 1.6 V
     - stress (off_stress, every corner; pending where missed)
   * - R5-4
     - The pending reasons and failure notes named floating cascode midpoints after PRE and a leading
       tank current at state C, which the runs do not show
     - major
     - The reasons of float_stress, array_float_stress, on_stress and dead_time and their failure
       notes are rewritten from the stress runs, each naming its run. No circuit was changed
     - signoff/pending, doc/failures/float-entry-overstress.md, on-cell-overstress.md,
       off-cell-overstress.md
   * - R5-5
     - fullscale at tt draws 67.4 mW from vdd against 44.2 mW from vdd2 (pa_lodrv 19.7 mW, P1 paths
       28.9 mW, N1 paths 18.8 mW); no row fails
     - major
     - None in this cell: the AOI21 and the middle stage leave the LO path in the cell's next
       version, pa_lodrv's oversize is trimmed and gp's wiring shortened
     - not yet covered: waits for the cell's next version (supply_power, fullscale's vdd power)
   * - R5-6
     - function at ss_hot refuses dwell 2 (float code 16), which rings after its load and changes by
       1.37% over its last three cycles, so a row that was met is unmeasured
     - major
     - Float code 16 is held for 7 ns, and every later dwell must still settle to 1% over its last
       three cycles; the PRE dwell's droop is printed on its own (doc/failures/function-pre-dwell.md)
     - function (order_errors, window_spread_pct, every corner)
   * - R5-7
     - step's settling figure starts at the first whole cycle after the 10 ns point, so an envelope
       with 0.539% error at 10 ns reads 0.410%
     - minor
     - The figure includes the cycle that holds the 10 ns point
     - step (settle_pct), a known-answer test that fails under the old rule
   * - R5-8
     - No test runs the post scripts of fullscale, step, function, stress, segment, powerup and band,
       nor the bench module's clk-edge, state and reset helpers
     - minor
     - Known-answer tests for each post script and helper: a factor of 2, a swapped edge, sign or
       column, a missing or garbled input, and unequal values in both orders where a worst is picked
     - pytest (tests/)
   * - R5-9
     - In a fresh clone pytest is missing and README.md names no install step, and `make` runs its
       benches one after another for hours
     - minor
     - One set-up command in README.md, and `make` runs the typical benches in parallel on the
       machine's cores, each in its own run folder
     - README.md, Makefile
   * - R6-1
     - Units shrink with a faster simulator setting but their count does not, so with about 45
       extracted runs a 2-core machine would need more than 150 minutes
     - major
     - The budget is given in CPU-minutes as well as units (doc/bench-time.md); the cell's next
       version must settle within 8 LO cycles of a change of state so that the whole run fits 240
       CPU-minutes
     - not yet covered: the 240 CPU-minutes wait for the cell's next version (doc/bench-time.md)
   * - R6-2
     - The trap comparison looked only at cycle averages, which hide ringing and short peaks
     - major
     - A setting is adopted bench by bench, only where every figure of the bench, peaks and time
       fractions included, agrees at every corner with the gear settings (doc/simulator-settings.md)
     - doc/simulator-settings.md, with its runs
   * - R6-4
     - The stress bench left out the exits from FLOAT, ON to OFF, and ON cells at the largest
       fcount that the trim picks
     - major
     - The stress bench runs every change of state that the decoder makes, each counted in the row of
       the cell's state after it
     - stress (vmax_v, on_vmax_v, off_vmax_v)
   * - R6-3
     - No model row catches a slip in r or the load: in ground mode the output is the ON capacitance
       times a transfer, so both monotonic rows hold for any r, switch resistance or load, and an
       ideal-limit test at r = 0 misses a slip in C_par
     - major
     - The model's planted circuit fault is one of cell weight (b0 drawn as an MSB cell), which
       monotonic_ground catches on the short model bench; the ideal-limit test runs at r = 0 and at
       r = 0.3, and a slip in r or the load shows in the agreement rows
     - fault b0_scaled_as_msb (monotonic_ground); tests/test_model.py; agreement bench
   * - R6-5
     - The plan said that de_float_6db is taken at the trimmed fcount, while backoff interpolates at
       exactly 6 dB below its own peak
     - minor
     - The plan now says what backoff does; the two points differ by at most the trim's step and the
       model's error
     - backoff (de6_fcount_lower) beside the model's trimmed fcount (model bench)
