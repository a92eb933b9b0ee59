"""The envelope model's measurement code on records and sweeps of known answer, and its decks."""

import csv
import math
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from pauflo import envelope
from pauflo.envelope import F_MIN, F_NOM, K_SW, SIZES, SWEEP_COLUMNS
from pauflo.waveform import MeasurementError, read_table
from tables import write_table

ROOT = Path(__file__).resolve().parents[1]
F0 = envelope.F0
OMEGA = 2 * math.pi * F0
SOURCE = 2 / math.pi * 2.4


def grid(cycles, seed=5):
    # steps of 0.3 ps to 1.2 ps with bursts of 20 fs steps, ending on the last cycle's edge
    stop = cycles / F0
    rng = np.random.default_rng(seed)
    steps = rng.uniform(0.3e-12, 1.2e-12, int(stop / 0.3e-12) + 10)
    steps[rng.random(steps.size) < 0.05] = 20e-15
    time = np.concatenate(([0.0], np.cumsum(steps)))
    return np.append(time[time < stop - 1e-13], stop)


def wave(time, phasor):
    return abs(phasor) * np.cos(OMEGA * time + np.angle(phasor))


def ramp(time, cycles, rise=0.04):
    """1 until the last 8 of `cycles`, then growing by `rise` to the end."""
    start = (cycles - 8) / F0
    return 1 + rise * np.clip((time - start) * F0 / 8, 0, 1)


def series_rc(ohms, farads):
    return complex(ohms, -1 / (OMEGA * farads))


# Switch resistance

@pytest.mark.parametrize("degrees", [-10.0, 40.0, -75.0])
def test_switch_resistance_known_answer(degrees):
    source = SOURCE * np.exp(0.3j)
    current = 0.7e-3 * np.exp(1j * (0.3 + math.radians(degrees)))
    plate = source - current * 180.0
    assert envelope.switch_resistance(complex(plate), complex(current), SOURCE) == pytest.approx(180.0, rel=1e-9)


def test_switch_resistance_without_a_fit_fails():
    with pytest.raises(MeasurementError, match="not below"):
        envelope.switch_resistance(1.6 * np.exp(0.2j), 0.7e-3 + 0j, SOURCE)
    with pytest.raises(MeasurementError, match="no current"):
        envelope.switch_resistance(1.2 + 0j, 0j, SOURCE)


# Idle cells

IDLE = {
    "off_msb": series_rc(108.0, 57.8e-15),
    "off_b1": series_rc(212.0, 29.4e-15),
    "off_b0": series_rc(418.0, 14.9e-15),
    "float_msb": series_rc(170.0, 27.3e-15),
    "float_b1": series_rc(413.0, 14.6e-15),
    "float_b0": series_rc(966.0, 8.1e-15),
}
SWINGS = {"off": 0.5, "float": 1.2}


def write_idle(path, spoil=None):
    time = grid(envelope.IDLE_CYCLES)
    columns = {"time": time}
    for key, impedance in IDLE.items():
        drive = SWINGS[key.split("_")[0]] * np.exp(-0.5j * math.pi)
        columns[f"i(vsense_{key})"] = wave(time, drive / impedance)
    if spoil:
        spoil(columns)
    write_table(path, columns)


def test_idle_impedances_known_answer(tmp_path):
    write_idle(tmp_path / "idle.txt")
    found = envelope.idle_impedances(tmp_path, SWINGS, "idle.txt")
    assert sorted(found) == sorted(IDLE)
    for key, impedance in IDLE.items():
        assert found[key] == pytest.approx(impedance, rel=1e-3), key

    parameters = envelope.idle_parameters(found)
    assert parameters["c_unit_msb"] == pytest.approx(57.8e-15, rel=1e-3, abs=0)
    assert parameters["r_float_b0"] == pytest.approx(966.0, rel=1e-3)


def test_idle_impedances_unsettled_or_missing_fails(tmp_path):
    def unsettled(columns):
        columns["i(vsense_float_b1)"] = columns["i(vsense_float_b1)"] * ramp(columns["time"], envelope.IDLE_CYCLES)

    write_idle(tmp_path / "idle.txt", unsettled)
    with pytest.raises(MeasurementError, match="not settled"):
        envelope.idle_impedances(tmp_path, SWINGS, "idle.txt")

    write_idle(tmp_path / "idle.txt", lambda columns: columns.pop("i(vsense_off_b0)"))
    with pytest.raises(MeasurementError, match="missing"):
        envelope.idle_impedances(tmp_path, SWINGS, "idle.txt")

    with pytest.raises(MeasurementError):
        envelope.idle_impedances(tmp_path, SWINGS, "absent.txt")


def test_idle_parameters_known_answer():
    found = envelope.idle_parameters(IDLE)
    expected = {"msb": (57.8e-15, 27.3e-15, 108.0, 170.0), "b1": (29.4e-15, 14.6e-15, 212.0, 413.0),
                "b0": (14.9e-15, 8.1e-15, 418.0, 966.0)}
    for name, (unit, floated, r_off, r_float) in expected.items():
        assert found[f"c_unit_{name}"] == pytest.approx(unit, rel=1e-12, abs=0)
        assert envelope.series_c(unit, found[f"c_bottom_{name}"]) == pytest.approx(floated, rel=1e-12, abs=0)
        assert found[f"r_off_{name}"] == pytest.approx(r_off, rel=1e-12, abs=0)
        assert found[f"r_float_{name}"] == pytest.approx(r_float, rel=1e-12, abs=0)

    # r = 0.4 puts the bottom plate at 2/3 of C
    assert envelope.idle_parameters({**IDLE, "float_msb": series_rc(170.0, 0.4 * 57.8e-15)})["c_bottom_msb"] == \
        pytest.approx(57.8e-15 * 2 / 3, rel=1e-12, abs=0)


@pytest.mark.parametrize("key, impedance", [
    ("float_b1", series_rc(413.0, 29.4e-15)),
    ("float_b1", series_rc(413.0, 35.0e-15)),
    ("off_msb", complex(108.0, 30.0)),
    ("float_b0", complex(966.0, 250.0)),
    ("off_b0", complex(-5.0, -1 / (OMEGA * 14.9e-15))),
    ("float_msb", complex(170.0, 0.0)),
])
def test_idle_parameters_reject_what_is_no_lossy_capacitor(key, impedance):
    with pytest.raises(MeasurementError):
        envelope.idle_parameters({**IDLE, key: impedance})


# Large-signal cells

# switch resistance, current amplitude and its angle to the source in degrees
ON_CELLS = {"msb": (182.0, 2.8e-3, -10.0), "b1": (380.0, 1.4e-3, 40.0), "b0": (864.0, 0.7e-3, -25.0)}


def on_phasors(name):
    ohms, amplitude, degrees = ON_CELLS[name]
    source = SOURCE * np.exp(0.3j)
    current = amplitude * np.exp(1j * (0.3 + math.radians(degrees)))
    return source - current * ohms, current


def write_on_cells(path, spoil=None):
    time = grid(envelope.CYCLES, seed=6)
    columns = {"time": time, "v(vdd2)": np.full_like(time, 2.4)}
    for name, _, _ in SIZES:
        plate, current = on_phasors(name)
        # the plate's DC and odd harmonics must not enter the fundamental
        columns[f"v(plate_{name})"] = 1.2 + wave(time, plate) + 0.15 * np.cos(3 * OMEGA * time + 0.7)
        columns[f"i(vsense_{name})"] = wave(time, current) + 0.05 * abs(current) * np.cos(3 * OMEGA * time)
    if spoil:
        spoil(columns)
    write_table(path, columns)


def test_large_signal_parameters_known_answer(tmp_path):
    write_on_cells(tmp_path / "cells.txt")
    found = envelope.large_signal_parameters(tmp_path, 2.4, "cells.txt")
    for name, (ohms, _, _) in ON_CELLS.items():
        plate, _ = on_phasors(name)
        assert found[f"r_on_{name}"] == pytest.approx(ohms, rel=1e-3), name
        assert found[f"plate_share_{name}"] == pytest.approx(abs(plate) / SOURCE, rel=1e-4), name


def test_large_signal_parameters_unsettled_or_missing_fails(tmp_path):
    def unsettled(columns):
        columns["i(vsense_b0)"] = columns["i(vsense_b0)"] * ramp(columns["time"], envelope.CYCLES)

    write_on_cells(tmp_path / "cells.txt", unsettled)
    with pytest.raises(MeasurementError, match="not settled"):
        envelope.large_signal_parameters(tmp_path, 2.4, "cells.txt")

    write_on_cells(tmp_path / "cells.txt", lambda columns: columns.pop("v(plate_b1)"))
    with pytest.raises(MeasurementError, match="missing"):
        envelope.large_signal_parameters(tmp_path, 2.4, "cells.txt")


# Shares of the load

NETWORK_L = 1e-9


def network(conductance=0.01, inductance=NETWORK_L, c_node=100e-15):
    """A resistor of 1/conductance between rf_p and rf_n and an inductor from each to ground, with
    cells whose C halves from MSB to b1 to b0, so each has the same RC."""
    unit, r_float, bottom = 57.8e-15, 170.0, 51.3e-15
    through = complex(conductance, 0)
    shunt = 1 / (1j * OMEGA * inductance)
    parameters = {"c_node": c_node}
    for key, value in {"pp": through + shunt, "nn": through + shunt, "pn": -through, "np": -through}.items():
        parameters[f"y_{key}_re"], parameters[f"y_{key}_im"] = value.real, value.imag
    for scale, (name, _, _) in zip((1, 0.5, 0.25), SIZES):
        parameters[f"c_unit_{name}"] = unit * scale
        parameters[f"c_bottom_{name}"] = bottom * scale
        parameters[f"r_float_{name}"] = r_float / scale
    return parameters


def test_state_shares_at_full_scale():
    parameters = network()
    # the differential resistor puts half of it from each node to the midpoint
    node = 1 / (2 * 0.01 + 1 / (1j * OMEGA * NETWORK_L) + 1j * OMEGA * 100e-15)
    assert node.imag > 0

    shares = envelope.state_shares(parameters, 0)
    msb = node * 63 / 4
    assert shares["msb"][0] == pytest.approx(msb.real, rel=1e-12, abs=0)
    assert shares["msb"][1] == pytest.approx(msb.imag / OMEGA, rel=1e-12, abs=0)
    assert shares["b1"][0] == pytest.approx(2 * shares["msb"][0], rel=1e-12, abs=0)
    assert shares["b1"][1] == pytest.approx(2 * shares["msb"][1], rel=1e-12, abs=0)
    assert shares["b0"][0] == pytest.approx(4 * shares["msb"][0], rel=1e-12, abs=0)
    assert shares["b0"][1] == pytest.approx(4 * shares["msb"][1], rel=1e-12, abs=0)


def test_state_shares_in_state_c():
    parameters = network()
    fcount = 37
    floated = envelope.floated_sizes(fcount)
    assert floated == {"msb": 9, "b1": 0, "b0": 1}

    # nine MSB cells and b0 float, each its C in series with its bottom plate and r_float
    admittance = 2 * 0.01 + 1 / (1j * OMEGA * NETWORK_L) + 1j * OMEGA * 100e-15
    for count, name in ((9, "msb"), (1, "b0")):
        floated_c = envelope.series_c(parameters[f"c_unit_{name}"], parameters[f"c_bottom_{name}"])
        admittance += count / complex(parameters[f"r_float_{name}"], -1 / (OMEGA * floated_c))
    share = (1 / admittance) * (63 - fcount) / 4

    shares = envelope.state_shares(parameters, fcount)
    assert shares["msb"][0] == pytest.approx(share.real, rel=1e-12, abs=0)
    assert shares["msb"][1] == pytest.approx(share.imag / OMEGA, rel=1e-12, abs=0)


@pytest.mark.parametrize("conductance", [0.0, -0.004])
def test_state_shares_without_resistance_fail(conductance):
    with pytest.raises(MeasurementError, match="no resistance"):
        envelope.state_shares(network(conductance=conductance), 0)


def test_capacitive_share_becomes_a_capacitor(tmp_path):
    parameters = network(inductance=1.0, c_node=400e-15)
    shares = envelope.state_shares(parameters, 0)
    node = 1 / (2 * 0.01 + 1 / (1j * OMEGA) + 1j * OMEGA * 400e-15)
    farads = -1 / (OMEGA * (node * 63 / 4).imag)
    assert farads > 0

    netlist = tmp_path / "cells.spice"
    netlist.write_text(HIERARCHICAL)
    deck = envelope.large_signal_deck("corner.inc", netlist, shares, LO_LOADS)
    assert f"Cshare_msb tank_msb 0 {farads:.6e}" in deck.splitlines()
    assert shares["msb"][1] == pytest.approx(-farads, rel=1e-9, abs=0)


# Sweep

# binary fractions, so that equal steps are exactly equal and the first code wins a tie
VOLTS_PER_LSB = 0.0625
FLOAT_GAIN = 1.125


def point(amplitude):
    pout = amplitude ** 2 / (2 * envelope.LOAD)
    return {"amplitude_v": amplitude, "phase_deg": 3.0 + amplitude, "pout_w": pout, "pdc_w": 0.7e-3 + 3 * pout,
            "de_pct": 100 * pout / (0.7e-3 + 3 * pout), "share_w": 0.1 * pout, "plate_w": 0.2 * pout,
            "switch_w": 0.3 * pout, "node_v": 0.8 * amplitude}


def sweep():
    """Ground mode one LSB a code, float mode 1.125 LSB a code up to 63 - fcount and flat above."""
    points = {(0, 0, code): point(VOLTS_PER_LSB * code) for code in range(64)}
    for fcount in range(F_MIN, 64):
        for code in range(64):
            points[(1, fcount, code)] = point(FLOAT_GAIN * VOLTS_PER_LSB * min(code, 63 - fcount))
    return points


def rise_at(points, key, lsb):
    """Sets the code above `key` to `lsb` LSB above it."""
    mode, fcount, code = key
    points[(mode, fcount, code + 1)] = point(points[key]["amplitude_v"] + lsb * VOLTS_PER_LSB)


def write_sweep(path, points):
    rows = [",".join(SWEEP_COLUMNS)]
    rows += [",".join([str(mode), str(fcount), str(code)] + [repr(values[name]) for name in SWEEP_COLUMNS[3:]])
             for (mode, fcount, code), values in points.items()]
    Path(path).write_text("\n".join(rows) + "\n")


def test_read_sweep(tmp_path):
    points = sweep()
    write_sweep(tmp_path / "sweep.csv", points)
    assert envelope.read_sweep(tmp_path / "sweep.csv") == points


def spoil_line(text, spoil):
    lines = text.splitlines()
    fields = lines[40].split(",")
    lines[40] = ",".join(spoil(fields))
    return "\n".join(lines) + "\n"


BAD_SWEEPS = {
    "renamed column": lambda text: text.replace("de_pct", "eff_pct", 1),
    "column short": lambda text: text.replace(",node_v", "", 1),
    "no header": lambda text: text.split("\n", 1)[1],
    "empty": lambda text: "",
    "garbled number": lambda text: spoil_line(text, lambda fields: fields[:5] + ["1.2.3e-3"] + fields[6:]),
    "nan": lambda text: spoil_line(text, lambda fields: fields[:7] + ["nan"] + fields[8:]),
    "inf": lambda text: spoil_line(text, lambda fields: fields[:-1] + ["inf"]),
    "short row": lambda text: spoil_line(text, lambda fields: fields[:-1]),
    "long row": lambda text: spoil_line(text, lambda fields: fields + ["1.0"]),
    "fractional code": lambda text: spoil_line(text, lambda fields: fields[:2] + ["17.5"] + fields[3:]),
    "two fields": lambda text: spoil_line(text, lambda fields: fields[:2]),
}


@pytest.mark.parametrize("case", sorted(BAD_SWEEPS))
def test_bad_sweep_fails(tmp_path, case):
    path = tmp_path / "sweep.csv"
    write_sweep(path, sweep())
    path.write_text(BAD_SWEEPS[case](path.read_text()))
    with pytest.raises(MeasurementError):
        envelope.read_sweep(path)


def test_missing_sweep_fails(tmp_path):
    with pytest.raises(MeasurementError):
        envelope.read_sweep(tmp_path / "absent.csv")


@pytest.mark.parametrize("case", ["point missing", "point repeated"])
def test_incomplete_sweep_fails(tmp_path, case):
    path = tmp_path / "sweep.csv"
    write_sweep(path, sweep())
    lines = path.read_text().splitlines()
    if case == "point missing":
        del lines[1000]
    else:
        fields = lines[1000].split(",")
        lines.append(",".join(fields[:3] + ["9.9"] + fields[4:]))
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasurementError):
        envelope.figures(envelope.read_sweep(path))


# Steps and figures

def level_dbm(lsbs):
    return 10 * math.log10((lsbs * VOLTS_PER_LSB) ** 2 / (2 * envelope.LOAD) / 1e-3)


def test_figures_known_answer():
    points = sweep()
    found = envelope.figures(points)

    assert found["step_ground_lsb"] == 1.0
    assert found["step_ground_code"] == 0
    assert found["step_float_lsb"] == FLOAT_GAIN
    assert (found["step_float_code"], found["step_float_fcount"]) == (0, F_MIN)

    # state B is 32 LSB and state C 1.125 * (63 - fcount), so 34 lies 0.17 dB above and 35 0.14 dB below
    assert found["trimmed_fcount"] == 35
    assert found["mode_step_signed_db"] == pytest.approx(20 * math.log10(31.5 / 32), abs=1e-9)
    assert found["mode_step_db"] == pytest.approx(-20 * math.log10(31.5 / 32), abs=1e-9)
    assert found["mode_step_raw_signed_db"] == pytest.approx(20 * math.log10(FLOAT_GAIN * (63 - F_NOM) / 32), abs=1e-9)
    assert found["pout_dbm"] == pytest.approx(level_dbm(63), abs=1e-9)
    assert found["state_b_dbm"] == pytest.approx(level_dbm(32), abs=1e-9)
    assert found["state_c_dbm"] == pytest.approx(level_dbm(31.5), abs=1e-9)
    assert found["de_pct"] == points[(0, 0, 63)]["de_pct"]
    assert found["state_c_de_pct"] == points[(1, 35, 63)]["de_pct"]


def test_falling_step_is_found_and_negative():
    points = sweep()
    rise_at(points, (0, 0, 20), -0.3)
    step, code = envelope.smallest_step(points, 0, 0, VOLTS_PER_LSB)
    assert step == pytest.approx(-0.3, rel=1e-9)
    assert code == 20

    found = envelope.figures(points)
    assert found["step_ground_lsb"] == pytest.approx(-0.3, rel=1e-9)
    assert found["step_ground_code"] == 20


@pytest.mark.parametrize("first, second", [(0.3, 0.6), (0.6, 0.3)])
def test_smallest_ground_step_in_either_order(first, second):
    points = sweep()
    rise_at(points, (0, 0, 10), first)
    rise_at(points, (0, 0, 40), second)
    found = envelope.figures(points)
    assert found["step_ground_lsb"] == pytest.approx(0.3, rel=1e-9)
    assert found["step_ground_code"] == (10 if first < second else 40)


@pytest.mark.parametrize("first, second", [(0.4, 0.7), (0.7, 0.4)])
def test_smallest_float_step_in_either_order(first, second):
    points = sweep()
    rise_at(points, (1, 33, 5), first)
    rise_at(points, (1, 50, 7), second)
    found = envelope.figures(points)
    assert found["step_float_lsb"] == pytest.approx(0.4, rel=1e-9)
    expected = (5, 33) if first < second else (7, 50)
    assert (found["step_float_code"], found["step_float_fcount"]) == expected


def test_exact_zero_steps_are_left_out():
    points = sweep()
    # above 63 - 40 every step is exactly zero, and so is a pair of codes with the same enables
    points[(1, 40, 10)] = dict(points[(1, 40, 9)])
    step, code = envelope.smallest_step(points, 1, 40, VOLTS_PER_LSB)
    assert step == pytest.approx(FLOAT_GAIN, rel=1e-9)
    assert code == 0

    # a rise that is small but not zero is kept
    points[(1, 40, 13)] = point(points[(1, 40, 12)]["amplitude_v"] + 1e-9)
    step, code = envelope.smallest_step(points, 1, 40, VOLTS_PER_LSB)
    assert step == pytest.approx(1e-9 / VOLTS_PER_LSB, rel=1e-6, abs=0)
    assert code == 12

    assert envelope.smallest_step(points, 1, 63, VOLTS_PER_LSB) is None


def test_no_ground_output_fails():
    points = sweep()
    points[(0, 0, 63)] = point(0.0)
    with pytest.raises(MeasurementError, match="no output"):
        envelope.figures(points)


def test_flat_float_mode_fails():
    points = sweep()
    for key in points:
        if key[0] == 1:
            points[key] = point(0.0)
    with pytest.raises(MeasurementError):
        envelope.figures(points)


# Trim

def state_c(levels):
    """A sweep whose state C lies `levels` dB from state B: 0.5 dB a count, crossing between 40 and 41."""
    points = sweep()
    state_b = points[(0, 0, K_SW)]["pout_w"]
    for fcount in range(F_MIN, 64):
        level = levels.get(fcount, 0.5 * (40.5 - fcount))
        points[(1, fcount, 63)]["pout_w"] = state_b * 10 ** (level / 10)
    return points


@pytest.mark.parametrize("above, below, expected", [(0.1, -0.3, 40), (0.3, -0.1, 41)])
def test_trim_takes_the_nearest_neighbour(above, below, expected):
    # 45 lies exactly on state B but past the first count below it
    points = state_c({40: above, 41: below, 45: 0.0, F_NOM: 1.7})
    fcount, step, raw = envelope.trim(points)
    assert fcount == expected
    assert step == pytest.approx(above if expected == 40 else below, abs=1e-9)
    assert raw == pytest.approx(1.7, abs=1e-9)

    found = envelope.figures(points)
    assert found["trimmed_fcount"] == expected
    assert found["mode_step_db"] == pytest.approx(abs(step), abs=1e-9)
    assert found["mode_step_raw_db"] == pytest.approx(1.7, abs=1e-9)


def test_trim_stops_at_the_first_count_below():
    fcount, step, _ = envelope.trim(state_c({40: 0.2, 41: -0.4, 42: -0.01}))
    assert (fcount, step) == (40, pytest.approx(0.2, abs=1e-9))


def test_trim_clamps_at_the_floor():
    points = state_c({fcount: -0.3 - 0.1 * (fcount - F_MIN) for fcount in range(F_MIN, 64)})
    fcount, step, raw = envelope.trim(points)
    assert fcount == F_MIN
    assert step == pytest.approx(-0.3, abs=1e-9)
    assert raw == pytest.approx(-0.3 - 0.1 * (F_NOM - F_MIN), abs=1e-9)

    found = envelope.figures(points)
    assert found["mode_step_db"] == pytest.approx(0.3, abs=1e-9)
    assert found["mode_step_signed_db"] == pytest.approx(-0.3, abs=1e-9)
    assert found["mode_step_raw_db"] == pytest.approx(0.9, abs=1e-9)


@pytest.mark.parametrize("lacking", [F_MIN, 47, 63, "all"])
def test_sweep_lacking_float_counts_fails(lacking):
    points = {key: value for key, value in sweep().items()
              if key[0] == 0 or (lacking != "all" and key[1] != lacking)}
    with pytest.raises(MeasurementError, match="float counts"):
        envelope.trim(points)
    with pytest.raises(MeasurementError, match="float counts"):
        envelope.figures(points)


def test_sweep_below_the_floor_fails():
    points = sweep()
    points.update({(1, F_MIN - 1, code): point(VOLTS_PER_LSB * code) for code in range(64)})
    with pytest.raises(MeasurementError, match="float counts"):
        envelope.trim(points)


# AM-AM and AM-PM file

def test_write_codes(tmp_path):
    points = sweep()
    path = tmp_path / "codes.csv"
    envelope.write_codes(path, points, 35)
    with open(path, newline="") as handle:
        rows = list(csv.reader(handle))

    assert rows[0] == ["mode", "fcount", "code", "amplitude_v", "phase_deg", "pout_dbm", "de_pct"]
    assert len(rows) == 129
    assert [tuple(map(int, row[:3])) for row in rows[1:]] == \
        [(0, 0, code) for code in range(64)] + [(1, 35, code) for code in range(64)]
    for row in rows[1:]:
        values = points[tuple(map(int, row[:3]))]
        assert float(row[3]) == pytest.approx(values["amplitude_v"], rel=1e-6, abs=1e-12)
        assert float(row[4]) == pytest.approx(values["phase_deg"], abs=1e-4)
        assert float(row[6]) == pytest.approx(values["de_pct"], abs=1e-4)
    assert float(rows[64][5]) == pytest.approx(level_dbm(63), abs=1e-4)
    assert float(rows[128][5]) == pytest.approx(level_dbm(31.5), abs=1e-4)
    assert float(rows[100][5]) == pytest.approx(level_dbm(FLOAT_GAIN * 28), abs=1e-4)
    assert rows[1][5] == "-inf"


# Running ngspice

@pytest.fixture
def ngspice(monkeypatch):
    """subprocess.run in envelope replaced by one that returns the given output without ngspice."""
    calls = []

    def install(stdout="", stderr="", returncode=0):
        def run(command, cwd, capture_output, text):
            calls.append((command, Path(cwd)))
            return subprocess.CompletedProcess(command, returncode, stdout, stderr)
        monkeypatch.setattr(envelope.subprocess, "run", run)
        return calls
    return install


def test_run_deck_reads_echoed_figures(tmp_path, ngspice):
    calls = ngspice("Circuit: PAUFLO model: network\np_static = 7.3e-04\n  y_pp_re = 1.246e-02 \n"
                    "Total analysis time (seconds) = 0.05\nNote: x = y\n")
    found = envelope.run_deck(tmp_path, "model_network", "PAUFLO model: network\n.end\n")

    assert found == {"p_static": 7.3e-4, "y_pp_re": 1.246e-2}
    assert calls == [(["ngspice", "-b", "model_network.sp"], tmp_path)]
    assert (tmp_path / "model_network.sp").read_text() == "PAUFLO model: network\n.end\n"
    assert "p_static" in (tmp_path / "model_network.log").read_text()


@pytest.mark.parametrize("stdout, stderr, returncode", [
    ("p_static = 7.3e-04\n", "", 1),
    ("Error: unknown subckt: pa_cell_b1\np_static = 7.3e-04\n", "", 0),
    ("p_static = 7.3e-04\n", "Timestep too small; time = 1e-9\n", 0),
    ("p_static = 7.3e-04x\n", "", 0),
])
def test_run_deck_failures(tmp_path, ngspice, stdout, stderr, returncode):
    ngspice(stdout, stderr, returncode)
    with pytest.raises(MeasurementError):
        envelope.run_deck(tmp_path, "model_network", "PAUFLO model: network\n.end\n")


def test_need():
    found = {"array_p_re": 1.0, "array_p_im": 2.0, "lo_an_f": 3.0}
    assert envelope.need(found, ["array_p_im", "array_p_re"], "the array deck") == [2.0, 1.0]
    with pytest.raises(MeasurementError, match="array_n_im"):
        envelope.need(found, ["array_p_re", "array_n_im"], "the array deck")


# Array and LO loads

ARRAY = {"lo_an_f": 410e-15, "lo_ap_f": 520e-15, "lo_bn_f": 430e-15, "lo_bp_f": 540e-15}
CELLS_LO = {"cells_lo_n_f": 60e-15, "cells_lo_p_f": 90e-15}


def test_rest_of_lo_load():
    loads = envelope.rest_of_lo_load(ARRAY, CELLS_LO)
    assert loads == pytest.approx({"an": 350e-15, "ap": 430e-15, "bn": 370e-15, "bp": 450e-15}, rel=1e-12, abs=0)


@pytest.mark.parametrize("cells", [
    {"cells_lo_n_f": 410e-15, "cells_lo_p_f": 90e-15},
    {"cells_lo_n_f": 60e-15, "cells_lo_p_f": 600e-15},
    {"cells_lo_n_f": 0.0, "cells_lo_p_f": 90e-15},
    {"cells_lo_n_f": 60e-15},
])
def test_rest_of_lo_load_fails(cells):
    with pytest.raises(MeasurementError):
        envelope.rest_of_lo_load(ARRAY, cells)


def test_node_capacitance():
    parameters = {}
    for scale, (name, _, _) in zip((1, 0.5, 0.25), SIZES):
        parameters[f"c_unit_{name}"] = 57.8e-15 * scale
        parameters[f"r_off_{name}"] = 108.0 / scale
    cells = sum((15 if name == "msb" else 1) / series_rc(parameters[f"r_off_{name}"], parameters[f"c_unit_{name}"])
                for name, _, _ in SIZES)
    found = {}
    for side, c_node in (("p", 90e-15), ("n", 100e-15)):
        admittance = cells + 1j * OMEGA * c_node
        found[f"array_{side}_re"], found[f"array_{side}_im"] = admittance.real, admittance.imag
    assert envelope.node_capacitance(found, parameters) == pytest.approx(95e-15, rel=1e-9, abs=0)

    del found["array_n_im"]
    with pytest.raises(MeasurementError):
        envelope.node_capacitance(found, parameters)


# Decks

FLATTENED = """\
.subckt pa_cell rf plate lon lop en fl vcasn vcasp vpb vdd vdd2 vss
Xlh_p h hb vdd2 vdd2 sg13_lv_pmos w=0.5u l=0.13u ng=1
.ends pa_cell
.subckt pa_cell_b1 rf plate lon lop en fl vcasn vcasp vpb vdd vdd2 vss
Xx0_lh_p x0_h x0_hb vdd2 vdd2 sg13_lv_pmos w=0.5u l=0.13u ng=1
Xx0_lq_p x0_q x0_qb vdd2 vdd2 sg13_lv_pmos w=0.5u l=0.13u ng=1
.ends pa_cell_b1
.subckt pa_cell_b0 rf plate lon lop en fl vcasn vcasp vpb vdd vdd2 vss
Xx0_lh_p x0_h x0_hb vdd2 vdd2 sg13_lv_pmos w=0.5u l=0.13u ng=1
.ends pa_cell_b0
"""
HIERARCHICAL = """\
.subckt pa_cell rf plate lon lop en fl vcasn vcasp vpb vdd vdd2 vss units=4
Xlh_p h hb vdd2 vdd2 sg13_lv_pmos w=0.5u l=0.13u ng=1
.ends pa_cell
.subckt pa_cell_b1 rf plate lon lop en fl vcasn vcasp vpb vdd vdd2 vss
X0 rf plate lon lop en fl vcasn vcasp vpb vdd vdd2 vss pa_cell units=2
.ends pa_cell_b1
.SUBCKT pa_cell_b0 rf plate lon lop en fl vcasn vcasp vpb vdd vdd2 vss
X0 rf plate lon lop en fl vcasn vcasp vpb vdd vdd2 vss pa_cell units=1
.ENDS pa_cell_b0
"""
# b1 flattened and b0 not, so each cell's own body must decide
MIXED = FLATTENED.split(".subckt pa_cell_b0")[0] + HIERARCHICAL.split(".ends pa_cell_b1\n")[1]
LO_LOADS = {"an": 350e-15, "ap": 430e-15, "bn": 370e-15, "bp": 450e-15}


@pytest.mark.parametrize("text, expected", [
    (FLATTENED, ("", "x0_", "x0_")),
    (HIERARCHICAL, ("", "x0.", "x0.")),
    (MIXED, ("", "x0_", "x0.")),
])
def test_latch_prefix(text, expected):
    assert tuple(envelope.latch_prefix(text, subckt) for _, subckt, _ in SIZES) == expected


def test_latch_prefix_of_the_drawn_cells():
    text = "".join((ROOT / "circuits" / f"{subckt}.spice").read_text() for _, subckt, _ in SIZES)
    assert [envelope.latch_prefix(text, subckt) for _, subckt, _ in SIZES] == ["", "x0.", "x0."]


def test_latch_prefix_of_a_missing_cell_fails():
    with pytest.raises(MeasurementError, match="pa_cell_b0"):
        envelope.latch_prefix(FLATTENED.split(".subckt pa_cell_b0")[0], "pa_cell_b0")


def subckt_ports():
    ports = {}
    for path in (ROOT / "circuits").glob("*.spice"):
        for line in path.read_text().splitlines():
            fields = line.split()
            if fields and fields[0].lower() == ".subckt":
                ports[fields[1]] = len([field for field in fields[2:] if "=" not in field])
    return ports


def check_deck(text, header, netlist, subckts):
    lines = text.splitlines()
    assert lines[0].startswith("PAUFLO model:")
    assert f".include {header}" in lines
    assert f".include {netlist}" in lines
    assert lines[-1] == ".end"

    ports = subckt_ports()
    instances = [line.split() for line in lines if line[:1] == "X"]
    for subckt in subckts:
        assert any(fields[-1] == subckt for fields in instances), subckt
    for fields in instances:
        if fields[-1] in ports:
            assert len(fields) - 2 == ports[fields[-1]], " ".join(fields)
    return lines


def echoed(lines):
    return [match.group(1) for line in lines if (match := re.match(r'echo "(\w+) = ', line))]


def stop_time(lines):
    stop, = [float(line.split()[2]) for line in lines if line.startswith("tran ")]
    return stop


def test_network_deck():
    lines = check_deck(envelope.network_deck("corner.inc", "cells.spice"), "corner.inc", "cells.spice",
                       [subckt for _, subckt, _ in SIZES] + ["balun", "pa_bias"])
    names = echoed(lines)
    needed = ["p_static"] + [f"{kind}_{part}" for kind in ("y_pp", "y_pn", "y_np", "y_nn", "h_p", "h_n")
                             for part in ("re", "im")] + ["cells_lo_n_f", "cells_lo_p_f"]
    assert sorted(names) == sorted(needed)

    # y_{port}{drive} is the current at port per volt at drive, so it comes from the source at that port
    # of the network copy whose drive port carries the AC source
    sources = {line.split()[0].lower(): line.split() for line in lines if line.startswith("Vdrive_")}
    networks = {line.split()[3]: line.split()[1:3] for line in lines if line.startswith("Xnet")}
    probe = None
    for line in lines:
        if match := re.match(r"let y = -i\((\w+)\)", line):
            probe = match.group(1)
        if match := re.match(r'echo "y_(\w)(\w)_re', line):
            port, drive = match.groups()
            node = sources[probe][1]
            copy = next(nodes for nodes in networks.values() if node in nodes)
            assert copy.index(node) == "pn".index(port), line
            driven = next(fields for fields in sources.values() if fields[1] in copy and fields[-1] == "1")
            assert copy.index(driven[1]) == "pn".index(drive), line


def test_idle_deck(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(FLATTENED)
    text = envelope.idle_deck("corner.inc", netlist, SWINGS, "idle.txt")
    lines = check_deck(text, "corner.inc", netlist, [subckt for _, subckt, _ in SIZES])

    assert stop_time(lines) == pytest.approx(envelope.IDLE_CYCLES / F0, rel=1e-6, abs=0)
    record, = [line.split() for line in lines if line.startswith("wrdata")]
    assert record[1] == "idle.txt"
    assert sorted(record[2:]) == sorted(f"i(vsense_{key})" for key in IDLE)

    assert "Vdrive_off_b1 drive_off_b1 0 sin(0 0.5 {f0})" in lines
    assert "Vdrive_float_b1 drive_float_b1 0 sin(0 1.2 {f0})" in lines
    # both states hold the on latch low, and only FLOAT releases the hold latch
    assert ".ic v(xoff_b1.x0_h)={vdd} v(xoff_b1.x0_hb)={vdd2} v(xoff_b1.x0_q)={vdd2} v(xoff_b1.x0_qb)={vdd}" in lines
    assert ".ic v(xfloat_msb.h)={vdd} v(xfloat_msb.hb)={vdd2} v(xfloat_msb.q)={vdd} v(xfloat_msb.qb)={vdd2}" in lines
    assert ".ic v(plate_float_b0)={vdd}" in lines
    assert ".ic v(plate_off_b0)={vdd}" not in lines
    assert any(line.startswith("Xfloat_b0 rf_float_b0 plate_float_b0 low low low high ") for line in lines)
    assert any(line.startswith("Xoff_b0 rf_off_b0 plate_off_b0 low low low low ") for line in lines)


def test_idle_deck_needs_the_cells(tmp_path):
    with pytest.raises(MeasurementError):
        envelope.idle_deck("corner.inc", tmp_path / "absent.spice")


def test_large_signal_deck(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(HIERARCHICAL)
    shares = {"msb": (892.0, 2.89e-8), "b1": (1754.0, 5.68e-8), "b0": (3461.0, -2.5e-13)}
    text = envelope.large_signal_deck("corner.inc", netlist, shares, LO_LOADS)
    lines = check_deck(text, "corner.inc", netlist, [subckt for _, subckt, _ in SIZES] + ["pa_lodrv", "pa_bias"])

    # run_until_settled drives the deck, and records what large_signal_parameters reads
    assert not any(line.startswith((".control", "tran", "wrdata")) for line in lines)
    assert sorted(envelope.LARGE_SIGNAL_RECORD) == sorted(["v(vdd2)"] + [f"{kind}_{name})" for name, _, _ in SIZES
                                                                        for kind in ("v(plate", "i(vsense")])

    assert "Rshare_msb load_msb tank_msb 8.920000e+02" in lines
    assert "Lshare_msb tank_msb 0 2.890000e-08" in lines
    assert "Lshare_b1 tank_b1 0 5.680000e-08" in lines
    assert "Cshare_b0 tank_b0 0 2.500000e-13" in lines
    assert not any(line.startswith(("Cshare_msb", "Lshare_b0")) for line in lines)
    for phase, farads in LO_LOADS.items():
        assert f"Clo_{phase} lo_{phase} 0 {farads:.4e}" in lines
    assert ".ic v(xb1.x0.h)={vdd} v(xb1.x0.hb)={vdd2} v(xb1.x0.q)={vdd2} v(xb1.x0.qb)={vdd}" in lines
    assert ".ic v(xmsb.h)={vdd} v(xmsb.hb)={vdd2} v(xmsb.q)={vdd2} v(xmsb.qb)={vdd}" in lines


def test_array_deck():
    lines = check_deck(envelope.array_deck("corner.inc", "array.spice"), "corner.inc", "array.spice", ["pa_array"])
    dut, = [line.split() for line in lines if line.startswith("Xdut ")]
    assert dut[7:41] == ["off"] * 34
    assert sorted(echoed(lines)) == sorted([f"array_{side}_{part}" for side in ("p", "n") for part in ("re", "im")]
                                           + [f"lo_{phase}_f" for phase in ("an", "ap", "bn", "bp")])


# run_until_settled on a small deck whose currents are sines: one that settles, one that grows

def sine_deck(damping):
    """Each cell's current a sine at the carrier whose start fades by damping (1/s), or grows if negative."""
    lines = ["PAUFLO model: sines standing for the cells", ".param f0=2.44e9", "Vrail vdd2 0 2.4"]
    for name, _, _ in SIZES:
        lines += [f"Vplate_{name} plate_{name} 0 sin(0 1.2 2.44e9)",
                  f"Vsteady_{name} steady_{name} 0 sin(0 1 2.44e9)",
                  f"Vstart_{name} start_{name} steady_{name} sin(0 0.5 2.44e9 0 {damping})",
                  f"Vsense_{name} start_{name} load_{name} 0",
                  f"Rload_{name} load_{name} 0 1k"]
    return "\n".join(lines + [".end"]) + "\n"


def test_run_until_settled_stops_once_every_cell_settles(tmp_path, capsys):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice must be on PATH for this test")
    envelope.run_until_settled(tmp_path, "sines", sine_deck(1e9), "sines.txt")
    data = read_table(tmp_path / "sines.txt", envelope.LARGE_SIGNAL_RECORD)
    cycles = round(data["time"][-1] * F0)
    assert envelope.FIRST_CYCLE <= cycles < envelope.CYCLES
    assert f"settled after {cycles} LO cycles" in capsys.readouterr().err


def test_run_until_settled_fails_on_a_growing_current(tmp_path):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice must be on PATH for this test")
    with pytest.raises(MeasurementError, match="not settled in 40 LO cycles"):
        envelope.run_until_settled(tmp_path, "sines", sine_deck(-5e7), "sines.txt")
