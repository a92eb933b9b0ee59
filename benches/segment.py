"""segment: output rise from code 3 to code 4, in LSBs of this sample's own mean step."""

from pauflo.bench import cpu_seconds, main, table
from pauflo.measure import output_power
from pauflo.waveform import MeasurementError, settled_window

F0 = 2.44e9


def amplitude(code):
    data = table(f"segment_{code}.txt", ["v(out)"])
    window = settled_window(data["time"], data["v(out)"], F0, 8, earliest=2e-9)
    return (2 * 50 * output_power(data["time"], data["v(out)"], window)) ** 0.5


def figures():
    three, four = amplitude(3), amplitude(4)
    lsb = (three + four) / 7
    if not lsb > 0:
        raise MeasurementError("no output at codes 3 and 4")
    return {"step_lsb": (four - three) / lsb, "code3_mv": three * 1e3, "code4_mv": four * 1e3,
            "cpu_s": cpu_seconds()}


if __name__ == "__main__":
    main(figures)
