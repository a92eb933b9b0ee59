"""ngspice tables and whole-cycle analysis of their waveforms."""

import math
import warnings
from dataclasses import dataclass
from pathlib import Path

import numpy as np


class MeasurementError(Exception):
    """A record that cannot give a figure we would trust."""


def flattened(name):
    """The name that a probe of a net inside a cell of an extracted, flat instance takes.

    The extracted netlist joins the cell path below the instance with underscores, so
    v(xdut.xmp7.gn) becomes v(xdut.xmp7_gn).
    """
    if not (name.startswith("v(") and name.endswith(")")):
        return name
    parts = name[2:-1].split(".")
    if len(parts) < 3:
        return name
    return f"v({parts[0]}.{'_'.join(parts[1:])})"


class Table(dict):
    """Vectors by name, looked up without regard to case, under their schematic or extracted names."""

    def _key(self, name):
        key = name.lower()
        if not super().__contains__(key) and super().__contains__(flattened(key)):
            return flattened(key)
        return key

    def __getitem__(self, name):
        return super().__getitem__(self._key(name))

    def __contains__(self, name):
        return isinstance(name, str) and super().__contains__(self._key(name))

    def get(self, name, default=None):
        return super().get(self._key(name), default)


# Reading wrdata tables

def read_table(path, required=()):
    """Read a wrdata table (wr_singlescale, wr_vecnames) into a Table of arrays."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise MeasurementError(f"{path}: cannot read ({error.strerror or error})") from None

    lines = text.splitlines()
    header_index = next((index for index, line in enumerate(lines) if line.strip()), None)
    if header_index is None:
        raise MeasurementError(f"{path}: empty file")

    names = [name.lower() for name in lines[header_index].split()]
    if "time" not in names:
        raise MeasurementError(f"{path}: header has no time column: {lines[header_index].strip()!r}")
    repeated = sorted({name for name in names if names.count(name) > 1})
    if repeated:
        raise MeasurementError(f"{path}: repeated columns {repeated}")

    body = lines[header_index + 1:]
    first_line = header_index + 2
    with warnings.catch_warnings():
        warnings.simplefilter("ignore", UserWarning)
        try:
            data = np.loadtxt(body, ndmin=2)
        except ValueError:
            raise MeasurementError(f"{path}: {_locate_fault(body, first_line)}") from None

    if data.size == 0:
        raise MeasurementError(f"{path}: no data rows")
    if data.shape[1] != len(names):
        raise MeasurementError(f"{path}: {data.shape[1]} columns of data under {len(names)} names")

    bad_rows, bad_columns = np.nonzero(~np.isfinite(data))
    if bad_rows.size:
        raise MeasurementError(
            f"{path}: line {first_line + bad_rows[0]}: "
            f"{names[bad_columns[0]]} is {data[bad_rows[0], bad_columns[0]]}")

    table = Table((name, np.ascontiguousarray(data[:, column])) for column, name in enumerate(names))

    steps = np.diff(table["time"])
    if np.any(steps <= 0):
        row = int(np.argmax(steps <= 0)) + 1
        raise MeasurementError(f"{path}: line {first_line + row}: time does not increase")

    missing = [name for name in required if name not in table]
    if missing:
        raise MeasurementError(f"{path}: missing vectors {missing}, have {names}")
    return table


def _locate_fault(lines, first_line_number):
    width = None
    for offset, line in enumerate(lines):
        fields = line.split()
        if not fields:
            continue
        number = first_line_number + offset
        for field in fields:
            try:
                float(field)
            except ValueError:
                return f"line {number}: {field!r} is not a number"
        if width is None:
            width = len(fields)
        elif len(fields) != width:
            return f"line {number}: {len(fields)} values where earlier rows have {width}"
    return "unreadable data"


# Windows of whole LO cycles

@dataclass(frozen=True)
class Window:
    """Exactly `cycles` LO periods starting at `start`, so [start, stop)."""

    start: float
    frequency: float
    cycles: int

    def __post_init__(self):
        if not (math.isfinite(self.start) and math.isfinite(self.frequency) and self.frequency > 0):
            raise MeasurementError(f"bad window start {self.start} or frequency {self.frequency}")
        if isinstance(self.cycles, bool) or not float(self.cycles).is_integer() or self.cycles < 1:
            raise MeasurementError(f"a window must hold a whole number of cycles, not {self.cycles}")
        object.__setattr__(self, "cycles", int(self.cycles))

    @classmethod
    def between(cls, start, stop, frequency, tolerance=1e-3):
        """The window [start, stop), which must span whole cycles to within `tolerance` of one."""
        count = (stop - start) * frequency
        whole = round(count)
        if whole < 1 or abs(count - whole) > tolerance:
            raise MeasurementError(f"[{start:.6g}, {stop:.6g}) holds {count:.4f} cycles, not a whole number")
        return cls(start, frequency, whole)

    @property
    def period(self):
        return 1.0 / self.frequency

    @property
    def stop(self):
        return self.start + self.cycles / self.frequency

    def boundaries(self):
        return self.start + np.arange(self.cycles + 1) / self.frequency


# Fourier integrals of piecewise-linear records

# Span slack at each end of the record, in LO periods. It absorbs rounding of
# computed cycle boundaries against the printed time of the last sample.
_SLACK = 1e-6


def _record(time, *signals):
    time = np.asarray(time, dtype=float)
    if time.ndim != 1 or time.size < 2:
        raise MeasurementError("a record needs at least two samples")
    if np.any(np.diff(time) <= 0) or not np.all(np.isfinite(time)):
        raise MeasurementError("time must be finite and strictly increasing")
    arrays = []
    for signal in signals:
        signal = np.asarray(signal, dtype=float)
        if signal.ndim == 0:
            signal = np.full_like(time, signal)
        if signal.shape != time.shape:
            raise MeasurementError(f"signal has {signal.size} samples against {time.size} times")
        if not np.all(np.isfinite(signal)):
            raise MeasurementError("signal holds NaN or inf")
        arrays.append(signal)
    return time, arrays


def _check_span(time, boundaries, period):
    slack = _SLACK * period
    if boundaries[0] < time[0] - slack or boundaries[-1] > time[-1] + slack:
        raise MeasurementError(
            f"window [{boundaries[0]:.6g}, {boundaries[-1]:.6g}) lies outside the record "
            f"[{time[0]:.6g}, {time[-1]:.6g}]")


def _split(time, signals, boundaries):
    # Resample onto the record's own points plus every boundary so each cycle
    # is integrated exactly over its own span.
    inside = time[(time > boundaries[0]) & (time < boundaries[-1])]
    grid = np.union1d(inside, boundaries)
    values = [np.interp(grid, time, signal) for signal in signals]
    edges = np.searchsorted(grid, boundaries)
    return grid, values, edges


def _linear_weights(theta):
    # Weights of the two ends of a linear segment in the integral of
    # x(u) exp(-j theta u) over u in [0, 1]. Small theta uses the series because
    # the closed form cancels badly there.
    a = 1j * theta
    first = np.empty_like(a)
    second = np.empty_like(a)

    small = np.abs(theta) < 0.5
    term = np.ones(np.count_nonzero(small), dtype=complex)
    first_sum = np.zeros_like(term)
    second_sum = np.zeros_like(term)
    for n in range(18):
        first_sum += term / ((n + 1) * (n + 2))
        second_sum += term / (n + 2)
        term = term * -a[small] / (n + 1)
    first[small] = first_sum
    second[small] = second_sum

    large = ~small
    decay = np.exp(-a[large])
    second[large] = (1 - decay - a[large] * decay) / a[large] ** 2
    first[large] = (1 - decay) / a[large] - second[large]
    return first, second


def _segment_fourier(grid, values, omega):
    steps = np.diff(grid)
    first, second = _linear_weights(omega * steps)
    phase = np.exp(-1j * omega * (grid[:-1] - grid[0]))
    return steps * phase * (values[:-1] * first + values[1:] * second)


def cycle_coefficients(time, signal, boundaries, order=1, frequency=None):
    """Complex amplitude of harmonic `order` over each interval between `boundaries`.

    The fundamental period is taken from `frequency`, or from the first interval.
    Order 0 gives the interval mean. Phase is referred to time zero.
    """
    time, (signal,) = _record(time, signal)
    boundaries = np.asarray(boundaries, dtype=float)
    if boundaries.size < 2 or np.any(np.diff(boundaries) <= 0):
        raise MeasurementError("boundaries must be increasing")
    if frequency is None:
        frequency = 1.0 / (boundaries[1] - boundaries[0])
    _check_span(time, boundaries, 1.0 / frequency)

    grid, (values,), edges = _split(time, [signal], boundaries)
    omega = 2 * math.pi * order * frequency
    integrals = np.add.reduceat(_segment_fourier(grid, values, omega), edges[:-1])

    scale = (1.0 if order == 0 else 2.0) / np.diff(boundaries)
    return scale * integrals * np.exp(-1j * omega * grid[0])


def harmonic(time, signal, window, order=1):
    """Complex amplitude of harmonic `order` of `signal` over `window` (order 0 gives the mean)."""
    bounds = [window.start, window.stop]
    return cycle_coefficients(time, signal, bounds, order, window.frequency)[0]


def window_mean(time, signal, window):
    return harmonic(time, signal, window, order=0).real


def product_mean(time, first, second, window):
    """Mean of first * second over `window`, exact for linear segments of both."""
    time, (first, second) = _record(time, first, second)
    bounds = np.array([window.start, window.stop])
    _check_span(time, bounds, window.period)

    grid, (a, b), _ = _split(time, [first, second], bounds)
    steps = np.diff(grid)
    integral = np.sum(steps * (2 * a[:-1] * b[:-1] + a[:-1] * b[1:] + a[1:] * b[:-1] + 2 * a[1:] * b[1:])) / 6
    return integral / (bounds[1] - bounds[0])


# Cycle-by-cycle envelope

def cycle_envelope(time, signal, frequency, reference=0.0, order=1):
    """Start times and amplitudes of every whole cycle from `reference` to the end of the record."""
    time = np.asarray(time, dtype=float)
    if time.size < 2:
        raise MeasurementError("a record needs at least two samples")
    if reference < time[0] - _SLACK / frequency:
        raise MeasurementError(f"reference {reference:.6g} lies before the record starts at {time[0]:.6g}")

    count = math.floor((time[-1] - reference) * frequency + _SLACK)
    if count < 1:
        raise MeasurementError("the record holds no whole cycle after the reference")
    boundaries = reference + np.arange(count + 1) / frequency
    coefficients = cycle_coefficients(time, signal, boundaries, order, frequency)
    return boundaries[:-1], np.abs(coefficients)


# Settled window

def _spread(values):
    middle = np.mean(values)
    if middle == 0:
        return math.inf
    return float((np.max(values) - np.min(values)) / abs(middle))


def settled_window(time, signal, frequency, cycles, earliest=None, reference=0.0,
                   tolerance=0.005, current=None, current_tolerance=0.005):
    """The last `cycles` whole cycles of the record, checked for settling.

    Cycles are counted from `reference`. The per-cycle fundamental amplitude of
    `signal` must vary by less than `tolerance` of its mean over the window,
    and the per-cycle mean of `current`, when given, by less than `current_tolerance`.
    """
    time = np.asarray(time, dtype=float)
    if time.size < 2:
        raise MeasurementError("a record needs at least two samples")

    end = math.floor((time[-1] - reference) * frequency + _SLACK)
    window = Window(reference + (end - cycles) / frequency, frequency, cycles)
    if window.start < time[0] - _SLACK * window.period:
        raise MeasurementError(
            f"the record ({time[0]:.6g} to {time[-1]:.6g} s) is too short for {cycles} whole cycles")
    if earliest is not None and window.start < earliest - _SLACK * window.period:
        raise MeasurementError(
            f"the last {cycles} cycles start at {window.start:.6g} s, before {earliest:.6g} s")

    amplitudes = np.abs(cycle_coefficients(time, signal, window.boundaries(), 1, frequency))
    spread = _spread(amplitudes)
    if not spread < tolerance:
        raise MeasurementError(
            f"not settled: cycle amplitude varies by {spread:.3%} over "
            f"[{window.start:.6g}, {window.stop:.6g}), limit {tolerance:.3%}")

    if current is not None:
        means = cycle_coefficients(time, current, window.boundaries(), 0, frequency).real
        spread = _spread(means)
        if not spread < current_tolerance:
            raise MeasurementError(
                f"not settled: cycle mean current varies by {spread:.3%} over "
                f"[{window.start:.6g}, {window.stop:.6g}), limit {current_tolerance:.3%}")
    return window
