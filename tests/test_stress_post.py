"""The stress post script on made-up records of two cells whose worst device voltages are known."""

import math
import shutil
from pathlib import Path

import numpy as np
import pytest

import benches.stress as stress
from pauflo.waveform import MeasurementError

CASES = Path(__file__).resolve().parent / "cases"
F0 = 2.44e9
STEP = 1e-12
STOP = 12e-9

# Cell m1 turns on, enters PRE, floats and turns off; cell m0 stays ON from 1 ns
STATES = {"m1": [(0.0, "OFF"), (1.0, "ON"), (5.0, "PRE"), (7.0, "FLOAT"), (9.0, "OFF")],
          "m0": [(0.0, "OFF"), (1.0, "ON")]}

# Dips of N2's midpoint a in m1 and rises of P2's midpoint b in m0 (ns, volts above the 1 V rest),
# one in each span that the script tells apart
BUMPS = {"m1": {2.0: 1.5, 4.2: 1.3, 8.0: 1.7, 10.0: 1.65, 11.5: 1.68},
         "m0": {1.5: 1.2, 8.5: 1.45, 10.5: 1.35}}


def gate(time, cell):
    """N1's gate: high in OFF, switching at the LO in ON, low in PRE and FLOAT."""
    switching = np.where(np.sin(2 * math.pi * F0 * (time - 1e-9)) < 0, 1.2, 0.0)
    if cell == "m0":
        return np.where(time < 1e-9, 1.2, switching)
    return np.select([time < 1e-9, time < 5e-9, time < 9e-9], [1.2, switching, 0.0], 1.2)


def pulses(time, bumps):
    shape = np.zeros_like(time)
    for centre, height in bumps.items():
        shape = np.maximum(shape, height * np.clip(1 - np.abs(time - centre * 1e-9) / 5e-12, 0, None))
    return shape


def columns(bumps=BUMPS, scale=1.0):
    time = np.arange(round(STOP / STEP) + 1) * STEP
    rest = np.ones_like(time)
    found = {"time": time, "v(out)": 0.5 * np.sin(2 * math.pi * F0 * time),
             "v(vcasn)": 0.9 * rest, "v(vcasp)": rest, "v(vdd2)": rest}
    for cell in ("m1", "m0"):
        found[f"v(xdut.xmp{cell[1:]}.gn)"] = gate(time, cell)
        found[f"v(xdut.pl_mp{cell[1:]})"] = rest
        dips = pulses(time, bumps[cell]) if cell == "m1" else 0
        rises = pulses(time, bumps[cell]) if cell == "m0" else 0
        found[f"v(xdut.xmp{cell[1:]}.a)"] = rest - dips
        found[f"v(xdut.xmp{cell[1:]}.b)"] = rest + rises
    return {name: values if name in ("time", "v(out)") or name.endswith(".gn)") else values * scale
            for name, values in found.items()}


def write(folder, found):
    names = list(found)
    rows = np.column_stack([found[name] for name in names])
    lines = [" ".join(f"{name:>15}" for name in names)]
    lines += [" ".join(f"{value:15.7e}" for value in row) for row in rows]
    (folder / "stress.txt").write_text("\n".join(lines) + "\n")


@pytest.fixture
def run(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(stress, "CELL", CASES / "stress_cell.spice")
    monkeypatch.setattr(stress, "SIDES", "p")
    monkeypatch.setattr(stress, "RECORDED", ("m1", "m0"))
    monkeypatch.setattr(stress, "states", lambda: STATES)
    monkeypatch.setattr(stress, "STOP_NS", 12.0)
    monkeypatch.setattr(stress, "FULL_SCALE", (1.0, 5.0))
    monkeypatch.setattr(stress, "STATE_C_MIN", (7.0, 9.0))
    monkeypatch.setattr(stress, "STATE_C_LARGEST", (9.0, 12.0))
    monkeypatch.setattr(stress, "OFF_SETTLED", ("m1", 9.5, 4))
    monkeypatch.setattr(stress, "cpu_seconds", lambda: 1.0)

    def measure(found):
        write(tmp_path, found)
        return stress.figures()
    return measure


KNOWN = {"vmax_v": 1.7, "off_vmax_v": 1.68, "off_settled_vmax_v": 1.65, "on_vmax_v": 1.5,
         "on_turnon_vmax_v": 1.5, "on_steady_vmax_v": 1.45, "on_full_vmax_v": 1.5, "on_state_c_vmax_v": 1.45,
         "on_state_c_largest_vmax_v": 1.35}


def test_known_answers(run, capsys):
    found = run(columns())
    for name, volts in KNOWN.items():
        assert found[name] == pytest.approx(volts, abs=1e-6), name
    assert found["plate_min_v"] == found["plate_max_v"] == pytest.approx(1.0)
    printed = capsys.readouterr().out
    assert "# worst floating: 1.700 V, xdut.xmp1.XN2 ds at 8.000 ns (cell m1 side p)" in printed
    assert "# worst ON at state C with F_MIN: 1.450 V, xdut.xmp0.XP2 gs at 8.500 ns (cell m0 side p)" in printed


def test_twice_the_voltages_give_twice_the_figures(run):
    found = run(columns(scale=2.0))
    for name, volts in KNOWN.items():
        assert found[name] == pytest.approx(2 * volts, abs=1e-6), name


def test_sign_of_every_node_swapped_gives_the_same_figures(run):
    found = run(columns(scale=-1.0))
    for name, volts in KNOWN.items():
        assert found[name] == pytest.approx(volts, abs=1e-6), name


def test_steady_state_above_turn_on(run):
    bumps = {"m1": {**BUMPS["m1"], 4.2: 1.55}, "m0": BUMPS["m0"]}
    found = run(columns(bumps))
    assert found["on_steady_vmax_v"] == pytest.approx(1.55)
    assert found["on_turnon_vmax_v"] == pytest.approx(1.5)
    assert found["on_vmax_v"] == pytest.approx(1.55)


def test_turn_on_above_steady_state(run):
    bumps = {"m1": {**BUMPS["m1"], 4.2: 1.0}, "m0": {**BUMPS["m0"], 8.5: 1.1, 10.5: 1.0}}
    found = run(columns(bumps))
    assert found["on_turnon_vmax_v"] == pytest.approx(1.5)
    assert found["on_steady_vmax_v"] == pytest.approx(1.1)
    assert found["on_vmax_v"] == pytest.approx(1.5)


def test_floated_peak_below_off_peak(run):
    bumps = {"m1": {**BUMPS["m1"], 8.0: 1.6}, "m0": BUMPS["m0"]}
    found = run(columns(bumps))
    assert found["vmax_v"] == pytest.approx(1.6)
    assert found["off_vmax_v"] == pytest.approx(1.68)


def test_swapped_gate_columns_fail(run):
    found = columns()
    found["v(xdut.xmp1.gn)"], found["v(xdut.xmp0.gn)"] = found["v(xdut.xmp0.gn)"], found["v(xdut.xmp1.gn)"]
    with pytest.raises(MeasurementError, match="N1's gate"):
        run(found)


def test_inverted_gate_fails(run):
    found = columns()
    found["v(xdut.xmp1.gn)"] = 1.2 - found["v(xdut.xmp1.gn)"]
    with pytest.raises(MeasurementError, match="N1's gate"):
        run(found)


def test_missing_column_fails(run):
    found = columns()
    del found["v(xdut.xmp1.a)"]
    with pytest.raises(MeasurementError, match="xdut.xmp1.a"):
        run(found)


def test_short_run_fails(run):
    found = {name: values[: len(values) // 2] for name, values in columns().items()}
    with pytest.raises(MeasurementError, match="ends at"):
        run(found)


def test_garbled_file_fails(run, tmp_path):
    shutil.copy(CASES / "stress_garbled.txt", tmp_path / "stress.txt")
    with pytest.raises(MeasurementError):
        stress.figures()
