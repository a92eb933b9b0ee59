"""step: envelope settling after a full-scale code step through the decoder."""

from pauflo.bench import clock_edge, cpu_seconds, main, table
from pauflo.measure import envelope_settling
from pauflo.waveform import cycle_envelope

F0 = 2.44e9
EDGE = 7.5e-9


def figures():
    data = table("step.txt", ["v(out)", "v(clk)"])
    time = data["time"]
    edge = clock_edge(time, data["v(clk)"], EDGE, 0.5 * max(data["v(clk)"]))
    starts, amplitudes = cycle_envelope(time, data["v(out)"], F0)
    settle = envelope_settling(starts, amplitudes, edge, delay=10e-9, final_cycles=5, min_cycles=10)
    return {"settle_pct": settle[0], "final_v": settle[2], "cpu_s": cpu_seconds()}


if __name__ == "__main__":
    main(figures)
