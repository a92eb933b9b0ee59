"""step: envelope settling after a full-scale code step through the decoder."""

from pauflo.bench import cells_on_under_reset, check_cosim, clock_edge, cpu_seconds, main, table
from pauflo.measure import envelope_settling
from pauflo.waveform import cycle_envelope

F0 = 2.44e9
RESET_RELEASE = 1e-9
EDGE = 1.5e-9


def figures():
    check_cosim()
    data = table("step.txt", ["v(out)", "v(clk)"])
    time = data["time"]
    level = 0.5 * max(data["v(clk)"])
    edge = clock_edge(time, data["v(clk)"], EDGE, level)
    starts, amplitudes = cycle_envelope(time, data["v(out)"], F0)
    settle = envelope_settling(starts, amplitudes, edge, delay=10e-9, final_cycles=5, min_cycles=10)
    reset_on = cells_on_under_reset("step_enables.txt", level, RESET_RELEASE)
    return {"settle_pct": settle[0], "final_v": settle[2], "reset_cells_on": len(reset_on),
            "cpu_s": cpu_seconds()}


if __name__ == "__main__":
    main(figures)
