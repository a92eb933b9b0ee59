"""The bench module's helpers on tables with known answers."""

import numpy as np
import pytest

from pauflo.bench import (CELLS, cells_on_under_reset, check_cosim, clock_edge, cpu_seconds, enable_columns,
                          state, table)
from pauflo.waveform import MeasurementError
from tables import CPU_SECONDS, carrier, clock, enables, log, supplies, uneven_grid, write_table, written

F0 = 2.44e9
LEVEL = 0.6


@pytest.fixture
def run(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    log(tmp_path)
    return tmp_path


# Run folder and tables

def test_run_dir_must_be_set(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(MeasurementError, match="SIGNOFF_DIR"):
        table("step.txt", ["v(out)"])


def test_table_with_a_missing_column_fails(run):
    time = np.linspace(0, 1e-9, 11)
    write_table(run / "a.txt", {"time": time, "v(out)": time, "v(clk)": time})
    assert table("a.txt", ["v(out)", "v(clk)"])["v(clk)"][-1] == pytest.approx(1e-9)
    with pytest.raises(MeasurementError, match=r"v\(vdd\)"):
        table("a.txt", ["v(out)", "v(vdd)"])
    with pytest.raises(MeasurementError, match="cannot read"):
        table("b.txt", ["v(out)"])


# clk edges

def test_clock_edge_known_answer():
    time = uneven_grid(3e-9)
    clk = clock(time, [0.5e-9, 1.5e-9])
    assert clock_edge(time, clk, 1.5e-9, LEVEL) == pytest.approx(1.5e-9, abs=1e-13)
    assert clock_edge(time, clk, 1.45e-9, LEVEL) == pytest.approx(1.5e-9, abs=1e-13)
    assert clock_edge(time, clk, 0.55e-9, LEVEL) == pytest.approx(0.5e-9, abs=1e-13)


def test_clock_edge_refuses_a_falling_edge():
    time = uneven_grid(3e-9)
    clk = clock(time, [0.5e-9, 1.5e-9])

    # the falling edges cross mid-rail at 1.0 ns and 2.0 ns
    with pytest.raises(MeasurementError, match="no clk edge"):
        clock_edge(time, clk, 2.0e-9, LEVEL)
    with pytest.raises(MeasurementError, match="no clk edge"):
        clock_edge(time, 1.2 - clk, 1.5e-9, LEVEL)


def test_clock_that_never_rises_fails():
    time = uneven_grid(3e-9)
    with pytest.raises(MeasurementError, match="never rises"):
        clock_edge(time, np.full_like(time, 1.2), 1.5e-9, LEVEL)
    with pytest.raises(MeasurementError, match="never rises"):
        clock_edge(time, 1.2 - clock(time, [1.5e-9], high=5e-9), 1.5e-9, LEVEL)


# Enables under reset

@pytest.mark.parametrize("deck", ["step.sp", "function.sp"])
def test_enable_columns_are_the_decks(deck):
    name = deck.replace(".sp", "_enables.txt")
    assert enable_columns() == written(deck, name)
    assert len(enable_columns()) == 2 * len(CELLS) == 34


def write_enables(folder, early=(), order=1, drop=None):
    columns = enables(5e-9, 2e-9, early)
    names = list(columns)[1:][::order]
    write_table(folder / "e.txt", {"time": columns["time"], **{name: columns[name] for name in names if name != drop}})


def test_no_cell_on_under_reset(run):
    write_enables(run)
    assert cells_on_under_reset("e.txt", LEVEL, 1e-9) == []


@pytest.mark.parametrize("kind", ["en", "fl"])
@pytest.mark.parametrize("cell", ["m14", "m3", "b1", "b0"])
@pytest.mark.parametrize("order", [1, -1])
def test_a_cell_on_under_reset(run, kind, cell, order):
    write_enables(run, [(kind, cell)], order)
    assert cells_on_under_reset("e.txt", LEVEL, 1e-9) == [cell]


def test_en_and_fl_of_different_cells(run):
    write_enables(run, [("en", "m3"), ("fl", "m5")])
    assert cells_on_under_reset("e.txt", LEVEL, 1e-9) == ["m5", "m3"]


def test_enables_that_rise_after_release_do_not_count(run):
    write_enables(run)
    assert cells_on_under_reset("e.txt", LEVEL, 1.99e-9) == []
    assert len(cells_on_under_reset("e.txt", LEVEL, 2.01e-9)) == len(CELLS)


def test_enables_level(run):
    columns = enables(5e-9, 2e-9)
    columns["v(fl_m_7)"] = np.full_like(columns["time"], 0.55)
    write_table(run / "e.txt", columns)
    assert cells_on_under_reset("e.txt", 0.6, 1e-9) == []
    assert cells_on_under_reset("e.txt", 0.5, 1e-9) == ["m7"]


@pytest.mark.parametrize("drop", ["v(en_m_0)", "v(fl_b_1)"])
def test_enables_with_a_missing_column_fail(run, drop):
    write_enables(run, drop=drop)
    with pytest.raises(MeasurementError, match="missing"):
        cells_on_under_reset("e.txt", LEVEL, 1e-9)


def test_enables_without_samples_under_reset_fail(run):
    columns = enables(5e-9, 2e-9)
    kept = columns["time"] > 1.5e-9
    write_table(run / "e.txt", {name: values[kept] for name, values in columns.items()})
    with pytest.raises(MeasurementError, match="no samples"):
        cells_on_under_reset("e.txt", LEVEL, 1e-9)


# One settled state

def state_table(amplitude=1.0, rail_ma=25.0, core_ma=5.0, third=0.01, grow=0.0):
    time = uneven_grid(6e-9)
    envelope = 1 + grow * time * F0
    out = envelope * (carrier(time, amplitude, F0) + carrier(time, third * amplitude, 3 * F0, 1.1))
    return {"time": time, "v(out)": out, **supplies(time, rail_ma, core_ma)}


@pytest.mark.parametrize("amplitude, pout_dbm", [(1.0, 10.0), (2.0, 16.0206)])
def test_state_known_answer(amplitude, pout_dbm):
    found = state(state_table(amplitude, rail_ma=50.0), F0)
    pout_mw = 10 * amplitude ** 2
    assert found["pout_dbm"] == pytest.approx(pout_dbm, abs=0.005)
    assert found["pvdd2_mw"] == pytest.approx(60.0, rel=1e-4)
    assert found["pvdd_mw"] == pytest.approx(6.0, rel=1e-4)
    assert found["ptotal_mw"] == pytest.approx(66.0, rel=1e-4)
    assert found["de_pct"] == pytest.approx(100 * pout_mw / 60.0, rel=1e-3)
    assert found["hd3_dbc"] == pytest.approx(-40.0, abs=0.05)


def test_state_reads_each_supply_from_its_own_columns():
    data = state_table(rail_ma=25.0, core_ma=40.0)
    found = state(data, F0)
    assert found["pvdd2_mw"] == pytest.approx(30.0, rel=1e-4)
    assert found["pvdd_mw"] == pytest.approx(48.0, rel=1e-4)


def test_state_with_the_supply_current_sign_swapped_fails():
    data = state_table()
    data["i(vvdd2)"] = -data["i(vvdd2)"]
    with pytest.raises(MeasurementError, match="absorbs"):
        state(data, F0)


def test_state_that_has_not_settled_fails():
    with pytest.raises(MeasurementError, match="not settled"):
        state(state_table(grow=0.002), F0)


# run.log

@pytest.mark.parametrize("message", ["failed to load simulation binary", "Cannot open shared library",
                                     "mismatched XSPICE/co-simulator", "no entry function"])
def test_check_cosim_messages(run, message):
    check_cosim()
    log(run, f"Instance: aen   Message: d_cosim {message} build/decoder_en.so\n")
    with pytest.raises(MeasurementError, match="d_cosim"):
        check_cosim()


def test_cpu_seconds_adds_every_analysis(run):
    assert cpu_seconds() == pytest.approx(CPU_SECONDS)


@pytest.mark.parametrize("text", ["No. of Data Rows : 1458\n", "Total analysis time (seconds) = n/a\n", ""])
def test_cpu_seconds_without_a_readable_line_fails(run, text):
    log(run, text)
    with pytest.raises(MeasurementError):
        cpu_seconds()


def test_missing_run_log_fails(run):
    (run / "run.log").unlink()
    with pytest.raises(MeasurementError, match="cannot read"):
        check_cosim()
    with pytest.raises(MeasurementError, match="cannot read"):
        cpu_seconds()

