"""step: envelope settling after a full-scale code step through the decoder."""

from pauflo.bench import cpu_seconds, main, table
from pauflo.measure import envelope_settling
from pauflo.waveform import MeasurementError, cycle_envelope

F0 = 2.44e9
EDGE = 7.5e-9


def clock_edge(time, clock, near, level):
    """Time of the rising clk crossing of level nearest to near, from the simulated clock."""
    above = clock >= level
    rising = [i for i in range(1, len(clock)) if above[i] and not above[i - 1]]
    if not rising:
        raise MeasurementError("the clock never rises")
    times = [time[i - 1] + (level - clock[i - 1]) * (time[i] - time[i - 1]) / (clock[i] - clock[i - 1])
             for i in rising]
    best = min(times, key=lambda t: abs(t - near))
    if abs(best - near) > 0.5e-9:
        raise MeasurementError(f"no clk edge near {near:.3g} s")
    return best


def figures():
    data = table("step.txt", ["v(out)", "v(clk)"])
    time = data["time"]
    edge = clock_edge(time, data["v(clk)"], EDGE, 0.5 * max(data["v(clk)"]))
    starts, amplitudes = cycle_envelope(time, data["v(out)"], F0)
    settle = envelope_settling(starts, amplitudes, edge, delay=10e-9, final_cycles=8, min_cycles=18)
    return {"settle_pct": settle[0], "final_v": settle[2], "cpu_s": cpu_seconds()}


main(figures)
