"""Synthetic run folders for the post scripts' tests: wrdata tables, clocks and enables."""

import math
import re
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"

# the analysis times in cases/rusage.log add up to this
CPU_SECONDS = 3.75


def write_table(path, columns):
    """A table as ngspice's wrdata writes it with wr_singlescale and wr_vecnames."""
    time = np.asarray(columns["time"], dtype=float)
    names = ["time"] + [name for name in columns if name != "time"]
    data = np.column_stack([np.broadcast_to(np.asarray(columns[name], dtype=float), time.shape) for name in names])
    header = " " + "".join(f"{name:<14} " for name in names)
    np.savetxt(path, data, fmt="% .15e", header=header, comments="")


def written(deck, name):
    """Vectors that a deck's wrdata line writes to the table `name`."""
    text = (ROOT / "benches" / deck).read_text()
    found = re.search(rf"^\s*wrdata {re.escape(name)} (.+)$", text, re.MULTILINE)
    assert found, f"{deck} writes no {name}"
    return found.group(1).split()


def uneven_grid(stop, seed=3):
    # steps of 0.5 ps to 4 ps with bursts of 20 fs steps, like ngspice near edges
    rng = np.random.default_rng(seed)
    steps = rng.uniform(0.5e-12, 4e-12, int(stop / 0.5e-12) + 10)
    steps[rng.random(steps.size) < 0.05] = 20e-15
    time = np.concatenate(([0.0], np.cumsum(steps)))
    return np.append(time[time < stop - 1e-13], stop)


def carrier(time, amplitude, frequency, phase=0.3):
    return amplitude * np.sin(2 * math.pi * frequency * time + phase)


def clock(time, rises, vdd=1.2, high=0.45e-9, ramp=50e-12):
    """A clk of pulses whose rising edges cross mid-rail at `rises`, high for `high` and falling after."""
    points = [(0.0, 0.0)]
    for rise in sorted(rises):
        points += [(rise - ramp / 2, 0.0), (rise + ramp / 2, vdd), (rise + ramp / 2 + high, vdd),
                   (rise + 1.5 * ramp + high, 0.0)]
    points.append((max(time[-1], points[-1][0]) + 1e-9, 0.0))
    return np.interp(time, *zip(*points))


def enables(stop, load, early=(), vdd=1.2, step=10e-12):
    """Columns of the decoder's enables: every en rises at `load` and the (kind, cell) pairs in
    `early` are high from the start."""
    from pauflo.bench import CELLS

    time = np.arange(0.0, stop + step / 2, step)
    columns = {"time": time}
    for kind in ("en", "fl"):
        for group, index in CELLS:
            if (kind, f"{group}{index}") in early:
                value = np.full_like(time, vdd)
            elif kind == "en":
                value = np.where(time >= load, vdd, 0.0)
            else:
                value = np.zeros_like(time)
            columns[f"v({kind}_{group}_{index})"] = value
    return columns


def supplies(time, rail_ma=25.0, core_ma=5.0, vdd=1.2, vdd2=1.2, frequency=2.44e9):
    """Supplies that deliver rail_ma and core_ma on average, with a ripple at twice the carrier."""
    ripple = 1 + 0.5 * np.cos(4 * math.pi * frequency * time)
    return {"v(vdd2)": vdd2 + 0 * time, "i(vvdd2)": -rail_ma * 1e-3 * ripple,
            "v(vdd)": vdd + 0 * time, "i(vvdd)": -core_ma * 1e-3 * ripple}


def log(folder, text=None):
    (Path(folder) / "run.log").write_text((CASES / "rusage.log").read_text() if text is None else text)


def garble(path, how):
    """Spoil one row in the middle of a table: a value that is no number, or a value short."""
    lines = Path(path).read_text().splitlines()
    row = len(lines) // 2
    fields = lines[row].split()
    if how == "token":
        fields[-1] = "1.2.3e-9"
    elif how == "short":
        fields = fields[:-1]
    else:
        fields[-1] = "nan"
    lines[row] = "  ".join(fields)
    Path(path).write_text("\n".join(lines) + "\n")
