"""Known answers for the backoff post script on synthetic records, and the faults it must refuse."""

from pathlib import Path

import numpy as np
import pytest

import benches.backoff as backoff
from pauflo.waveform import MeasurementError

CASE = Path(__file__).resolve().parent / "cases" / "backoff_run.txt"
F0 = 2.44e9
VDD2 = 2.4
VDD = 1.2
DE6 = 22.0 + 1 / 3


def case():
    rows = [line.split() for line in CASE.read_text().splitlines() if line and not line.startswith("#")]
    return [(tuple(int(word) for word in row[:4]), float(row[4]), float(row[5])) for row in rows]


def record(dbm, de_pct, cycles=20, points=400):
    """A settled state: a sine into 50 ohm and a steady rail current that give dbm and de_pct."""
    time = np.arange(cycles * points + 1) / (points * F0)
    pout = 1e-3 * 10 ** (dbm / 10)
    amplitude = np.sqrt(2 * 50 * pout)
    rail = pout / (de_pct / 100) / VDD2
    columns = {"time": time, "v(out)": amplitude * np.sin(2 * np.pi * F0 * time),
               "v(vdd2)": np.full_like(time, VDD2), "i(vvdd2)": np.full_like(time, -rail),
               "v(vdd)": np.full_like(time, VDD), "i(vvdd)": np.full_like(time, -0.5e-3)}
    return columns


def write_record(path, columns):
    names = list(columns)
    data = np.column_stack([columns[name] for name in names])
    np.savetxt(path, data, fmt="%.10e", header=" ".join(names), comments="")


@pytest.fixture
def run(tmp_path, monkeypatch):
    """Writes a run folder from the case, with changes, and returns the judge's figures or error."""
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    (tmp_path / "run.log").write_text("Total analysis time (seconds) = 12.5\n")

    def write(states=None, change=None, budget=None):
        rows = case() if states is None else states
        lines = []
        for (index, mode, count, code), dbm, de_pct in rows:
            columns = record(dbm, de_pct)
            if change and index in change:
                columns = change[index](columns)
            write_record(tmp_path / f"backoff_{index}.txt", columns)
            lines.append(f"{index} {mode} {count} {code}\n")
        (tmp_path / "backoff_states.txt").write_text("".join(lines))
        if budget:
            (tmp_path / "backoff_budget.txt").write_text(budget)
        return tmp_path
    return write


def test_known_answers(run):
    run()
    found = backoff.figures()
    assert sorted(found) == ["cpu_s", "de6_fcount_lower", "de6_fcount_upper", "de6_lower_dbm", "de6_pct",
                             "de6_upper_dbm", "peak_dbm", "states"]
    assert found["peak_dbm"] == pytest.approx(12.7, abs=1e-3)
    assert found["de6_pct"] == pytest.approx(DE6, abs=0.01)
    assert (found["de6_fcount_lower"], found["de6_fcount_upper"]) == (40, 41)
    assert (found["de6_lower_dbm"], found["de6_upper_dbm"]) == pytest.approx((6.9, 6.6), abs=1e-3)
    assert found["states"] == 3
    assert found["cpu_s"] == 12.5


def test_target_nearer_the_lower_count(run):
    # 6.7 dBm lies three quarters of the way from 41 at 6.4 dBm to 40 at 6.8 dBm
    run([case()[0], ((1, 1, 40, 63), 6.8, 23.0), ((2, 1, 41, 63), 6.4, 22.0)])
    found = backoff.figures()
    assert "de12_pct" not in found
    assert found["de6_pct"] == pytest.approx(22.75, abs=0.01)


def test_states_in_another_order_give_the_same_figures(run):
    rows = case()
    shuffled = [rows[0], rows[2], rows[1]]
    renumbered = [((index, *state[1:]), dbm, de) for index, (state, dbm, de) in enumerate(shuffled)]
    run(renumbered)
    found = backoff.figures()
    assert found["de6_pct"] == pytest.approx(DE6, abs=0.01)


def scaled(name, factor):
    def change(columns):
        columns = dict(columns)
        columns[name] = columns[name] * factor
        return columns
    return change


def test_output_twice_as_large_at_the_peak_moves_the_target_out_of_reach(run):
    def louder(columns):
        return scaled("i(vvdd2)", 4)(scaled("v(out)", 2)(columns))
    run(change={0: louder})
    with pytest.raises(MeasurementError, match="bracket"):
        backoff.figures()


def test_rail_current_twice_as_large_halves_the_efficiency(run):
    run(change={1: scaled("i(vvdd2)", 2), 2: scaled("i(vvdd2)", 2)})
    assert backoff.figures()["de6_pct"] == pytest.approx(DE6 / 2, abs=0.01)


def test_rail_current_of_the_wrong_sign_fails(run):
    run(change={2: scaled("i(vvdd2)", -1)})
    with pytest.raises(MeasurementError, match="absorbs"):
        backoff.figures()


def test_swapped_supply_columns_fail(run):
    def swap(columns):
        columns = dict(columns)
        columns["i(vvdd2)"], columns["i(vvdd)"] = columns["i(vvdd)"], columns["i(vvdd2)"]
        return columns
    run(change={1: swap})
    with pytest.raises(MeasurementError, match="efficiency"):
        backoff.figures()


def test_missing_record_fails(run):
    folder = run()
    (folder / "backoff_2.txt").unlink()
    with pytest.raises(MeasurementError, match="backoff_2.txt"):
        backoff.figures()


def test_missing_column_fails(run):
    def drop(columns):
        columns = dict(columns)
        del columns["i(vvdd2)"]
        return columns
    run(change={2: drop})
    with pytest.raises(MeasurementError, match="missing vectors"):
        backoff.figures()


def test_garbled_record_fails(run):
    folder = run()
    lines = (folder / "backoff_1.txt").read_text().splitlines()
    lines[500] = lines[500].replace("e", "x", 1)
    (folder / "backoff_1.txt").write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasurementError, match="not a number"):
        backoff.figures()


def test_garbled_states_fail(run):
    folder = run()
    (folder / "backoff_states.txt").write_text("0 0 0 63\n1 1 forty-one 63\n")
    with pytest.raises(MeasurementError, match="four integers"):
        backoff.figures()


def test_missing_states_fail(run):
    folder = run()
    (folder / "backoff_states.txt").unlink()
    with pytest.raises(MeasurementError, match="missing"):
        backoff.figures()


def test_unsettled_state_fails(run):
    def droop(columns):
        columns = dict(columns)
        columns["v(out)"] = columns["v(out)"] * (1 - 0.002 * columns["time"] * F0)
        return columns
    run(change={2: droop})
    with pytest.raises(MeasurementError, match="not settled"):
        backoff.figures()


def test_state_c_at_f_min_below_6db_fails(run):
    rows = [((0, 0, 0, 63), 12.7, 42.0), ((1, 1, 31, 63), 6.8, 21.0), ((2, 1, 30, 63), 6.6, 20.0)]
    run(rows)
    with pytest.raises(MeasurementError, match="F_MIN"):
        backoff.figures()


# Float states below state C

@pytest.mark.parametrize("count, code", [(41, 12), (41, 21), (40, 22)])
def test_float_state_below_state_c_is_refused(run, count, code):
    # 63 - count is the lowest code of state C, so 21 at 41 and 22 at 40 fall one short
    run(case() + [((3, 1, count, code), 0.9, 12.0)])
    with pytest.raises(MeasurementError, match="below state C"):
        backoff.figures()


def test_float_state_below_state_c_is_refused_before_the_pair(run):
    run([case()[0], ((1, 1, 40, 12), 0.9, 12.0), ((2, 1, 40, 63), 6.9, 23.0), ((3, 1, 41, 63), 6.6, 22.0)])
    with pytest.raises(MeasurementError, match="state 1 runs code 12"):
        backoff.figures()


def test_lowest_code_of_state_c_counts_as_state_c(run):
    # at 41 floated LSBs, code 22 already switches every cell that is not floated
    rows = case()
    run(rows[:2] + [((2, 1, 41, 22), *rows[2][1:])])
    found = backoff.figures()
    assert found["de6_pct"] == pytest.approx(DE6, abs=0.01)
    assert (found["de6_fcount_lower"], found["de6_fcount_upper"]) == (40, 41)
