import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from pauflo.waveform import (MeasurementError, Window, cycle_envelope, harmonic, read_table,
                             settled_window, window_mean)

F0 = 2.44e9
PERIOD = 1 / F0


def uneven_grid(stop, seed=1):
    # Random steps of 0.2 to 3 ps with bursts of 20 fs steps, like ngspice near edges
    rng = np.random.default_rng(seed)
    steps = rng.uniform(0.2e-12, 3e-12, int(stop / 1e-12) + 10)
    steps[rng.random(steps.size) < 0.05] = 20e-15
    time = np.concatenate(([0.0], np.cumsum(steps)))
    return time[time <= stop]


GOOD_TABLE = """\
 time           v(a)           v(b)           i(v1)         
 0.0000000e+00  0.0000000e+00  0.0000000e+00  0.0000000e+00 
 1.0000000e-13  6.2831849e-04  3.1415924e-04 -6.2831849e-06 
 2.0000000e-13  1.2566367e-03  6.2831837e-04 -1.2566367e-05 
 4.0000000e-13  2.5132715e-03  1.2566357e-03 -2.5132715e-05 
"""


# Table reading

def test_read_table(tmp_path):
    path = tmp_path / "good.txt"
    path.write_text(GOOD_TABLE)
    table = read_table(path, required=("V(A)", "i(v1)"))

    assert list(table) == ["time", "v(a)", "v(b)", "i(v1)"]
    assert table["TIME"][-1] == 4e-13
    assert table["I(V1)"][1] == -6.2831849e-06
    assert "v(B)" in table


def garble(text, row, column, value):
    lines = text.splitlines()
    fields = lines[row].split()
    fields[column] = value
    lines[row] = "  ".join(fields)
    return "\n".join(lines) + "\n"


BAD_TABLES = {
    "empty": "",
    "blank": "\n  \n",
    "header only": GOOD_TABLE.splitlines()[0] + "\n",
    "no time": GOOD_TABLE.replace("time", "tick"),
    "no header": "\n".join(GOOD_TABLE.splitlines()[1:]),
    "text": garble(GOOD_TABLE, 2, 2, "abc"),
    "truncated row": "\n".join(GOOD_TABLE.splitlines()[:-1]) + "\n 4.0000000e-13  2.5132715e-03\n",
    "cut number": GOOD_TABLE.rstrip()[:-3] + "\n",
    "nan": garble(GOOD_TABLE, 3, 1, "nan"),
    "inf": garble(GOOD_TABLE, 3, 3, "-inf"),
    "time repeats": garble(GOOD_TABLE, 3, 0, "1.0000000e-13"),
    "time falls": garble(GOOD_TABLE, 4, 0, "1.5000000e-13"),
    "repeated name": GOOD_TABLE.replace("v(b)", "v(a)"),
}


@pytest.mark.parametrize("case", sorted(BAD_TABLES))
def test_bad_table_raises(tmp_path, case):
    path = tmp_path / "bad.txt"
    path.write_text(BAD_TABLES[case])
    with pytest.raises(MeasurementError):
        read_table(path)


def test_missing_file_or_vector_raises(tmp_path):
    with pytest.raises(MeasurementError):
        read_table(tmp_path / "absent.txt")

    path = tmp_path / "good.txt"
    path.write_text(GOOD_TABLE)
    with pytest.raises(MeasurementError, match="v\\(out\\)"):
        read_table(path, required=("v(a)", "v(out)"))



def test_extracted_probe_names(tmp_path):
    # an extracted flat cell names v(xdut.xmp7.gn) as v(xdut.xmp7_gn); plain top-level nets keep theirs
    path = tmp_path / "extracted.txt"
    path.write_text(" time v(xdut.xmp7_gn) v(xdut.pl_mp7)\n 0 0.5 1.0\n 1e-12 0.6 1.1\n")
    table = read_table(path, required=("v(xdut.xmp7.gn)", "v(xdut.pl_mp7)"))
    assert table["v(xdut.xmp7.gn)"][1] == pytest.approx(0.6)
    assert table["v(xdut.pl_mp7)"][0] == pytest.approx(1.0)
    with pytest.raises(MeasurementError, match="xmp7.gpp"):
        read_table(path, required=("v(xdut.xmp7.gpp)",))
    with pytest.raises(MeasurementError):
        read_table(path, required=("v(xdut.xmp8.gn)",))


# Whole-cycle harmonics

def test_harmonic_on_uneven_grid():
    time = uneven_grid(12e-9)
    signal = 0.3 + 1.7 * np.cos(2 * math.pi * F0 * time + 0.4) + 0.2 * np.sin(2 * math.pi * 2 * F0 * time)
    window = Window(3 * PERIOD, F0, 20)

    assert harmonic(time, signal, window) == pytest.approx(1.7 * np.exp(0.4j), abs=2e-4)
    assert harmonic(time, signal, window, 2) == pytest.approx(-0.2j, abs=2e-4)
    assert window_mean(time, signal, window) == pytest.approx(0.3, abs=1e-5)

    # The bursts of short steps would bias a plain average of the samples
    inside = (time >= window.start) & (time < window.stop)
    assert abs(np.mean(signal[inside]) - 0.3) > 1e-3


def test_window_must_be_whole_cycles():
    assert Window.between(1e-9, 1e-9 + 20 * PERIOD, F0).cycles == 20
    with pytest.raises(MeasurementError):
        Window.between(1e-9, 1e-9 + 20.5 * PERIOD, F0)
    with pytest.raises(MeasurementError):
        Window(1e-9, F0, 20.5)
    with pytest.raises(MeasurementError):
        Window(1e-9, F0, 0)


def test_window_outside_record_raises():
    time = uneven_grid(5e-9)
    signal = np.sin(2 * math.pi * F0 * time)
    with pytest.raises(MeasurementError):
        harmonic(time, signal, Window(0.0, F0, 20))


# Envelope and settled window

def test_cycle_envelope_follows_steps():
    reference = 0.25 * PERIOD
    levels = np.array([0.2, 0.5, 0.9, 1.0, 0.7, 0.7])
    time = uneven_grid(reference + 6.5 * PERIOD)
    cycle = np.clip(np.floor((time - reference) * F0), 0, levels.size - 1).astype(int)
    signal = levels[cycle] * np.sin(2 * math.pi * F0 * (time - reference))

    starts, amplitudes = cycle_envelope(time, signal, F0, reference)
    assert starts == pytest.approx(reference + np.arange(6) * PERIOD)
    assert amplitudes == pytest.approx(levels, abs=2e-3)


def startup(stop, tau=1e-9, amplitude=0.8):
    time = uneven_grid(stop)
    return time, amplitude * (1 - np.exp(-time / tau)) * np.sin(2 * math.pi * F0 * time)


def test_settled_window_leaves_out_startup():
    time, signal = startup(30e-9)
    window = settled_window(time, signal, F0, 20, earliest=10e-9)

    assert window.stop <= time[-1]
    assert window.stop > time[-1] - PERIOD
    assert abs(harmonic(time, signal, window)) == pytest.approx(0.8, rel=2e-4)


def test_unsettled_or_short_record_raises():
    time, signal = startup(12e-9)
    with pytest.raises(MeasurementError, match="not settled"):
        settled_window(time, signal, F0, 20)

    time, signal = startup(6e-9)
    with pytest.raises(MeasurementError, match="too short"):
        settled_window(time, signal, F0, 20)

    time, signal = startup(30e-9)
    with pytest.raises(MeasurementError, match="before"):
        settled_window(time, signal, F0, 20, earliest=25e-9)


def test_settled_window_checks_supply_current():
    time, signal = startup(30e-9)
    drooping = -0.02 * (1 + 0.1 * np.exp(-time / 15e-9))
    steady = np.full_like(time, -0.02)

    assert settled_window(time, signal, F0, 20, current=steady).cycles == 20
    with pytest.raises(MeasurementError, match="current"):
        settled_window(time, signal, F0, 20, current=drooping)
