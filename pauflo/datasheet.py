"""The generated tables and plots of doc/datasheet.md, from the build folder of one signoff run.

    python3 -m pauflo.datasheet build/signoff --run COMMIT
"""

import argparse
import csv
import fnmatch
import math
import re
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from .waveform import MeasurementError

CONFIGS = ("pauflo", "pa_array")
DATASHEET = Path("doc") / "datasheet.md"
README = Path("README.md")
PENDING = Path("signoff") / "pending"

# signoff's netlist column says "schematic" for every row of a configuration of kind models, so a
# row's netlist is named by the bench that measures it
SOURCES = {
    **dict.fromkeys(("fullscale", "backoff", "band", "step", "function", "stress", "segment"), "extracted array"),
    **dict.fromkeys(("cellchar", "cellstates", "idle", "powerup"), "extracted cell"),
    "model": "model",
    "agreement": "model and extracted array",
    "logic": "RTL and flow netlist",
    "flow": "flow netlist",
}
ARRAY_SOURCE = "extracted array"

# Figures of the run that no row holds: label, unit, bench, printed name
FIGURES = [
    ("Power from vdd2 at peak", "mW", "fullscale", "pvdd2_mw"),
    ("Power from vdd at peak", "mW", "fullscale", "pvdd_mw"),
    ("Power into the load at peak", "mW", "fullscale", "pload_mw"),
    ("Loss in the series inductors at peak", "mW", "fullscale", "loss_series_mw"),
    ("Loss in the lattice inductors at peak", "mW", "fullscale", "loss_lattice_mw"),
    ("Loss in the array, share of the vdd2 power", "%", "fullscale", "loss_array_pct"),
    ("N1 and P1 of an ON cell on together, share of the cycle", "%", "fullscale", "overlap_pct"),
    ("Plate in transition (10% to 90%), share of the cycle", "%", "fullscale", "transition_pct"),
    ("Peak output of the 6 dB search's own full-scale state", "dBm", "backoff", "peak_dbm"),
    ("Lower float count of the pair that brackets 6 dB", "LSB", "backoff", "de6_fcount_lower"),
    ("LO cycles used by the 6 dB search", "cycles", "backoff", "cycles_used"),
    ("Peak output at 2.2 GHz", "dBm", "band", "pout_2200_dbm"),
    ("Peak output at 2.44 GHz", "dBm", "band", "pout_2440_dbm"),
    ("Peak output at 2.7 GHz", "dBm", "band", "pout_2700_dbm"),
    ("State C over ground code 27", "dB", "function", "float_gain_db"),
    ("Largest window spread after PRE", "%", "function", "window_spread_pct"),
    ("Spread over the PRE dwell", "%", "function", "pre_spread_pct"),
    ("Largest device voltage in an ON cell turning on", "V", "stress", "on_turnon_vmax_v"),
    ("Largest device voltage in a steady ON cell", "V", "stress", "on_steady_vmax_v"),
    ("Largest device voltage in an ON cell at full scale, turn-on included", "V", "stress", "on_full_vmax_v"),
    ("Largest device voltage in an ON cell at state C with F_MIN", "V", "stress", "on_state_c_vmax_v"),
    ("Largest device voltage in an ON cell at state C with the largest fcount", "V", "stress",
     "on_state_c_largest_vmax_v"),
    ("Largest device voltage in an OFF cell over settled cycles at code 62", "V", "stress", "off_settled_vmax_v"),
    ("Cell plates, lowest", "V", "stress", "plate_min_v"),
    ("Cell plates, highest", "V", "stress", "plate_max_v"),
    ("Current of an OFF cell from vdd and vdd2", "uA", "idle", "idle_off_ua"),
    ("t, one side's load over the N stack's resistance with every cell ON", "", "cellchar", "t"),
    ("Resistance of an MSB cell's N stack, OFF", "ohm", "cellchar", "rstack_ohm"),
    ("Unit capacitance of an MSB cell, C", "fF", "model", "c_unit_msb_ff"),
    ("Floated-cell ratio r = C_par / C of an MSB cell, at state C's node swing", "", "model", "r"),
    ("Summing node's own capacitance, each side", "fF", "model", "c_node_ff"),
    ("Switch resistance of an MSB cell, ON at full scale", "ohm", "model", "r_on_msb"),
    ("Switch resistance of an MSB cell, ON in state C", "ohm", "model", "r_on_float_msb"),
    ("Series resistance of an OFF MSB cell", "ohm", "model", "r_off_msb"),
    ("Trimmed float count (model)", "LSB", "model", "trimmed_fcount"),
    ("State B, ground code 32 (model)", "dBm", "model", "state_b_dbm"),
    ("State C at the trimmed float count (model)", "dBm", "model", "state_c_dbm"),
    ("Signed mode step after trim, state C less state B (model)", "dB", "model", "mode_step_signed_db"),
    ("Signed mode step at F_NOM (model)", "dB", "model", "mode_step_raw_signed_db"),
    ("Peak output (model)", "dBm", "model", "pout_dbm"),
    ("Drain efficiency at peak (model)", "%", "model", "de_pct"),
    ("Peak output in the agreement bench (model)", "dBm", "agreement", "model_fullscale_dbm"),
    ("Peak output in the agreement bench (extracted array)", "dBm", "agreement", "transistor_fullscale_dbm"),
    ("State C at the model's trimmed count (model)", "dBm", "agreement", "model_backoff6_dbm"),
    ("State C at the model's trimmed count (extracted array)", "dBm", "agreement", "transistor_backoff6_dbm"),
]

PLOTS = ("pout_de_vs_code", "de_vs_pout", "pout_vs_frequency")
BAND = ((2.2, "pout_2200_dbm"), (2.44, "pout_2440_dbm"), (2.7, "pout_2700_dbm"))
CODES = range(64)
FULL_CODE = 63

VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
MODEL_HEADER = ["mode", "fcount", "code", "amplitude_v", "phase_deg", "pout_dbm", "de_pct"]
AGREEMENT_HEADER = ["point", "mode", "fcount", "code", "model_dbm", "transistor_dbm", "model_de_pct",
                    "transistor_de_pct"]
WHERE = re.compile(r"^(?P<corner>[a-z][a-z0-9_]*)(?: sample (?P<sample>[1-9][0-9]*))?$")
FIGURE_LINE = re.compile(r"^([A-Za-z_]\w*) = (.*)$")
BEGIN = re.compile(r"^<!-- begin generated: (\S+) -->$")
END = re.compile(r"^<!-- end generated: (\S+) -->$")


@dataclass
class Row:
    config: str
    group: str
    name: str
    figure: str
    about: str
    unit: str
    low: float | None
    high: float | None
    stretch: bool
    corners: list
    samples: int
    values: dict = field(default_factory=dict)

    @property
    def bench(self):
        return self.figure.split(".")[0]


@dataclass
class Config:
    name: str
    path: Path
    corners: list
    benches: dict
    rows: list


# Configuration files

def read_toml(path):
    try:
        text = path.read_text()
    except OSError as error:
        raise MeasurementError(f"{path}: cannot read ({error.strerror or error})") from None
    try:
        return text, tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise MeasurementError(f"{path}: not TOML ({error})") from None


def spec_groups(text):
    """The heading of each [[spec]] entry in file order: the first line of the last comment block above it,
    up to any semicolon."""
    groups, heading, block, blank = [], None, [], True
    for line in text.splitlines():
        stripped = line.strip()
        if not stripped:
            blank = True
            continue
        if stripped.startswith("#"):
            if blank:
                block = []
            block.append(stripped.lstrip("#").strip())
            blank = False
            continue
        if stripped == "[[spec]]":
            if block:
                heading = block[0].split(";")[0].strip()
            groups.append(heading)
        block, blank = [], False
    return groups


def spec_rows(root, path, config):
    text, data = read_toml(root / path)
    specs = data.get("spec", [])
    groups = spec_groups(text)
    if len(groups) != len(specs):
        raise MeasurementError(f"{path}: found {len(groups)} [[spec]] lines but {len(specs)} rows")
    rows = []
    for spec, group in zip(specs, groups):
        name = spec.get("name")
        figure = spec.get("figure", "")
        if not name or "." not in figure:
            raise MeasurementError(f"{path}: a [[spec]] row without a name or a BENCH.NAME figure ({spec})")
        rows.append(Row(config=config, group=group or str(path), name=name, figure=figure,
                        about=spec.get("about", ""), unit=spec.get("unit", ""), low=spec.get("min"),
                        high=spec.get("max"), stretch=bool(spec.get("stretch", False)),
                        corners=list(spec.get("corners", [])), samples=int(spec.get("samples", 0))))
    return rows, data


def read_config(root, name):
    """Rows, corners and benches of signoff/NAME.toml with the files it includes, included files first."""
    path = Path("signoff") / f"{name}.toml"
    own_rows, data = spec_rows(root, path, name)
    rows, corners, benches = [], [], {}
    includes = data.get("include", [])
    for include in [includes] if isinstance(includes, str) else includes:
        included_rows, included = spec_rows(root, Path(include), name)
        rows += included_rows
        corners += [corner["name"] for corner in included.get("corner", [])]
    rows += own_rows
    corners += [corner["name"] for corner in data.get("corner", [])]
    for bench in data.get("bench", []):
        benches[bench["name"]] = bench
    if not corners:
        raise MeasurementError(f"{path}: no [[corner]] in the file or its includes")
    return Config(name=name, path=path, corners=corners, benches=benches, rows=rows)


def expected_wheres(row, config):
    """The places (corner, or corner and sample) at which signoff must give the row a figure."""
    if row.samples:
        return [f"{config.corners[0]} sample {index}" for index in range(1, row.samples + 1)]
    if row.corners:
        return list(row.corners)
    if "no_corners" in config.benches.get(row.bench, {}):
        return config.corners[:1]
    return list(config.corners)


def bench_corners(config, bench):
    """Corners at which a bench runs: every corner of the rows that read it."""
    found = []
    for row in config.rows:
        if row.bench == bench and not row.samples:
            found += [where for where in expected_wheres(row, config) if where not in found]
    if not found:
        raise MeasurementError(f"{config.path}: no row reads the bench {bench}")
    return [corner for corner in config.corners if corner in found]


# values.csv and signoff/pending

def read_values(path, config):
    """Puts each figure of values.csv into its row's values, keyed by where."""
    if not path.is_file():
        raise MeasurementError(f"{path}: missing; it is written by signoff run {config.path}")
    rows = {row.name: row for row in config.rows}
    with open(path, newline="") as handle:
        lines = list(csv.reader(handle))
    if not lines or lines[0] != VALUES_HEADER:
        raise MeasurementError(f"{path}: the header is not {','.join(VALUES_HEADER)}")

    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(VALUES_HEADER):
            raise MeasurementError(f"{path}, line {number}: cannot read {','.join(fields)}")
        name, where, text, unit, _ = fields
        match = WHERE.match(where)
        try:
            value = float(text)
        except ValueError:
            value = math.nan
        if not match or match["corner"] not in config.corners or not math.isfinite(value):
            raise MeasurementError(f"{path}, line {number}: cannot read {','.join(fields)}")
        if name not in rows:
            raise MeasurementError(f"{path}, line {number}: no limits or configuration file of {config.path} "
                                   f"names the row {name}")
        row = rows[name]
        if unit != row.unit:
            raise MeasurementError(f"{path}, line {number}: unit '{unit}', but the row {name} is in '{row.unit}'")
        if where in row.values:
            raise MeasurementError(f"{path}, line {number}: a second figure of {name} at {where}")
        row.values[where] = value


def pending_keys(path):
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise MeasurementError(f"{path}: cannot read ({error.strerror or error})") from None
    return [line.split()[0] for line in lines if line.strip() and not line.lstrip().startswith("#")]


def on_pending(row, keys):
    """Whether signoff/pending holds the row.

    A stretch row never fails, so signoff refuses a NAME:spec:ROW key for it, and the project keeps such
    a row under a key of its own: the row's name or its bench's.
    """
    for key in keys:
        parts = key.split(":")
        if len(parts) == 1 and key in (row.name, row.bench):
            return True
        if len(parts) in (2, 3) and parts[1] == "spec" and fnmatch.fnmatchcase(row.config, parts[0]):
            if len(parts) == 2 or fnmatch.fnmatchcase(row.name, parts[2]):
                return True
    return False


def check_missing(config, keys):
    for row in config.rows:
        missing = [where for where in expected_wheres(row, config) if where not in row.values]
        if missing and not on_pending(row, keys):
            raise MeasurementError(f"the row {row.name} of {config.path} has no figure at {', '.join(missing)} "
                                   f"in values.csv and is not on {PENDING}")


# Figures printed by the benches

def figure_log(config, bench):
    """The log into which a bench prints its figures: command.log, a post script's post.log, or ngspice's run.log."""
    entry = config.benches.get(bench)
    if entry is None:
        raise MeasurementError(f"{config.path} has no [[bench]] named {bench}")
    if "command" in entry:
        return "command.log"
    return "post.log" if "post" in entry else "run.log"


def read_figures(path):
    """Every 'name = value' line of a log. Other lines are not figures."""
    if not path.is_file():
        raise MeasurementError(f"{path}: missing")
    found = {}
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), start=1):
        match = FIGURE_LINE.match(line.rstrip())
        if not match:
            continue
        try:
            value = float(match[2])
        except ValueError:
            raise MeasurementError(f"{path}, line {number}: cannot read '{line.strip()}'") from None
        if match[1] in found and found[match[1]] != value:
            raise MeasurementError(f"{path}, line {number}: {match[1]} printed twice with different values")
        found[match[1]] = value
    return found


class Logs:
    """The figures of every run folder that is read, each log read once."""

    def __init__(self, build, config):
        self.spec = Path(build) / config.name / "spec"
        self.config = config
        self.cache = {}

    def folder(self, bench, where):
        folder = self.spec / bench / where.replace(" ", "_")
        if not folder.is_dir():
            raise MeasurementError(f"{folder}: missing run folder")
        return folder

    def figure(self, bench, where, name, log=None):
        path = self.folder(bench, where) / (log or figure_log(self.config, bench))
        if path not in self.cache:
            self.cache[path] = read_figures(path)
        value = self.cache[path].get(name)
        if value is None or not math.isfinite(value):
            raise MeasurementError(f"{path}: no figure {name}")
        return value


# Tables

def number(value):
    """At most four significant figures, with a short exponent for very small or large values."""
    if value == 0:
        return "0"
    text = f"{value:.4g}"
    if "e" in text:
        mantissa, exponent = text.split("e")
        text = f"{mantissa}e{int(exponent)}"
    return text


def misses(row, value):
    return (row.low is not None and value < row.low) or (row.high is not None and value > row.high)


def marked(row, value):
    text = number(value)
    return f"**{text}**" if misses(row, value) else text


def margin(row, value):
    """How far a value lies inside the row's limits, negative outside. Without limits the largest is worst."""
    margins = ([value - row.low] if row.low is not None else []) + ([row.high - value] if row.high is not None else [])
    return min(margins) if margins else -value


def limit_text(row):
    parts = ([f"at least {number(row.low)}"] if row.low is not None else []) + \
            ([f"at most {number(row.high)}"] if row.high is not None else [])
    text = ", ".join(parts) or "none"
    return f"{text} (stretch)" if row.stretch else text


def places(row, corner):
    """(sample number or None, value) of every figure of the row at a corner."""
    found = []
    for where, value in row.values.items():
        match = WHERE.match(where)
        if match["corner"] == corner:
            found.append((match["sample"], value))
    return found


def corner_values(row, corner):
    return [value for _, value in places(row, corner)]


def corner_cell(row, corner, expected):
    found = places(row, corner)
    if not found:
        wanted = any(WHERE.match(where)["corner"] == corner for where in expected)
        return "not measured" if wanted else ""
    values = [value for _, value in found]
    if any(sample for sample, _ in found):
        worst = min(values, key=lambda value: margin(row, value))
        return f"{marked(row, worst)} (worst of {len(values)})"
    return marked(row, values[0])


def typical(row, corner):
    """The row's figure at the typical corner, or the mean of its samples there."""
    values = corner_values(row, corner)
    return sum(values) / len(values) if values else None


def cell(row, value):
    return "" if value is None else marked(row, value)


def escaped(text):
    return text.replace("|", "\\|")


def row_line(row, config):
    expected = expected_wheres(row, config)
    values = list(row.values.values())
    source = ARRAY_SOURCE if config.name != CONFIGS[0] else SOURCES.get(row.bench)
    if source is None:
        raise MeasurementError(f"{config.path}: the row {row.name} reads the bench {row.bench}, whose netlist "
                               f"the datasheet does not know")
    cells = [row.name, escaped(row.about), limit_text(row), row.unit]
    cells += [corner_cell(row, corner, expected) for corner in config.corners]
    cells += [cell(row, min(values) if values else None), cell(row, typical(row, config.corners[0])),
              cell(row, max(values) if values else None), source]
    return "| " + " | ".join(cells) + " |"


def performance_tables(configs):
    lines = ["A figure in bold misses its limit. A row run under mismatch gives its worst sample and the number "
             "of samples, and its typical figure is the mean of the samples."]
    for config in configs:
        header = ["Row", "What it is", "Limit", "Unit", *config.corners, "Min", "Typ", "Max", "Source"]
        groups = []
        for row in config.rows:
            if row.group not in groups:
                groups.append(row.group)
        for group in groups:
            title = group if config.name == CONFIGS[0] else f"{group} ({config.path})"
            lines += ["", f"**{title}**", "", "| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
            lines += [row_line(row, config) for row in config.rows if row.group == group]
    return "\n".join(lines)


def status(row, config):
    """Met, missed at the corners that miss, not measured, or reported for a row without a limit."""
    values = row.values
    if not values:
        return "not measured"
    if row.low is None and row.high is None:
        return "reported"
    missed = []
    for where, value in values.items():
        corner = WHERE.match(where)["corner"]
        if misses(row, value) and corner not in missed:
            missed.append(corner)
    if row.stretch:
        return f"stretch, missed at {', '.join(missed)}" if missed else "stretch, met"
    return f"missed at {', '.join(missed)}" if missed else "met"


def results_table(configs):
    """One line a row for the README: limit, unit, the figure at each corner, source and status."""
    corners = configs[0].corners
    header = ["Row", "Limit", "Unit", *corners, "Source", "Status"]
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    for config in configs:
        source_of = (lambda row: ARRAY_SOURCE) if config.name != CONFIGS[0] else (lambda row: SOURCES.get(row.bench))
        for row in config.rows:
            expected = expected_wheres(row, config)
            cells = [row.name if config.name == CONFIGS[0] else f"{row.name} ({config.path})", limit_text(row),
                     row.unit]
            cells += [corner_cell(row, corner, expected) if corner in config.corners else "" for corner in corners]
            cells += [source_of(row) or "", status(row, config)]
            lines.append("| " + " | ".join(cells) + " |")
    return "\n".join(lines)


def figures_table(config, logs):
    header = ["Figure", "Unit", *config.corners, "Printed as"]
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    for label, unit, bench, name in FIGURES:
        corners = bench_corners(config, bench)
        cells = [number(logs.figure(bench, corner, name)) if corner in corners else "" for corner in config.corners]
        lines.append("| " + " | ".join([label, unit, *cells, f"{bench}.{name}"]) + " |")
    return "\n".join(lines)


# Plot data

def read_csv(path, header):
    if not path.is_file():
        raise MeasurementError(f"{path}: missing")
    with open(path, newline="") as handle:
        lines = list(csv.reader(handle))
    if not lines or lines[0] != header:
        raise MeasurementError(f"{path}: the header is not {','.join(header)}")
    return lines[1:]


def numbers(path, line, fields, kinds):
    if len(fields) != len(kinds):
        raise MeasurementError(f"{path}, line {line}: cannot read {','.join(fields)}")
    try:
        return [kind(text) for kind, text in zip(kinds, fields)]
    except ValueError:
        raise MeasurementError(f"{path}, line {line}: cannot read {','.join(fields)}") from None


def model_curves(path, trimmed):
    """Output power and drain efficiency of the model against code: {mode: (codes, dBm, %)}.

    Code 0 gives no output, so its power (-inf dBm) and efficiency are left off the curves.
    """
    curves = {0: {}, 1: {}}
    for line, fields in enumerate(read_csv(path, MODEL_HEADER), start=2):
        mode, fcount, code, amplitude, _, pout, de = numbers(path, line, fields, [int, int, int] + [float] * 4)
        if mode not in curves or code not in CODES or code in curves[mode]:
            raise MeasurementError(f"{path}, line {line}: mode {mode} code {code} is not expected or repeated")
        if fcount != (trimmed if mode else 0):
            raise MeasurementError(f"{path}, line {line}: fcount {fcount} in mode {mode}, but the trimmed "
                                   f"fcount is {trimmed}")
        finite = math.isfinite(pout) and math.isfinite(de)
        if not finite and amplitude != 0:
            raise MeasurementError(f"{path}, line {line}: no power or efficiency at amplitude {amplitude} V")
        curves[mode][code] = (pout, de) if finite else None

    found = {}
    for mode, points in curves.items():
        if sorted(points) != list(CODES):
            raise MeasurementError(f"{path}: mode {mode} lacks codes {sorted(set(CODES) - set(points))}")
        kept = [(code, *points[code]) for code in CODES if points[code] is not None]
        found[mode] = tuple(list(column) for column in zip(*kept))
    return found


def agreement_points(path, trimmed):
    """Transistor output power and efficiency at the agreement bench's two points: {point: (dBm, %)}."""
    wanted = {"fullscale": (0, 0, FULL_CODE), "backoff6": (1, trimmed, FULL_CODE)}
    found = {}
    for line, fields in enumerate(read_csv(path, AGREEMENT_HEADER), start=2):
        point = fields[0]
        mode, fcount, code, _, pout, _, de = numbers(path, line, fields[1:], [int, int, int] + [float] * 4)
        if point not in wanted or point in found:
            raise MeasurementError(f"{path}, line {line}: point {point} is not expected or repeated")
        if (mode, fcount, code) != wanted[point]:
            raise MeasurementError(f"{path}, line {line}: {point} at mode {mode}, fcount {fcount} and code {code}, "
                                   f"not {wanted[point]}")
        if not (math.isfinite(pout) and math.isfinite(de)):
            raise MeasurementError(f"{path}, line {line}: {point} has no transistor figure")
        found[point] = (pout, de)
    if set(found) != set(wanted):
        raise MeasurementError(f"{path}: points {sorted(set(wanted) - set(found))} are missing")
    return found


def model_data(config, logs):
    """Per corner: the model's curves and the transistor points of fullscale, agreement and backoff."""
    data = {}
    for corner in bench_corners(config, "model"):
        trimmed = logs.figure("model", corner, "trimmed_fcount", log="command.log")
        if trimmed != int(trimmed):
            raise MeasurementError(f"model at {corner}: trimmed_fcount {trimmed} is not a count")
        trimmed = int(trimmed)
        peak = logs.figure("backoff", corner, "peak_dbm")
        data[corner] = {
            "model": model_curves(logs.folder("model", corner) / "model_codes.csv", trimmed),
            "agreement": agreement_points(logs.folder("agreement", corner) / "agreement_points.csv", trimmed),
            "fullscale": (logs.figure("fullscale", corner, "pout_dbm"), logs.figure("fullscale", corner, "de_pct")),
            "backoff": (peak - 6, logs.figure("backoff", corner, "de6_pct")),
        }
    return data


def band_data(config, logs):
    corner = bench_corners(config, "band")[0]
    return corner, [(frequency, logs.figure("band", corner, name)) for frequency, name in BAND]


# Plots

COLOURS = ("tab:blue", "tab:red", "tab:purple", "tab:green", "tab:orange", "tab:brown")
POINT_STYLES = {
    "fullscale": ("o", "transistors, fullscale bench"),
    "agreement": ("s", "transistors, agreement bench"),
    "backoff": ("^", "transistors, backoff bench at 6 dB"),
}


def pyplot():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot
    return matplotlib.pyplot


def legend_handles(corners, points):
    from matplotlib.lines import Line2D
    handles = [Line2D([], [], color=COLOURS[index], label=corner) for index, corner in enumerate(corners)]
    handles += [Line2D([], [], color="grey", label="model, ground mode"),
                Line2D([], [], color="grey", linestyle="--", label="model, float mode, trimmed fcount")]
    handles += [Line2D([], [], color="grey", marker=POINT_STYLES[point][0], markerfacecolor="none", linestyle="none",
                       label=POINT_STYLES[point][1]) for point in points]
    return handles


def transistor_points(data, with_backoff):
    """(kind, dBm, %) of every transistor point of one corner."""
    points = [("fullscale", *data["fullscale"])]
    points += [("agreement", *data["agreement"][name]) for name in ("fullscale", "backoff6")]
    if with_backoff:
        points.append(("backoff", *data["backoff"]))
    return points


def draw_code_plot(path, data):
    plt = pyplot()
    figure, (power, efficiency) = plt.subplots(1, 2, figsize=(8, 5), dpi=100)
    corners = list(data)
    for index, corner in enumerate(corners):
        colour = COLOURS[index]
        for mode, style in ((0, "-"), (1, "--")):
            codes, pout, de = data[corner]["model"][mode]
            power.plot(codes, pout, style, color=colour, linewidth=1)
            efficiency.plot(codes, de, style, color=colour, linewidth=1)

        # every transistor point is at code 63
        for kind, pout, de in transistor_points(data[corner], False):
            marker = POINT_STYLES[kind][0]
            power.plot(FULL_CODE, pout, marker, color=colour, markerfacecolor="none")
            efficiency.plot(FULL_CODE, de, marker, color=colour, markerfacecolor="none")

    power.set(xlabel="code", ylabel="output power (dBm)", xlim=(0, 65))
    efficiency.set(xlabel="code", ylabel="drain efficiency (%)", xlim=(0, 65))
    for axes in (power, efficiency):
        axes.grid(alpha=0.3)
    figure.legend(handles=legend_handles(corners, ("fullscale", "agreement")), loc="lower center", ncol=3,
                  fontsize=8, frameon=False)
    figure.tight_layout(rect=(0, 0.13, 1, 1))
    figure.savefig(path)
    plt.close(figure)


def draw_efficiency_plot(path, data):
    plt = pyplot()
    figure, axes = plt.subplots(figsize=(8, 5), dpi=100)
    corners = list(data)
    for index, corner in enumerate(corners):
        colour = COLOURS[index]
        for mode, style in ((0, "-"), (1, "--")):
            _, pout, de = data[corner]["model"][mode]
            axes.plot(pout, de, style, color=colour, linewidth=1)
        for kind, pout, de in transistor_points(data[corner], True):
            axes.plot(pout, de, POINT_STYLES[kind][0], color=colour, markerfacecolor="none")
    axes.set(xlabel="output power (dBm)", ylabel="drain efficiency (%)")
    axes.grid(alpha=0.3)
    axes.legend(handles=legend_handles(corners, ("fullscale", "agreement", "backoff")), loc="upper left",
                fontsize=8)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def draw_band_plot(path, corner, points):
    plt = pyplot()
    figure, axes = plt.subplots(figsize=(8, 5), dpi=100)
    frequencies, powers = zip(*points)
    axes.plot(frequencies, powers, "o-", color=COLOURS[0], label=f"{corner}, transistors, band bench")
    for frequency, pout in points:
        axes.annotate(number(pout), (frequency, pout), textcoords="offset points", xytext=(0, 8), ha="center",
                      fontsize=8)
    axes.set(xlabel="frequency (GHz)", ylabel="peak output power (dBm)", xticks=frequencies)
    low, high = min(powers), max(powers)
    axes.set_ylim(low - 1, high + 1)
    axes.grid(alpha=0.3)
    axes.legend(loc="upper right", fontsize=8)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


# Generated blocks of the datasheet

def opening(run, configs=CONFIGS[:1]):
    commands = " and ".join(f"`signoff run signoff/{name}.toml`" for name in configs)
    return f"pauflo/datasheet.py wrote this block from {commands} on commit {run} through `.ci/run`."


PLOT_TITLES = {
    "pout_de_vs_code": "Output power and drain efficiency against code",
    "de_vs_pout": "Drain efficiency against output power",
    "pout_vs_frequency": "Peak output power across the band",
}


def plot_block(run, name):
    return f"{opening(run)}\n\n![{PLOT_TITLES[name]}]({name}.png)"


def replace_blocks(text, blocks, path):
    """The datasheet with the text between each pair of markers replaced by its block."""
    lines = text.split("\n")
    out, seen, index = [], set(), 0
    while index < len(lines):
        line = lines[index]
        if END.match(line.strip()):
            raise MeasurementError(f"{path}, line {index + 1}: an end marker without its begin marker")
        begin = BEGIN.match(line.strip())
        if not begin:
            out.append(line)
            index += 1
            continue

        name = begin[1]
        if name not in blocks:
            raise MeasurementError(f"{path}, line {index + 1}: the script writes no block named {name}")
        if name in seen:
            raise MeasurementError(f"{path}, line {index + 1}: a second block named {name}")
        end = index + 1
        while end < len(lines) and not END.match(lines[end].strip()) and not BEGIN.match(lines[end].strip()):
            end += 1
        closing = END.match(lines[end].strip()) if end < len(lines) else None
        if not closing or closing[1] != name:
            raise MeasurementError(f"{path}: no '<!-- end generated: {name} -->' after line {index + 1}")
        out += [line, "", blocks[name], "", lines[end]]
        seen.add(name)
        index = end + 1

    missing = [name for name in blocks if name not in seen]
    if missing:
        raise MeasurementError(f"{path}: no '<!-- begin generated: {missing[0]} -->' marker")
    return "\n".join(out)


def load(root, build):
    """Every row of both configurations with its figures from values.csv, each missing figure checked
    against signoff/pending."""
    keys = pending_keys(root / PENDING)
    configs = []
    for name in CONFIGS:
        config = read_config(root, name)
        read_values(build / name / "spec" / "values.csv", config)
        check_missing(config, keys)
        configs.append(config)
    return configs


def make_blocks(configs, build, run):
    """The text of every generated block, with the data of the plots to draw."""
    product = configs[0]
    logs = Logs(build, product)
    blocks = {
        "performance": f"{opening(run, CONFIGS)}\n\n{performance_tables(configs)}",
        "figures": f"{opening(run)}\n\n{figures_table(product, logs)}",
    }
    model = model_data(product, logs)
    band = band_data(product, logs)
    for name in PLOTS:
        blocks[name] = plot_block(run, name)
    return blocks, model, band


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m pauflo.datasheet",
                                     description="Writes the generated blocks and plots of doc/datasheet.md, "
                                                 "and README.md's results, from one signoff run's build folder.")
    parser.add_argument("build", help="the build folder of signoff run, normally build/signoff")
    parser.add_argument("--run", required=True, help="the commit that the run was made on")
    parser.add_argument("--root", default=".", help="the project's root")
    args = parser.parse_args(argv)
    if not re.fullmatch(r"[0-9a-f]{7,40}", args.run):
        raise MeasurementError(f"--run {args.run} is not a commit")
    root, build = Path(args.root), Path(args.build)

    # every block is made before anything is written
    configs = load(root, build)
    blocks, model, band = make_blocks(configs, build, args.run)
    datasheet, readme = root / DATASHEET, root / README
    texts = {}
    for path, wanted in ((datasheet, blocks), (readme, {"results": f"{opening(args.run, CONFIGS)}\n\n"
                                                                   f"{results_table(configs)}"})):
        try:
            text = path.read_text()
        except OSError as error:
            raise MeasurementError(f"{path}: cannot read ({error.strerror or error})") from None
        texts[path] = replace_blocks(text, wanted, path)

    folder = datasheet.parent
    draw_band_plot(folder / "pout_vs_frequency.png", *band)
    draw_code_plot(folder / "pout_de_vs_code.png", model)
    draw_efficiency_plot(folder / "de_vs_pout.png", model)
    for path, text in texts.items():
        path.write_text(text)
    print(f"datasheet: wrote {datasheet}, its plots and {readme}'s results from {build} on commit {args.run}")


if __name__ == "__main__":
    try:
        main()
    except MeasurementError as error:
        sys.exit(f"datasheet: {error}")
