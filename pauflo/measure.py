"""PA figures from settled whole-cycle windows."""

import math
from typing import NamedTuple

import numpy as np

from pauflo.waveform import MeasurementError, flattened, harmonic, product_mean


# Power

def dbm(watts):
    if not watts > 0:
        raise MeasurementError(f"power {watts} W has no dBm value")
    return 10 * math.log10(watts / 1e-3)


def output_power(time, voltage, window, load=50.0):
    """Fundamental power in watts into a resistive `load` from its voltage."""
    if not load > 0:
        raise MeasurementError(f"load must be a positive resistance, not {load}")
    return abs(harmonic(time, voltage, window, 1)) ** 2 / (2 * load)


def supply_power(time, voltage, current, window):
    """Power in watts delivered by a supply, from its voltage and ngspice branch current.

    ngspice counts branch current into the + node, so a source that delivers
    power shows a negative current and we negate the product.
    """
    delivered = -product_mean(time, voltage, current, window)
    if not delivered > 0:
        raise MeasurementError(
            f"supply absorbs {-delivered:.4g} W, so the current sign or the source is wrong")
    return delivered


def drain_efficiency(pout, psupply):
    """Drain efficiency in percent."""
    if not psupply > 0 or not pout >= 0:
        raise MeasurementError(f"no efficiency from pout {pout} W and supply {psupply} W")
    percent = 100 * pout / psupply
    if percent > 100:
        raise MeasurementError(f"efficiency of {percent:.1f}% means the wrong supply was measured")
    return percent


def hd3_dbc(time, voltage, window):
    fundamental = abs(harmonic(time, voltage, window, 1))
    if fundamental == 0:
        raise MeasurementError("no fundamental to refer HD3 to")
    third = abs(harmonic(time, voltage, window, 3))
    if third == 0:
        return -math.inf
    return 20 * math.log10(third / fundamental)


# Loss split and switching

def resistor_loss(time, node_a, node_b, ohms, window):
    """Mean power in watts dissipated in a resistor of `ohms` between two node voltages."""
    if not ohms > 0:
        raise MeasurementError(f"a loss resistor needs a positive value, not {ohms}")
    drop = np.asarray(node_a, dtype=float) - np.asarray(node_b, dtype=float)
    return product_mean(time, drop, drop, window) / ohms


# Time fractions are taken on a uniform grid of this many points a cycle, fine enough
# that the fraction is good to about 0.05% of the cycle for a few crossings a cycle.
_FRACTION_POINTS = 4096


def _cycle_grid(time, window, signals):
    time = np.asarray(time, dtype=float)
    if time.size < 2 or np.any(np.diff(time) <= 0):
        raise MeasurementError("time must be strictly increasing")
    if window.start < time[0] or window.stop > time[-1] * (1 + 1e-9):
        raise MeasurementError(f"window [{window.start:.6g}, {window.stop:.6g}) lies outside the record")
    count = _FRACTION_POINTS * window.cycles
    grid = window.start + (np.arange(count) + 0.5) * (window.stop - window.start) / count
    values = []
    for signal in signals:
        signal = np.asarray(signal, dtype=float)
        if signal.ndim == 0:
            signal = np.full_like(time, signal)
        if signal.shape != time.shape or not np.all(np.isfinite(signal)):
            raise MeasurementError("a signal must be finite and as long as the time record")
        values.append(np.interp(grid, time, signal))
    return values


def overlap_fraction(time, n_drive, p_drive, window, threshold):
    """Share of the window in which both switches conduct.

    A switch conducts while its drive (N1's gate-source voltage, P1's source-gate voltage) exceeds
    `threshold`.
    """
    n_drive, p_drive = _cycle_grid(time, window, [n_drive, p_drive])
    return float(np.mean((n_drive > threshold) & (p_drive > threshold)))


def transition_fraction(time, plate, rail, window, low=0.1, high=0.9):
    """Share of the window in which the plate lies between `low` and `high` of the rail."""
    if not 0 < low < high < 1:
        raise MeasurementError(f"transition limits {low} and {high} must lie inside (0, 1) in order")
    plate, rail = _cycle_grid(time, window, [plate, rail])
    if not np.all(rail > 0):
        raise MeasurementError("the rail must be positive")
    level = plate / rail
    return float(np.mean((level > low) & (level < high)))


# Back-off

class Backoff(NamedTuple):
    value: float
    target_dbm: float
    lower: int
    upper: int


def backoff_value(states, peak_dbm, backoff_db):
    """Interpolate a value at peak_dbm - backoff_db, linear in output dB.

    `states` holds (pout_dbm, value) pairs in any order. The two states that
    bracket the target are returned by their position in `states`.
    """
    target = peak_dbm - backoff_db
    points = [(float(pout), float(value), index) for index, (pout, value) in enumerate(states)]
    if not math.isfinite(target) or any(not (math.isfinite(p) and math.isfinite(v)) for p, v, _ in points):
        raise MeasurementError("back-off states and target must be finite")

    below = [point for point in points if point[0] <= target]
    above = [point for point in points if point[0] >= target]
    if not below or not above:
        levels = sorted(point[0] for point in points)
        raise MeasurementError(f"no pair of states brackets {target:.3f} dBm (states at {levels} dBm)")

    lower = max(below, key=lambda point: point[0])
    upper = min(above, key=lambda point: point[0])
    if upper[0] == lower[0]:
        return Backoff(lower[1], target, lower[2], upper[2])

    fraction = (target - lower[0]) / (upper[0] - lower[0])
    return Backoff(lower[1] + fraction * (upper[1] - lower[1]), target, lower[2], upper[2])


# Envelope settling

class Settling(NamedTuple):
    percent: float
    cycle_start: float
    final: float


def envelope_settling(starts, amplitudes, edge, delay=10e-9, final_cycles=10, min_cycles=20,
                      tolerance=0.005):
    """Largest envelope error in percent of its final value, from the cycle that holds edge + delay on.

    The final value is the mean of the last `final_cycles` amplitudes, which must
    agree to within `tolerance` of it.
    """
    starts = np.asarray(starts, dtype=float)
    amplitudes = np.asarray(amplitudes, dtype=float)
    if starts.shape != amplitudes.shape or starts.ndim != 1:
        raise MeasurementError("cycle starts and amplitudes differ in shape")
    if not (np.all(np.isfinite(starts)) and np.all(np.isfinite(amplitudes))):
        raise MeasurementError("cycle starts or amplitudes hold NaN or inf")
    if np.any(np.diff(starts) <= 0):
        raise MeasurementError("cycle starts must increase")
    if min_cycles < final_cycles or final_cycles < 1:
        raise MeasurementError("min_cycles must cover final_cycles")

    if starts.size < 2:
        raise MeasurementError("settling needs at least two cycles")

    # A cycle that ends at edge + delay up to rounding is left out, and the one it leads to is kept.
    period = starts[1] - starts[0]
    ends = np.append(starts[1:], starts[-1] + period)
    after = ends > edge + delay + 1e-6 * period
    count = int(np.count_nonzero(after))
    if count < min_cycles:
        raise MeasurementError(
            f"{count} cycles end after {edge + delay:.6g} s, {min_cycles} needed")

    tail = amplitudes[-final_cycles:]
    final = float(np.mean(tail))
    if not final > 0:
        raise MeasurementError("final envelope amplitude is not positive")
    spread = float(np.max(tail) - np.min(tail)) / final
    if spread > tolerance:
        raise MeasurementError(
            f"final {final_cycles} cycles vary by {spread:.3%}, limit {tolerance:.3%}")

    errors = np.abs(amplitudes[after] - final) / final * 100
    worst = int(np.argmax(errors))
    return Settling(float(errors[worst]), float(starts[after][worst]), final)


# Code staircase

def order_faults(dwells):
    """Positions i where dwell i + 1 has the same mode as dwell i and its output does not rise."""
    dwells = list(dwells)
    faults = []
    for index in range(len(dwells) - 1):
        (mode, output), (next_mode, next_output) = dwells[index], dwells[index + 1]
        if mode == next_mode and not next_output > output:
            faults.append(index)
    return faults


def order_errors(dwells):
    """Adjacent dwells (mode, output) of the same mode, in bench order, whose output does not rise."""
    return len(order_faults(dwells))


# Device stress

class Stress(NamedTuple):
    volts: float
    device: str
    pair: str
    time: float


_GROUND = ("0", "vss")


def device_stress(nodes, devices):
    """Largest |Vgs|, |Vgd|, |Vgb| or |Vds| over time and devices.

    `nodes` maps node names (net or v(net)) to waveforms, as from read_table.
    `devices` holds (name, drain, gate, source, bulk) node names. Nodes 0 and
    vss read as ground unless the table has them.
    """
    table = {str(name).lower(): np.asarray(values, dtype=float) for name, values in nodes.items()}
    time = table.get("time")

    def voltage(node):
        key = str(node).lower()
        for name in (key, f"v({key})", flattened(f"v({key})")):
            if name in table:
                if not np.all(np.isfinite(table[name])):
                    raise MeasurementError(f"node {node!r} holds NaN or inf")
                return table[name]
        if key in _GROUND:
            return np.zeros(1)
        raise MeasurementError(f"unknown node {node!r}")

    worst = None
    for name, drain, gate, source, bulk in devices:
        d, g, s, b = (voltage(node) for node in (drain, gate, source, bulk))
        try:
            differences = (("gs", g - s), ("gd", g - d), ("gb", g - b), ("ds", d - s))
        except ValueError:
            raise MeasurementError(f"node waveforms of {name} differ in length") from None
        for pair, difference in differences:
            magnitude = np.abs(difference)
            index = int(np.argmax(magnitude))
            if worst is None or magnitude[index] > worst.volts:
                when = float(time[index]) if time is not None and magnitude.size == time.size else math.nan
                worst = Stress(float(magnitude[index]), name, pair, when)

    if worst is None:
        raise MeasurementError("no devices to check")
    return worst
