"""Post scripts of fullscale, step, function, segment, powerup and band on run folders with known answers."""

import math
import os
import subprocess
import sys

import numpy as np
import pytest

from benches import band, fullscale, function, powerup, segment, step
from pauflo.measure import dbm
from pauflo.netlist import subckt_resistors
from pauflo.waveform import MeasurementError
from tables import (CPU_SECONDS, ROOT, carrier, clock, enables, garble, log, supplies, uneven_grid, write_table,
                    written)


@pytest.fixture
def run(tmp_path, monkeypatch):
    """An empty run folder with a run.log, and the project's root as the working folder."""
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.chdir(ROOT)
    log(tmp_path)
    return tmp_path


def volts(dbm_value):
    """Peak voltage across 50 ohm for a power in dBm."""
    return math.sqrt(2 * 50 * 1e-3 * 10 ** (dbm_value / 10))


# band

def write_band(folder, amplitudes=(1.0, 0.9, 0.8), files=None):
    for carrier_mhz, amplitude, name in zip(band.CARRIERS_MHZ, amplitudes, files or band.CARRIERS_MHZ):
        time = uneven_grid(7e-9)
        frequency = carrier_mhz * 1e6
        out = carrier(time, amplitude, frequency) * (1 - np.exp(-time / 0.3e-9))
        write_table(folder / f"band_{name}.txt", {"time": time, "v(out)": out, **supplies(time, frequency=frequency)})


@pytest.mark.parametrize("amplitudes", [(1.0, 0.9, 0.8), (0.8, 0.9, 1.0), (0.9, 0.5, 1.0)])
def test_band_known_answer(run, amplitudes):
    write_band(run, amplitudes)
    found = band.figures()
    for carrier_mhz, amplitude in zip(band.CARRIERS_MHZ, amplitudes):
        assert found[f"pout_{carrier_mhz}_dbm"] == pytest.approx(10 + 20 * math.log10(amplitude), abs=0.01)
    assert found["spread_db"] == pytest.approx(20 * math.log10(max(amplitudes) / min(amplitudes)), abs=0.01)
    assert found["cpu_s"] == pytest.approx(CPU_SECONDS)


def test_band_with_carriers_swapped_fails(run):
    names = list(band.CARRIERS_MHZ)
    names[0], names[-1] = names[-1], names[0]
    write_band(run, files=names)
    with pytest.raises(MeasurementError, match="not settled"):
        band.figures()


# segment

def write_segment(folder, three=0.3, four=0.4):
    for code, amplitude in ((3, three), (4, four)):
        time = uneven_grid(6.15e-9)
        out = carrier(time, amplitude, segment.F0) * (1 - np.exp(-time / 0.3e-9))
        write_table(folder / f"segment_{code}.txt", {"time": time, "v(out)": out, **supplies(time)})


@pytest.mark.parametrize("three, four, step_lsb", [(0.3, 0.4, 1.0), (0.4, 0.3, -1.0), (0.3, 0.8, 3.5 / 1.1)])
def test_segment_known_answer(run, three, four, step_lsb):
    write_segment(run, three, four)
    found = segment.figures()
    assert found["step_lsb"] == pytest.approx(step_lsb, abs=2e-3)
    assert found["code3_mv"] == pytest.approx(1e3 * three, rel=1e-3)
    assert found["code4_mv"] == pytest.approx(1e3 * four, rel=1e-3)
    assert found["cpu_s"] == pytest.approx(CPU_SECONDS)


def test_segment_without_output_fails(run):
    write_segment(run, 0.0, 0.0)
    with pytest.raises(MeasurementError):
        segment.figures()


# fullscale

# Loss resistors on the balun's nodes, with the power that each one is given in mW: those named Rs
# count as series tuning, the rest as the lattice.
NETWORK = [("Rg_p", "m_p", "vss", 500.0, 0.5), ("Rs_p", "ls_p", "m_p", 2.0, 1.0),
           ("Rb_p", "lb_p", "out", 3.0, 4.0), ("Rs_n", "ls_n", "out", 1.5, 2.0)]
SERIES_MW, LATTICE_MW = 3.0, 4.5


def write_fullscale(folder, amplitude=1.0, rail_ma=25.0):
    time = uneven_grid(10e-9)
    theta = 2 * math.pi * fullscale.F0 * time + 0.3
    columns = {"time": time, "v(out)": amplitude * np.sin(theta), **supplies(time, rail_ma)}
    vdd2 = columns["v(vdd2)"]
    columns[f"v({fullscale.CELL}.gn)"] = 0.7 + 0.6 * np.sin(theta)
    columns[f"v({fullscale.CELL}.gpp)"] = vdd2 - (0.5 - 0.6 * np.sin(theta))
    columns[f"v({fullscale.PLATE})"] = vdd2 * (0.5 + 0.5 * np.sin(theta + 0.5))

    # each resistor's drop is a cosine that dissipates its given power, its far end set before it
    for name, a, b, ohms, milliwatts in NETWORK:
        low = columns[fullscale.node(b)] if fullscale.node(b) else 0 * time
        columns[fullscale.node(a)] = low + math.sqrt(2 * ohms * milliwatts * 1e-3) * np.cos(theta + 1.0)
    for name in written("fullscale.sp", "fullscale.txt"):
        columns.setdefault(name, 0 * time)
    write_table(folder / "fullscale.txt", columns)


@pytest.fixture
def network(monkeypatch):
    monkeypatch.setattr(fullscale, "subckt_resistors", lambda path, name: [item[:4] for item in NETWORK])


def above(level):
    """Share of a cycle in which a sine of unit amplitude lies above level."""
    return 0.5 - math.asin(level) / math.pi


@pytest.mark.parametrize("amplitude", [1.0, 2.0])
def test_fullscale_known_answer(run, network, amplitude):
    write_fullscale(run, amplitude, rail_ma=50.0)
    found = fullscale.figures()
    load_mw = 10 * amplitude ** 2
    assert found["pout_dbm"] == pytest.approx(dbm(load_mw * 1e-3), abs=0.005)
    assert found["pload_mw"] == pytest.approx(load_mw, rel=2e-3)
    assert found["pvdd2_mw"] == pytest.approx(60.0, rel=1e-4)
    assert found["pvdd_mw"] == pytest.approx(6.0, rel=1e-4)
    assert found["de_pct"] == pytest.approx(100 * load_mw / 60.0, rel=2e-3)
    assert found["loss_series_mw"] == pytest.approx(SERIES_MW, rel=1e-3)
    assert found["loss_lattice_mw"] == pytest.approx(LATTICE_MW, rel=1e-3)
    array_mw = 60.0 - load_mw - SERIES_MW - LATTICE_MW
    assert found["loss_array_mw"] == pytest.approx(array_mw, abs=0.05)
    assert found["loss_array_pct"] == pytest.approx(100 * array_mw / 60.0, abs=0.1)
    assert found["cpu_s"] == pytest.approx(CPU_SECONDS)


def test_fullscale_switching_known_answer(run, network):
    write_fullscale(run)
    found = fullscale.figures()

    # N1 conducts while 0.7 + 0.6 sin exceeds the threshold, P1 while 0.5 - 0.6 sin does
    n_level = (fullscale.CONDUCTS_V - 0.7) / 0.6
    p_level = (0.5 - fullscale.CONDUCTS_V) / 0.6
    assert found["n1_on_pct"] == pytest.approx(100 * above(n_level), abs=0.1)
    assert found["p1_on_pct"] == pytest.approx(100 * (1 - above(p_level)), abs=0.1)
    assert found["overlap_pct"] == pytest.approx(100 * (above(n_level) - above(p_level)), abs=0.1)
    assert found["p1_gate_top_v"] == pytest.approx(0.1, abs=1e-3)
    assert found["transition_pct"] == pytest.approx(100 * (above(-0.8) - above(0.8)), abs=0.1)


def test_fullscale_deck_writes_every_balun_node():
    names = {name.lower() for name in written("fullscale.sp", "fullscale.txt")}
    for _, a, b, _ in subckt_resistors(ROOT / "circuits/balun.spice", "balun"):
        for end in (a, b):
            assert fullscale.node(end) is None or fullscale.node(end) in names


def test_fullscale_supply_current_sign(run, network):
    write_fullscale(run, rail_ma=-25.0)
    with pytest.raises(MeasurementError, match="absorbs"):
        fullscale.figures()


# step

STEP_STOP = step.EDGE + 15e-9


def write_step(folder, amplitude=0.8, tau=2e-9, rises=None, early=()):
    time = uneven_grid(STEP_STOP)
    rises = [step.EDGE - 1e-9, step.EDGE] if rises is None else rises
    envelope = np.where(time < step.EDGE, 0.02, 1 - 0.98 * np.exp(-(time - step.EDGE) / tau))
    out = amplitude * envelope * carrier(time, 1.0, step.F0)
    write_table(folder / "step.txt", {"time": time, "v(out)": out, "v(clk)": clock(time, rises)})
    write_table(folder / "step_enables.txt", enables(STEP_STOP, step.EDGE + 0.1e-9, early))


def cycle_error(start, edge, tau, period):
    """Mean over one cycle of an envelope's 98% step error that decays from edge with tau."""
    return 0.98 * tau / period * (1 - math.exp(-period / tau)) * math.exp(-(start - edge) / tau)


@pytest.mark.parametrize("amplitude", [0.8, 1.6])
def test_step_known_answer(run, amplitude):
    write_step(run, amplitude)
    found = step.figures()

    # every cycle counts from time zero; the one that holds the point 10 ns after the edge is the worst
    tau, period = 2e-9, 1 / step.F0
    first = math.floor((step.EDGE + 10e-9) / period) * period
    last = (math.floor(STEP_STOP / period) - np.arange(1, 6)) * period
    final = np.mean([1 - cycle_error(start, step.EDGE, tau, period) for start in last])
    expected = 100 * (final - 1 + cycle_error(first, step.EDGE, tau, period)) / final
    assert found["settle_pct"] == pytest.approx(expected, rel=1e-2)
    assert found["final_v"] == pytest.approx(amplitude * final, rel=1e-3)
    assert found["reset_cells_on"] == 0
    assert found["cpu_s"] == pytest.approx(CPU_SECONDS)


def test_step_without_a_clk_edge_at_its_load_fails(run):
    write_step(run, rises=[step.EDGE - 1e-9, step.EDGE + 1e-9])
    with pytest.raises(MeasurementError, match="no clk edge"):
        step.figures()


def test_step_with_an_inverted_clock_fails(run):
    write_step(run)
    data = (run / "step.txt").read_text().splitlines()
    time = np.array([float(line.split()[0]) for line in data[1:]])
    columns = {"time": time, "v(out)": np.array([float(line.split()[1]) for line in data[1:]]),
               "v(clk)": 1.2 - clock(time, [step.EDGE - 1e-9, step.EDGE])}
    write_table(run / "step.txt", columns)
    with pytest.raises(MeasurementError, match="no clk edge"):
        step.figures()


@pytest.mark.parametrize("kind, cell", [("en", "m0"), ("fl", "b1")])
def test_step_counts_a_cell_on_under_reset(run, kind, cell):
    write_step(run, early=[(kind, cell)])
    assert step.figures()["reset_cells_on"] == 1


def test_step_that_has_not_settled_fails(run):
    write_step(run, tau=10e-9)
    with pytest.raises(MeasurementError, match="final"):
        step.figures()


def test_step_refuses_a_cosim_failure(run):
    write_step(run)
    log(run, (run / "run.log").read_text() + "Message: d_cosim failed to load simulation binary\n")
    with pytest.raises(MeasurementError, match="d_cosim"):
        step.figures()


# function

LOADS = [function.FIRST_EDGE + sum(function.PERIODS[:k]) for k in range(len(function.DWELLS))]
FUNCTION_STOP = LOADS[-1] + function.PERIODS[-1]
LATER = [k for k in range(len(function.DWELLS)) if k != function.PRE_DWELL]
# the output changes this long after each load's clk edge
SWITCH = 0.1e-9


def staircase(ground_offset=0.0):
    """Dwell powers in dBm that rise 2 dB a dwell within each mode, with state C 8 dB over its ground match."""
    powers, rank = [], {0: 0, 1: 0}
    for mode, _ in function.DWELLS:
        powers.append(2.0 * rank[mode] - 6.0)
        rank[mode] += 1
    shift = powers[function.STATE_C] - 8.0 - powers[function.GROUND_MATCH] + ground_offset
    return [power + shift if mode == 0 else power for power, (mode, _) in zip(powers, function.DWELLS)]


def write_function(folder, powers=None, droops=None, rises=None, early=()):
    """Dwell k from SWITCH after LOADS[k] at powers[k] dBm, falling by droops[k] of its first value each LO cycle."""
    powers = staircase() if powers is None else powers
    droops = droops or {}
    time = uneven_grid(FUNCTION_STOP)
    envelope = np.zeros_like(time)
    for k, load in enumerate(LOADS):
        inside = time >= load + SWITCH
        cycles = (time[inside] - load - SWITCH) * function.F0
        envelope[inside] = volts(powers[k]) * (1 - droops.get(k, 0.0) * cycles)
    rises = [function.RESET_RELEASE - 0.5e-9] + LOADS if rises is None else rises
    out = envelope * carrier(time, 1.0, function.F0)
    write_table(folder / "function.txt", {"time": time, "v(out)": out, "v(clk)": clock(time, rises)})
    write_table(folder / "function_enables.txt", enables(FUNCTION_STOP, LOADS[0] + 0.1e-9, early))


def window_spread(k, droop):
    """Spread of the cycle amplitudes in dwell k's window, which ends at the next load."""
    end = LOADS[k + 1] if k + 1 < len(LOADS) else FUNCTION_STOP
    cycles = (end - LOADS[k] - SWITCH) * function.F0 - np.arange(function.CYCLES) - 0.5
    amplitudes = 1 - droop * cycles
    return (amplitudes.max() - amplitudes.min()) / amplitudes.mean()


def dwell_name(k):
    mode, code = function.DWELLS[k]
    return f"dwell{k}_{'float' if mode else 'ground'}{code}_dbm"


def test_function_known_answer(run):
    powers = staircase()
    write_function(run, powers)
    found = function.figures()
    for k, power in enumerate(powers):
        assert found[dwell_name(k)] == pytest.approx(power, abs=0.01)
    assert found["float_gain_db"] == pytest.approx(8.0, abs=0.01)
    assert found["order_errors"] == 0
    assert found["reset_cells_on"] == 0
    assert found["window_spread_pct"] < 0.1
    assert found["pre_spread_pct"] < 0.1
    assert found["cpu_s"] == pytest.approx(CPU_SECONDS)


def test_function_dwell_amplitude_doubled(run):
    powers = staircase()
    powers[2] += 20 * math.log10(2)
    write_function(run, powers)
    assert function.figures()[dwell_name(2)] == pytest.approx(staircase()[2] + 6.0206, abs=0.01)


def test_function_counts_each_dwell_that_does_not_rise(run):
    pairs = [k for k in range(len(function.DWELLS) - 1) if function.DWELLS[k][0] == function.DWELLS[k + 1][0]]
    for k in (pairs[0], pairs[-1]):
        powers = staircase()
        powers[k], powers[k + 1] = powers[k + 1], powers[k]
        write_function(run, powers)
        assert function.figures()["order_errors"] == 1


@pytest.mark.parametrize("offset, errors", [(-0.2, 1), (0.2, 0)])
def test_function_float_margin(run, offset, errors):
    # ground dwells shifted so that state C lies FLOAT_MARGIN_DB + offset over its ground match
    write_function(run, staircase(8.0 - function.FLOAT_MARGIN_DB - offset))
    found = function.figures()
    assert found["float_gain_db"] == pytest.approx(function.FLOAT_MARGIN_DB + offset, abs=0.01)
    assert found["order_errors"] == errors


@pytest.mark.parametrize("order", [1, -1])
def test_function_window_spread_is_the_worst(run, order):
    calm, worst = (LATER[1], LATER[-1])[::order]
    droops = {calm: 0.1 * function.SETTLED / function.CYCLES, worst: 0.5 * function.SETTLED / function.CYCLES}
    write_function(run, droops=droops)
    found = function.figures()
    assert found["window_spread_pct"] == pytest.approx(100 * window_spread(worst, droops[worst]), rel=1e-2)
    assert found["order_errors"] == 0


def test_function_later_dwell_that_has_not_settled_fails(run):
    droop = 1.5 * function.SETTLED / (function.CYCLES - 1)
    write_function(run, droops={LATER[0]: droop})
    with pytest.raises(MeasurementError, match=f"dwell {LATER[0]} is not settled"):
        function.figures()


def test_function_pre_dwell_spread_is_printed_on_its_own(run):
    droop = 1.5 * function.SETTLED / (function.CYCLES - 1)
    write_function(run, droops={function.PRE_DWELL: droop})
    found = function.figures()
    assert found["pre_spread_pct"] == pytest.approx(100 * window_spread(function.PRE_DWELL, droop), rel=1e-2)
    assert found["window_spread_pct"] < 0.1


def test_function_counts_a_cell_on_under_reset(run):
    write_function(run, early=[("fl", "m9")])
    found = function.figures()
    assert found["reset_cells_on"] == 1
    assert found["order_errors"] == 1


def test_function_with_a_clk_edge_missing_fails(run):
    write_function(run, rises=[function.RESET_RELEASE - 0.5e-9] + LOADS[:3] + LOADS[4:])
    with pytest.raises(MeasurementError, match="no clk edge"):
        function.figures()


def test_function_with_an_inverted_clock_fails(run):
    write_function(run)
    time = np.loadtxt(run / "function.txt", skiprows=1)
    columns = {"time": time[:, 0], "v(out)": time[:, 1], "v(clk)": 1.2 - time[:, 2]}
    write_table(run / "function.txt", columns)
    with pytest.raises(MeasurementError, match="no clk edge"):
        function.figures()


# powerup

def write_powerup(folder, spikes=(("gn", 3e-9, 1.7),), on_latch=0.05, hold_latch=0.02):
    """Rails to 0.6 V (vdd) and 0.9 V (vdd2), every other node at 0 but the latches and the spikes."""
    time = np.union1d(np.arange(0.0, 120e-9 + 1e-12, 50e-12), [spike[1] for spike in spikes])
    columns = {name: 0 * time for name in written("powerup.sp", "powerup.txt")}
    columns["v(vdd)"] = np.interp(time, [0, 1e-9, 2e-9, 1], [0, 0, 0.6, 0.6])
    columns["v(vdd2)"] = np.interp(time, [0, 1e-9, 2e-9, 1], [0, 0, 0.9, 0.9])

    # the on latch passes well above its final level on the way
    columns["v(xcell.h)"] = columns["v(vdd)"] + on_latch + np.interp(time, [0, 50e-9, 60e-9, 70e-9, 1], [0, 0, 0.5, 0, 0])
    columns["v(xcell.q)"] = columns["v(vdd2)"] - hold_latch
    for node, when, value in spikes:
        columns[f"v(xcell.{node})"] = np.where(np.isclose(time, when, rtol=0, atol=1e-15), value, 0.0)
    write_table(folder / "powerup.txt", {"time": time, **columns})


def test_powerup_known_answer(run, capsys):
    write_powerup(run)
    found = powerup.figures()
    assert found["powerup_vmax_v"] == pytest.approx(1.7)
    assert "at 3.00 ns" in capsys.readouterr().out
    assert found["powerup_on_latch_above_vdd_v"] == pytest.approx(0.05)
    assert found["powerup_hold_latch_below_vdd2_v"] == pytest.approx(0.02)
    assert found["cpu_s"] == pytest.approx(CPU_SECONDS)


@pytest.mark.parametrize("order", [1, -1])
def test_powerup_stress_is_the_worst(run, capsys, order):
    values = (1.7, 1.9)[::order]
    write_powerup(run, spikes=(("gn", 3e-9, values[0]), ("gp", 5e-9, values[1])))
    found = powerup.figures()
    assert found["powerup_vmax_v"] == pytest.approx(1.9)
    assert f"at {3 if order == -1 else 5}.00 ns" in capsys.readouterr().out


def test_powerup_stress_below_ground(run):
    # before the rails rise, so that every other node is at 0 V
    write_powerup(run, spikes=(("gn", 0.5e-9, -1.75),))
    assert powerup.figures()["powerup_vmax_v"] == pytest.approx(1.75)


def test_powerup_latch_signs(run):
    write_powerup(run, on_latch=-0.05, hold_latch=0.3)
    found = powerup.figures()
    assert found["powerup_on_latch_above_vdd_v"] == pytest.approx(-0.05)
    assert found["powerup_hold_latch_below_vdd2_v"] == pytest.approx(0.3)


# Missing and garbled input, the same for every script

WRITERS = {"band": (band, write_band), "segment": (segment, write_segment), "step": (step, write_step),
           "function": (function, write_function), "powerup": (powerup, write_powerup),
           "fullscale": (fullscale, write_fullscale)}


@pytest.fixture(params=sorted(WRITERS))
def written_run(request, run, network):
    module, writer = WRITERS[request.param]
    writer(run)
    return module, writer, sorted(path.name for path in run.iterdir())


def test_each_script_passes_its_own_run(written_run):
    module, _, _ = written_run
    assert module.figures()["cpu_s"] == pytest.approx(CPU_SECONDS)


def test_missing_file_fails(run, written_run):
    module, writer, names = written_run
    for name in names:
        writer(run)
        log(run)
        (run / name).unlink()
        with pytest.raises(MeasurementError, match="cannot read"):
            module.figures()


@pytest.mark.parametrize("how", ["token", "short", "nan"])
def test_garbled_table_fails(run, written_run, how):
    module, writer, names = written_run
    for name in names:
        if name == "run.log":
            continue
        writer(run)
        garble(run / name, how)
        with pytest.raises(MeasurementError, match=name):
            module.figures()


def test_missing_column_fails(run, written_run):
    module, writer, names = written_run
    for name in names:
        if name == "run.log":
            continue
        writer(run)
        lines = (run / name).read_text().splitlines()
        header = lines[0].split()
        column = header.index("v(out)") if "v(out)" in header else len(header) - 1
        text = "\n".join(" ".join(line.split()[:column] + line.split()[column + 1:]) for line in lines)
        (run / name).write_text(text + "\n")
        with pytest.raises(MeasurementError, match="missing|unknown node"):
            module.figures()


@pytest.mark.parametrize("name", sorted(WRITERS))
def test_script_exits_non_zero_on_an_empty_run(tmp_path, name):
    log(tmp_path)
    result = subprocess.run([sys.executable, "-m", f"benches.{name}"], cwd=ROOT, capture_output=True, text=True,
                            env={**os.environ, "SIGNOFF_DIR": str(tmp_path)}, timeout=60)
    assert result.returncode == 1
    assert "measurement failed" in result.stderr
    assert "Traceback" not in result.stderr


def test_script_prints_its_figures(tmp_path):
    log(tmp_path)
    write_segment(tmp_path)
    result = subprocess.run([sys.executable, "-m", "benches.segment"], cwd=ROOT, capture_output=True, text=True,
                            env={**os.environ, "SIGNOFF_DIR": str(tmp_path)}, timeout=60)
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(figures["step_lsb"]) == pytest.approx(1.0, abs=2e-3)
    assert float(figures["cpu_s"]) == pytest.approx(CPU_SECONDS)
