"""function: the output of each dwell through the decoder, and adjacent dwells that do not rise."""

from pauflo.bench import cells_on_under_reset, check_cosim, clock_edge, cpu_seconds, main, table
from pauflo.measure import dbm, order_faults, output_power
from pauflo.waveform import MeasurementError, Window, cycle_coefficients


F0 = 2.44e9
RESET_RELEASE = 1e-9
FIRST_EDGE = 1.5e-9
# clk periods of the dwells. PRE and the first FLOAT period keep the rated 5 ns. Float code 16 rings
# after its load on the drawn array at ss_hot and needs 12 LO cycles to settle to 1%, and held for only
# 6 ns it leaves state C unsettled at the mode switch, so that ground code 27 still rings by 1.4% at
# its end; it is held for 7 ns. The others last 4.5 ns, a clk faster than the datasheet's 200 MHz,
# since the RTL decoder has no timing.
PERIODS = [5e-9, 5e-9, 7e-9] + [4.5e-9] * 6
# float count of the float dwells (F_NOM)
FCOUNT = 36
CYCLES = 3
# Cycle amplitudes of a window must agree to 1%, under the 1.6% rise from code 62 to 63.
SETTLED = 0.01
# Dwell 0 is the PRE period, in which the floated plates are still being pulled into the clamp
# window, so its small output droops (4.4% over its window at ss_hot on the drawn array). It lies
# about 2.5 dB under dwell 1, so its spread is printed on its own and only the later dwells must settle.
PRE_DWELL = 0
# (mode, code) in bench order; state C is float code 63
DWELLS = [(1, 3), (1, 4), (1, 16), (1, 63), (0, 27), (0, 32), (0, 33), (0, 62), (0, 63)]
STATE_C, GROUND_MATCH = 3, 4
FLOAT_MARGIN_DB = 1.0


def figures():
    check_cosim()
    data = table("function.txt", ["v(out)", "v(clk)"])
    time, out = data["time"], data["v(out)"]
    level = 0.5 * max(data["v(clk)"])
    loads = [FIRST_EDGE + sum(PERIODS[:k]) for k in range(len(DWELLS))]
    edges = [clock_edge(time, data["v(clk)"], load, level) for load in loads[1:]]
    ends = edges + [time[-1]]
    found, dwells, spreads = {}, [], []
    for k, ((mode, code), end) in enumerate(zip(DWELLS, ends)):
        window = Window(end - CYCLES / F0, F0, CYCLES)
        if window.start < loads[k]:
            raise MeasurementError(f"dwell {k} is shorter than {CYCLES} cycles")
        power = dbm(output_power(time, out, window))
        found[f"dwell{k}_{'float' if mode else 'ground'}{code}_dbm"] = power
        amplitudes = abs(cycle_coefficients(time, out, window.boundaries(), 1, F0))
        spread = (max(amplitudes) - min(amplitudes)) / amplitudes.mean()
        if k == PRE_DWELL:
            found["pre_spread_pct"] = 100 * spread
        else:
            spreads.append(spread)
            if not spread < SETTLED:
                raise MeasurementError(f"dwell {k} is not settled: cycle amplitude varies by {spread:.3%}")
        dwells.append((mode, power))
    found["window_spread_pct"] = 100 * max(spreads)
    errors = len(order_faults(dwells))

    # Reset is held over a clk edge with a float code applied, so flops that ignore it show here.
    reset_on = cells_on_under_reset("function_enables.txt", level, RESET_RELEASE)
    found["reset_cells_on"] = len(reset_on)
    errors += len(reset_on)

    # State C must beat the same ON cells with the floated ones grounded, or nothing floats.
    state_c = dwells[STATE_C][1]
    ground = dwells[GROUND_MATCH][1]
    found["float_gain_db"] = state_c - ground
    if not state_c >= ground + FLOAT_MARGIN_DB:
        errors += 1
    found["order_errors"] = errors
    found["cpu_s"] = cpu_seconds()
    return found


if __name__ == "__main__":
    main(figures)
