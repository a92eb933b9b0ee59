import math
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from pauflo.bench import check_cosim
from pauflo.measure import (backoff_value, dbm, device_stress, drain_efficiency, envelope_settling,
                            hd3_dbc, order_errors, order_faults, output_power, overlap_fraction,
                            resistor_loss, supply_power, transition_fraction)
from pauflo.waveform import MeasurementError, Window, cycle_envelope, read_table, settled_window

CASES = Path(__file__).resolve().parent / "cases"
F0 = 2.44e9
PERIOD = 1 / F0


def uneven_grid(stop, seed=2):
    rng = np.random.default_rng(seed)
    steps = rng.uniform(0.2e-12, 3e-12, int(stop / 1e-12) + 10)
    steps[rng.random(steps.size) < 0.05] = 20e-15
    time = np.concatenate(([0.0], np.cumsum(steps)))
    return time[time <= stop]


# Power and efficiency

def test_output_power_of_known_sine():
    time = uneven_grid(12e-9)
    voltage = 1.0 * np.sin(2 * math.pi * F0 * time + 1.0)
    window = Window.between(2e-9, 2e-9 + 20 * PERIOD, F0)

    watts = output_power(time, voltage, window, load=50)
    assert dbm(watts) == pytest.approx(10.0, abs=0.01)
    assert watts == pytest.approx(10e-3, rel=1e-3)

    with pytest.raises(MeasurementError):
        Window.between(2e-9, 2e-9 + 20.5 * PERIOD, F0)


def test_supply_power_sign():
    time = uneven_grid(5e-9)
    window = Window(0.0, F0, 10)
    current = -0.02 * (1 + 0.5 * np.sin(2 * math.pi * F0 * time))

    assert supply_power(time, 1.2, current, window) == pytest.approx(24e-3, rel=1e-5)
    with pytest.raises(MeasurementError, match="sign"):
        supply_power(time, 1.2, -current, window)


def test_drain_efficiency():
    assert drain_efficiency(12e-3, 40e-3) == pytest.approx(30.0)
    assert drain_efficiency(0.0, 40e-3) == 0.0
    with pytest.raises(MeasurementError):
        drain_efficiency(12e-3, -40e-3)
    with pytest.raises(MeasurementError):
        drain_efficiency(40e-3, 12e-3)


@pytest.mark.parametrize("phase", [0.0, 2.0])
def test_hd3(phase):
    time = uneven_grid(10e-9)
    omega = 2 * math.pi * F0
    third = 10 ** (-30 / 20)
    voltage = 0.9 * (np.sin(omega * time) + third * np.sin(3 * omega * time + phase))
    window = Window(1e-9, F0, 20)

    assert hd3_dbc(time, voltage, window) == pytest.approx(-30.0, abs=0.1)


def run_divider(tmp_path):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    deck = CASES / "measure_divider.cir"
    subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, capture_output=True, timeout=60, check=True)
    return read_table(tmp_path / "measure_divider.txt", required=("v(out)", "v(src)", "i(v1)"))


def test_ngspice_divider(tmp_path):
    table = run_divider(tmp_path)
    time = table["time"]
    assert np.ptp(np.diff(time)) > 1e-12

    window = settled_window(time, table["v(out)"], F0, 20, earliest=10e-9)
    pout = output_power(time, table["v(out)"], window, load=50)
    psupply = supply_power(time, table["v(src)"], table["i(v1)"], window)

    assert dbm(pout) == pytest.approx(10 * math.log10(2.5), abs=0.01)
    assert drain_efficiency(pout, psupply) == pytest.approx(50.0, abs=0.1)
    with pytest.raises(MeasurementError):
        supply_power(time, table["v(src)"], -table["i(v1)"], window)

    # The resonator is still ringing up in the first 4 ns
    early = time <= 4e-9
    with pytest.raises(MeasurementError, match="not settled"):
        settled_window(time[early], table["v(out)"][early], F0, 5)


# Back-off

STATES = [(3.0, 15.0), (6.0, 25.0), (9.0, 35.0), (12.0, 40.0)]


@pytest.mark.parametrize("order", ["ascending", "descending", "shuffled"])
def test_backoff_brackets(order):
    states = {"ascending": STATES, "descending": STATES[::-1],
              "shuffled": [STATES[2], STATES[0], STATES[3], STATES[1]]}[order]

    result = backoff_value(states, 12.0, 7.5)
    assert result.value == pytest.approx(20.0)
    assert result.target_dbm == pytest.approx(4.5)
    assert (states[result.lower], states[result.upper]) == (STATES[0], STATES[1])

    result = backoff_value(states, 12.0, 1.0)
    assert result.value == pytest.approx(38.3333333)
    assert (states[result.lower], states[result.upper]) == (STATES[2], STATES[3])

    result = backoff_value(states, 12.0, 6.0)
    assert result.value == 25.0
    assert states[result.lower] == states[result.upper] == STATES[1]


@pytest.mark.parametrize("states, backoff", [(STATES, 10.0), (STATES, -1.0), ([], 6.0)])
def test_backoff_without_bracket_raises(states, backoff):
    with pytest.raises(MeasurementError):
        backoff_value(states, 12.0, backoff)


# Envelope settling

def settling_record(edge=10e-9, overshoot=0.3, tau=3e-9, stop=80e-9):
    starts = np.arange(int(stop / PERIOD)) * PERIOD
    amplitudes = np.where(starts < edge, 0.2, 1.0 + overshoot * np.exp(-(starts - edge) / tau))
    return starts, amplitudes


def expected_percent(edge_given, edge=10e-9, tau=3e-9):
    first = math.floor((edge_given + 10e-9) / PERIOD) * PERIOD
    return 30 * math.exp(-(first - edge) / tau)


@pytest.mark.parametrize("shift", [0.0, 2e-9, -2e-9])
def test_envelope_settling_known_answer(shift):
    starts, amplitudes = settling_record()
    result = envelope_settling(starts, amplitudes, 10e-9 + shift)

    assert result.percent == pytest.approx(expected_percent(10e-9 + shift), rel=1e-6)
    assert result.final == pytest.approx(1.0, rel=1e-9)


def test_envelope_settling_edge_direction():
    starts, amplitudes = settling_record()
    true = envelope_settling(starts, amplitudes, 10e-9).percent
    late = envelope_settling(starts, amplitudes, 12e-9).percent
    early = envelope_settling(starts, amplitudes, 8e-9).percent
    assert late < true < early


@pytest.mark.parametrize("first, second, worst", [(1.03, 0.98, 0), (0.98, 1.03, 1), (0.97, 1.02, 0), (1.02, 0.97, 1)])
def test_envelope_settling_picks_worst(first, second, worst):
    starts = np.arange(40) * PERIOD
    amplitudes = np.ones(40)
    after = math.floor(10e-9 / PERIOD)
    amplitudes[:after] = 0.1
    amplitudes[after:after + 2] = (first, second)

    result = envelope_settling(starts, amplitudes, 0.0, min_cycles=10)
    assert result.percent == pytest.approx(3.0)
    assert result.cycle_start == starts[after + worst]


def test_envelope_settling_from_waveform():
    edge, tau = 5e-9, 2e-9
    time = uneven_grid(45e-9)
    envelope = np.where(time < edge, 0.5, 1 - 0.5 * np.exp(-(time - edge) / tau))
    starts, amplitudes = cycle_envelope(time, envelope * np.sin(2 * math.pi * F0 * time), F0)
    result = envelope_settling(starts, amplitudes, edge)

    # Each cycle reads the mean of the envelope over its own period
    first = math.floor((edge + 10e-9) / PERIOD) * PERIOD
    expected = 50 * tau / PERIOD * (1 - math.exp(-PERIOD / tau)) * math.exp(-(first - edge) / tau)
    assert result.percent == pytest.approx(expected, rel=1e-2)
    assert result.cycle_start == pytest.approx(first)


def test_envelope_settling_takes_the_cycle_that_holds_the_delay():
    # 80% step error with a 2 ns time constant leaves 0.539% at 10 ns. The edge puts that point
    # 90% of the way into its cycle, so the cycle's mean error lies above it and the next cycle's below.
    tau, delay = 2e-9, 10e-9
    index = math.ceil((delay + 1.5e-9) / PERIOD)
    edge = (index + 0.9) * PERIOD - delay
    time = uneven_grid(45e-9)
    envelope = np.where(time < edge, 0.2, 1 - 0.8 * np.exp(-(time - edge) / tau))
    starts, amplitudes = cycle_envelope(time, envelope * np.sin(2 * math.pi * F0 * time), F0)
    result = envelope_settling(starts, amplitudes, edge, delay=delay)

    at_delay = 80 * math.exp(-delay / tau)
    assert at_delay == pytest.approx(0.539, abs=5e-4)
    first = index * PERIOD
    expected = 80 * tau / PERIOD * (1 - math.exp(-PERIOD / tau)) * math.exp(-(first - edge) / tau)
    assert result.cycle_start == pytest.approx(first)
    assert result.percent == pytest.approx(expected, rel=1e-2)
    assert result.percent > at_delay


def test_envelope_settling_leaves_out_a_cycle_that_ends_at_the_delay():
    starts = np.arange(60) * PERIOD
    amplitudes = np.ones(60)
    amplitudes[24:27] = (1.2, 1.05, 1.02)
    assert envelope_settling(starts, amplitudes, 0.0, delay=25 * PERIOD).percent == pytest.approx(5.0)
    assert envelope_settling(starts, amplitudes, 0.0, delay=24.999 * PERIOD).percent == pytest.approx(20.0)


def test_envelope_settling_raises():
    starts, amplitudes = settling_record(stop=40e-9)
    with pytest.raises(MeasurementError, match="cycles end after"):
        envelope_settling(starts, amplitudes, 10e-9, min_cycles=60)

    starts, amplitudes = settling_record(tau=10e-9, stop=40e-9)
    with pytest.raises(MeasurementError, match="final"):
        envelope_settling(starts, amplitudes, 10e-9)


# Code staircase

def test_order_errors():
    assert order_errors([("ground", 1.0), ("ground", 2.0)]) == 0
    assert order_errors([("ground", 2.0), ("ground", 1.0)]) == 1
    assert order_errors([("ground", 2.0), ("ground", 2.0)]) == 1

    dwells = [("ground", 1.0), ("ground", 2.0), ("ground", 3.0), ("float", 0.5), ("float", 0.4), ("float", 0.6)]
    assert order_faults(dwells) == [3]
    assert order_errors(dwells[::-1]) == 3


# Device stress

def stress_nodes():
    time = np.linspace(0, 1e-9, 11)
    wave = np.sin(np.linspace(0, math.pi, 11))
    return {
        "time": time,
        "v(d1)": 1.0 * wave, "v(g1)": 0.2 * wave, "v(s1)": np.zeros(11),
        "v(d2)": np.full(11, 0.3), "v(g2)": -1.5 * wave, "v(s2)": 0.1 * wave,
    }


@pytest.mark.parametrize("reverse", [False, True])
def test_device_stress_worst(reverse):
    devices = [("mn1", "d1", "g1", "s1", "0"), ("mn2", "d2", "g2", "s2", "vss")]
    if reverse:
        devices = devices[::-1]

    result = device_stress(stress_nodes(), devices)
    assert (result.device, result.pair) == ("mn2", "gd")
    assert result.volts == pytest.approx(1.8)
    assert result.time == pytest.approx(0.5e-9)


@pytest.mark.parametrize("gate, pair, volts", [(-0.5, "gd", 1.5), (2.2, "gs", 1.3)])
def test_device_stress_pairs(gate, pair, volts):
    nodes = {"time": [0.0, 1e-9], "d": [0.0, 1.0], "g": [0.0, gate], "s": [0.0, 0.9], "b": [0.0, 0.95]}
    result = device_stress(nodes, [("mn", "d", "g", "s", "b")])
    assert (result.pair, result.volts) == (pair, pytest.approx(volts))


def test_device_stress_unknown_node_raises():
    with pytest.raises(MeasurementError, match="d3"):
        device_stress(stress_nodes(), [("mn1", "d3", "g1", "s1", "0")])


# Loss split and switching

def test_resistor_loss_of_known_sine():
    time = uneven_grid(4 * PERIOD + 20e-12)
    window = Window(0.0, F0, 4)
    node_a = 0.3 + 2.0 * np.sin(2 * np.pi * F0 * time)
    node_b = np.full_like(time, 0.3)
    assert resistor_loss(time, node_a, node_b, 10.0, window) == pytest.approx(0.2, rel=1e-3)
    assert resistor_loss(time, node_b, node_a, 20.0, window) == pytest.approx(0.1, rel=1e-3)


def test_resistor_loss_needs_positive_resistance():
    time = np.linspace(0, PERIOD, 50)
    with pytest.raises(MeasurementError):
        resistor_loss(time, time, 0 * time, 0.0, Window(0.0, F0, 1))


def trapezoid(time, rise, high_from, high_to):
    """0 to 1 and back, with linear edges of `rise` centred on high_from and high_to of each period."""
    phase = np.mod(time, PERIOD)
    up = np.clip((phase - high_from) / rise + 0.5, 0, 1)
    down = np.clip((high_to - phase) / rise + 0.5, 0, 1)
    return np.minimum(up, down)


@pytest.mark.parametrize("swap", [False, True])
def test_overlap_fraction_known_answer(swap):
    time = np.linspace(0, 3 * PERIOD, 30001)
    window = Window(0.0, F0, 3)
    first = 1.2 * trapezoid(time, 1e-15, 0.0 * PERIOD + 1e-13, 0.6 * PERIOD)
    second = 1.2 * trapezoid(time, 1e-15, 0.5 * PERIOD, 0.9 * PERIOD)
    if swap:
        first, second = second, first
    assert overlap_fraction(time, first, second, window, 0.3) == pytest.approx(0.1, abs=2e-3)


def test_overlap_fraction_follows_threshold():
    time = np.linspace(0, 2 * PERIOD, 4001)
    window = Window(0.0, F0, 2)
    ramp = np.mod(time, PERIOD) / PERIOD
    assert overlap_fraction(time, ramp, np.ones_like(time), window, 0.25) == pytest.approx(0.75, abs=2e-3)
    assert overlap_fraction(time, ramp, 0 * time, window, 0.25) == 0


def test_transition_fraction_known_answer():
    time = uneven_grid(2 * PERIOD + 20e-12)
    window = Window(0.0, F0, 2)
    rise = 0.25 * PERIOD
    plate = 2.4 * trapezoid(time, rise, 0.3 * PERIOD, 0.7 * PERIOD)
    assert transition_fraction(time, plate, 2.4, window) == pytest.approx(2 * 0.8 * 0.25, abs=2e-3)


def test_transition_fraction_rejects_bad_input():
    time = np.linspace(0, PERIOD, 100)
    window = Window(0.0, F0, 1)
    with pytest.raises(MeasurementError):
        transition_fraction(time, time, -1.0, window)
    with pytest.raises(MeasurementError):
        transition_fraction(time, time[:-1], 1.0, window)
    with pytest.raises(MeasurementError):
        transition_fraction(time, time, 1.0, Window(0.0, F0, 2))


def test_spice_values_and_resistors(tmp_path):
    from pauflo.netlist import spice_value, subckt_resistors
    assert spice_value("4.5f") == pytest.approx(4.5e-15)
    assert spice_value("{6.2832*2.44e9*4.75n/10}") == pytest.approx(7.2822, rel=1e-4)
    assert spice_value("2meg") == pytest.approx(2e6)
    for garbled in ("{1+}", "{x*2}", "abc", "{__import__}"):
        with pytest.raises(MeasurementError):
            spice_value(garbled)
    deck = tmp_path / "net.spice"
    deck.write_text(".subckt net a b vss\nL1 a m 1n\nRs_1 m b {2*5}\nR2 b vss 50\n.ends net\n")
    assert subckt_resistors(deck, "net") == [("Rs_1", "m", "b", 10.0), ("R2", "b", "vss", 50.0)]
    with pytest.raises(MeasurementError):
        subckt_resistors(deck, "other")


def test_check_cosim_refuses_a_library_that_did_not_load(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    log = tmp_path / "run.log"
    log.write_text("Total analysis time (seconds) = 1.0\n")
    check_cosim()
    log.write_text("Instance: aen   Message: d_cosim failed to load simulation binary x.so.\n")
    with pytest.raises(MeasurementError):
        check_cosim()
