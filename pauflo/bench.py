"""Shared steps of the benches' post scripts."""

import os
import re
import resource
import sys
import time
from pathlib import Path

from .measure import dbm, drain_efficiency, hd3_dbc, output_power, supply_power
from .waveform import MeasurementError, read_table, settled_window

# Cycles averaged for a figure, and the earliest time a window may start: the enables
# switch at 0.3 ns and the series tank settles in well under 1 ns.
WINDOW_CYCLES = 8
EARLIEST = 2e-9


def run_dir():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasurementError("SIGNOFF_DIR is not set; post scripts run under signoff")
    return Path(folder)


def table(name, required):
    return read_table(run_dir() / name, required=required)


def settled(data, f0, cycles=WINDOW_CYCLES, earliest=EARLIEST):
    """The last whole cycles of a state, which must have settled in output amplitude and rail current."""
    return settled_window(data["time"], data["v(out)"], f0, cycles, earliest=earliest,
                          current=data["i(vvdd2)"], current_tolerance=0.01)


def state(data, f0, cycles=WINDOW_CYCLES, earliest=EARLIEST, load=50.0):
    """Output power, supply powers and HD3 of one settled state."""
    time = data["time"]
    window = settled(data, f0, cycles, earliest)
    pout = output_power(time, data["v(out)"], window, load)
    rail = supply_power(time, data["v(vdd2)"], data["i(vvdd2)"], window)
    core = supply_power(time, data["v(vdd)"], data["i(vvdd)"], window)
    return {
        "pout_dbm": dbm(pout),
        "de_pct": drain_efficiency(pout, rail),
        "pvdd2_mw": rail * 1e3,
        "pvdd_mw": core * 1e3,
        "ptotal_mw": (rail + core) * 1e3,
        "hd3_dbc": hd3_dbc(time, data["v(out)"], window),
    }


# The decks' clk edges are 1 ns apart at their closest and high for 0.45 ns, so a falling edge lies at
# least 0.45 ns from the rising edge that a post script expects.
EDGE_TOLERANCE = 0.1e-9


def clock_edge(time, clock, near, level):
    """Time of the rising clk crossing of level nearest to near, from the simulated clock."""
    above = clock >= level
    rising = [i for i in range(1, len(clock)) if above[i] and not above[i - 1]]
    if not rising:
        raise MeasurementError("the clock never rises")
    times = [time[i - 1] + (level - clock[i - 1]) * (time[i] - time[i - 1]) / (clock[i] - clock[i - 1])
             for i in rising]
    best = min(times, key=lambda t: abs(t - near))
    if abs(best - near) > EDGE_TOLERANCE:
        raise MeasurementError(f"no clk edge near {near:.3g} s")
    return best


# Cells of one array half as the decoder names them, and the time to which the top fixture holds
# reset low (trst) with clk running
CELLS = [("m", index) for index in range(14, -1, -1)] + [("b", 1), ("b", 0)]
RESET_RELEASE = 5e-9


def enable_columns():
    return [f"v({kind}_{group}_{index})" for kind in ("en", "fl") for group, index in CELLS]


def cells_on_under_reset(name, level, release=RESET_RELEASE):
    """Names of the cells whose en or fl enable rises above level while rst_n is held low."""
    data = table(name, enable_columns())
    held = data["time"] <= release
    if held.sum() < 2:
        raise MeasurementError(f"{name} has no samples before reset is released at {release:.3g} s")
    found = []
    for group, index in CELLS:
        enables = [data[f"v({kind}_{group}_{index})"][held] for kind in ("en", "fl")]
        if max(max(enable) for enable in enables) > level:
            found.append(f"{group}{index}")
    return found


def run_log():
    path = run_dir() / "run.log"
    try:
        return path.read_text(errors="replace")
    except OSError as error:
        raise MeasurementError(f"{path}: cannot read ({error.strerror or error})") from None


def check_cosim():
    """Fails the run if ngspice could not load or match a co-simulated block.

    ngspice only prints a message for these and then runs on with the outputs held at zero.
    """
    text = run_log()
    for message in ("failed to load simulation binary", "Cannot open shared library",
                    "mismatched XSPICE/co-simulator", "no entry function"):
        if message in text:
            raise MeasurementError(f"run.log: d_cosim reports '{message}'")


def cpu_seconds():
    """ngspice's analysis time for the deck: the sum of rusage time after each analysis."""
    found = re.findall(r"Total analysis time \(seconds\)\s*=\s*(\S+)", run_log())
    if not found:
        raise MeasurementError("run.log has no 'Total analysis time' line; the deck must run rusage time after each analysis")
    try:
        return sum(float(value) for value in found)
    except ValueError:
        raise MeasurementError(f"run.log: cannot read the analysis times {found}") from None


def command_times(started):
    """User CPU of a command bench with its simulators, and its wall time from started (time.monotonic)."""
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return {"user_cpu_s": os.times().user + children.ru_utime, "wall_s": time.monotonic() - started}


def report(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def main(body):
    """Run a post script body, turning a measurement failure into a non-zero exit."""
    try:
        report(body())
    except MeasurementError as error:
        print(f"measurement failed: {error}", file=sys.stderr)
        sys.exit(1)
