"""The envelope model's parameters from runs of the extracted cells, its sweep in Icarus, and the trim."""

import csv
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from .ngspice import Session, text_of
from .waveform import MeasurementError, cycle_coefficients, read_table, settled_window

ROOT = Path(__file__).resolve().parent.parent
MODEL = ROOT / "model" / "pa_model.sv"
SWEEP_BENCH = ROOT / "benches" / "pa_model_tb.sv"
DECODER = ROOT / "rtl" / "pa_decoder.sv"

F0 = 2.44e9
LOAD = 50.0

# Decoder and mode switch
F_MIN = 30
F_NOM = 36
K_SW = 32

# Cell sizes as the model numbers them, with their subcircuits and weights in LSB
SIZES = [("msb", "pa_cell", 4), ("b1", "pa_cell_b1", 2), ("b0", "pa_cell_b0", 1)]
MSB_CELLS = 15

# The large-signal run: each cell drives its share of a state's load from pa_lodrv's side a. It runs
# until every cell's current amplitude varies by less than SETTLED over its last 8 cycles, tried at
# each cycle end from FIRST_CYCLE up to CYCLES. A lone cell's coupled P1 gate drifts for tens of cycles
# at ss_hot, by about 0.1% a cycle after 24, so 1% is asked, which moves the switch resistance by less
# than 1%.
FIRST_CYCLE = 16
CYCLES = 40
WINDOW_CYCLES = 8
STEP_CAP = "5p"
SETTLED = 0.01


def log(message):
    print(message, file=sys.stderr, flush=True)


# Decks

def header_lines(title, header, netlist):
    return [f"PAUFLO model: {title}", f".include {header}", f".include {netlist}"]


def rails():
    """The carrier, the supplies with the enable buffers' own, and the bias ladder."""
    return [f".param f0={F0}", "Vvdd vdd 0 {vdd}", "Vvdd2 vdd2 0 {vdd2}", "Vbench vdd_bench 0 {vdd}",
            "Xbias vcasn vcasp vpb vdd2 0 pa_bias"]


def network_deck(header, netlist):
    """The output network driven from either side at the carrier, and the bias ladder's rail power."""
    lines = header_lines("output network at the carrier and the bias ladder", header, netlist)
    lines += [
        "Vvdd vdd 0 {vdd}",
        "Vvdd2 vdd2 0 {vdd2}",
        "Vbench vdd_bench 0 {vdd}",
        "Vbias vdd2_bias 0 {vdd2}",
        "Xbias vcasn vcasp vpb vdd2_bias 0 pa_bias",
        "Xdlow low 0 vdd_bench 0 sg13g2_buf_2",
        "",
        "* the LO load of one cell of each size, OFF, as the large-signal run holds them",
        "Vlo_n lo_n 0 dc 0 ac 1",
        "Vlo_p lo_p 0 dc 0 ac 1",
    ]
    for name, subckt, _ in SIZES:
        lines.append(f"X{name} rf_{name} plate_{name} lo_n lo_p low low vcasn vcasp vpb vdd vdd2 0 {subckt}")
        lines.append(f"Rrf_{name} rf_{name} 0 50")
    lines += [
        "",
        "* one copy driven at rf_p, one at rf_n, the other node held at 0 V",
        "Vdrive_pp np1 0 dc 0 ac 1",
        "Vdrive_pn nn1 0 dc 0 ac 0",
        "Xnet1 np1 nn1 out1 0 balun",
        "Rload1 out1 0 50",
        "Vdrive_np np2 0 dc 0 ac 0",
        "Vdrive_nn nn2 0 dc 0 ac 1",
        "Xnet2 np2 nn2 out2 0 balun",
        "Rload2 out2 0 50",
        "",
        ".control",
        "op",
        "let bias_w = -i(vbias)*v(vdd2_bias)",
        'echo "p_static = $&bias_w"',
        f"ac lin 1 {F0} {F0}",
    ]
    for drive, first in (("p", "1"), ("n", "2")):
        for port, source in (("p", f"vdrive_{drive}p"), ("n", f"vdrive_{drive}n")):
            # current into the network at each port per volt at the driven port
            lines += [f"let y = -i({source})", "let yr = real(y)", "let yi = imag(y)",
                      f'echo "y_{port}{drive}_re = $&yr"', f'echo "y_{port}{drive}_im = $&yi"']
        lines += [f"let h = v(out{first})", "let hr = real(h)", "let hi = imag(h)",
                  f'echo "h_{drive}_re = $&hr"', f'echo "h_{drive}_im = $&hi"']
    for phase in ("n", "p"):
        lines += [f"let c = imag(-i(vlo_{phase}))/(2*pi*{F0})", f'echo "cells_lo_{phase}_f = $&c"']
    lines += ["rusage time", ".endc", ".end"]
    return "\n".join(lines) + "\n"


# Idle cells are measured in a transient rather than an AC run, because a DC solution may leave a
# level-shifter latch on the wrong side: in the MSB cell at ss_cold the on latch came up ON in FLOAT,
# P1 conducted and the floated capacitance read 61% of C against 40% at tt. Here the latches start
# where each state puts them, as in the array benches, and each summing node is driven with a sine at
# the carrier for IDLE_CYCLES, the last 8 measured. The first run drives IDLE_SWING.
IDLE_SWING = {"off": 0.5, "float": 0.5}
IDLE_CYCLES = 16
IDLE_STATES = {"off": (0, 0), "float": (0, 1)}


def idle_deck(header, netlist, swings=IDLE_SWING, record="model_idle.txt"):
    """Each cell size in OFF and in FLOAT, its summing node driven by a sine."""
    lines = header_lines("cell sizes in OFF and FLOAT at the carrier", header, netlist) + rails()
    lines += [
        "Xdlow low 0 vdd_bench 0 sg13g2_buf_2",
        "Xdhigh high vdd_bench vdd_bench 0 sg13g2_buf_2",
    ]
    cells = text_of(netlist)
    probes = []
    for state, (enable, floated) in IDLE_STATES.items():
        en = "high" if enable else "low"
        fl = "high" if floated else "low"
        on_latch, hold_latch = ("{vdd}", "{vdd2}"), (("{vdd}", "{vdd2}") if floated else ("{vdd2}", "{vdd}"))
        for name, subckt, _ in SIZES:
            latch = latch_prefix(cells, subckt)
            cell = f"x{state}_{name}"
            lines += [f"Vsense_{state}_{name} drive_{state}_{name} rf_{state}_{name} 0",
                      f"Vdrive_{state}_{name} drive_{state}_{name} 0 sin(0 {swings[state]:.6g} {{f0}})",
                      f"X{state}_{name} rf_{state}_{name} plate_{state}_{name} low low {en} {fl} "
                      f"vcasn vcasp vpb vdd vdd2 0 {subckt}",
                      f".ic v({cell}.{latch}h)={on_latch[0]} v({cell}.{latch}hb)={on_latch[1]} "
                      f"v({cell}.{latch}q)={hold_latch[0]} v({cell}.{latch}qb)={hold_latch[1]}"]
            if floated:
                lines.append(f".ic v(plate_{state}_{name})={{vdd}}")
            probes.append(f"i(vsense_{state}_{name})")
    stop = IDLE_CYCLES / F0
    lines += [
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        f"tran {STEP_CAP} {stop:.6e}",
        "rusage time",
        f"wrdata {record} {' '.join(probes)}",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def idle_impedances(folder, swings=IDLE_SWING, record="model_idle.txt"):
    """Series impedance of each size in OFF and in FLOAT, from the drive's and the current's fundamentals."""
    names = [f"i(vsense_{state}_{name})" for state in IDLE_STATES for name, _, _ in SIZES]
    data = read_table(folder / record, names)
    time = data["time"]
    found = {}
    for state in IDLE_STATES:
        for name, _, _ in SIZES:
            current = data[f"i(vsense_{state}_{name})"]
            window = settled_window(time, current, F0, WINDOW_CYCLES, tolerance=0.005)
            bounds = window.boundaries()
            current_fundamental = np.mean(cycle_coefficients(time, current, bounds, 1, F0))
            drive = swings[state] * np.exp(-0.5j * math.pi)
            found[f"{state}_{name}"] = complex(drive / current_fundamental)
    return found


def large_signal_deck(header, netlist, shares, lo_loads):
    """One cell of each size ON, each into its share of a state's load, from pa_lodrv's side a.

    shares maps a size to the (ohms, henries or farads) of the series load that stands for the rest
    of the array and the output network in that state. lo_loads maps each LO phase (an, ap, bn, bp) to
    the capacitance that stands for the rest of the array's load on it. The deck has no analysis of
    its own: run_until_settled drives it.
    """
    lines = header_lines("each cell size ON into its share of a state's load", header, netlist)
    lines += [
        f".param f0={F0} tedge=30p ton=0.3n",
        "Vvdd vdd 0 {vdd}",
        "Vvdd2 vdd2 0 {vdd2}",
        "Vbench vdd_bench 0 {vdd}",
        "Vlop lop_s 0 pulse(0 {vdd} 0 {tedge} {tedge} {0.5/f0-tedge} {1/f0})",
        "Rlop lop_s lo_p 50",
        "Vlon lon_s 0 pulse({vdd} 0 0 {tedge} {tedge} {0.5/f0-tedge} {1/f0})",
        "Rlon lon_s lo_n 50",
        "Xlodrv lo_p lo_n lo_an lo_ap lo_bn lo_bp vdd 0 pa_lodrv",
        "Xbias vcasn vcasp vpb vdd2 0 pa_bias",
        "",
        "* the LO load of the cells that are not here, and of the drawn tree, on both sides",
    ]
    for side in ("a", "b"):
        for phase in ("n", "p"):
            lines.append(f"Clo_{side}{phase} lo_{side}{phase} 0 {lo_loads[side + phase]:.4e}")
    lines += [
        "",
        "Ven en_s 0 pwl(0 0 {ton} 0 {ton+50p} {vdd})",
        "Ren en_s en_i 200",
        "Xden en en_i vdd_bench 0 sg13g2_buf_2",
        "Xdfl fl 0 vdd_bench 0 sg13g2_buf_2",
    ]
    cells = text_of(netlist)
    for name, subckt, _ in SIZES:
        ohms, reactive = shares[name]
        latch = latch_prefix(cells, subckt)
        lines += [f"X{name} rf_{name} plate_{name} lo_an lo_ap en fl vcasn vcasp vpb vdd vdd2 0 {subckt}",
                  f".ic v(x{name}.{latch}h)={{vdd}} v(x{name}.{latch}hb)={{vdd2}} v(x{name}.{latch}q)={{vdd2}} "
                  f"v(x{name}.{latch}qb)={{vdd}}",
                  f"Vsense_{name} rf_{name} load_{name} 0",
                  f"Rshare_{name} load_{name} tank_{name} {ohms:.6e}"]
        if reactive >= 0:
            lines.append(f"Lshare_{name} tank_{name} 0 {reactive:.6e}")
        else:
            lines.append(f"Cshare_{name} tank_{name} 0 {-reactive:.6e}")
    lines.append(".end")
    return "\n".join(lines) + "\n"


def latch_prefix(cells, subckt):
    """Path from a cell instance to its latch nets: none for pa_cell, x0 inside b1 and b0.

    The binary cells wrap a scaled pa_cell as X0, which extraction flattens into nets named x0_h.
    """
    if subckt == "pa_cell":
        return ""
    body = re.search(rf"^\.subckt\s+{subckt}\b.*?^\.ends", cells, re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if body is None:
        raise MeasurementError(f"{subckt} is not among the bench's cells")
    return "x0_" if re.search(r"\bx0_h\b", body.group(0)) else "x0."


# Running ngspice

def run_deck(folder, name, text):
    """Runs one deck in batch mode and returns its echoed "name = value" figures."""
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    (folder / f"{name}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise MeasurementError(f"ngspice on {deck.name} exited with {result.returncode}; see {name}.log")
    for message in ("Error", "error:", "Timestep too small", "doAnalyses: TRAN:  Timestep"):
        if message in result.stdout or message in result.stderr:
            raise MeasurementError(f"ngspice on {deck.name} reports '{message}'; see {name}.log")
    found = {}
    for line in result.stdout.splitlines():
        match = re.fullmatch(r"\s*(\w+) = (\S+)\s*", line)
        if match:
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError:
                raise MeasurementError(f"{name}.log: cannot read {line.strip()!r}") from None
    return found


LARGE_SIGNAL_RECORD = ["v(vdd2)"] + [kind for name, _, _ in SIZES for kind in (f"v(plate_{name})", f"i(vsense_{name})")]


def settled_cells(data):
    """The window of each cell size's current, which must have settled."""
    return {name: settled_window(data["time"], data[f"i(vsense_{name})"], F0, WINDOW_CYCLES, earliest=2e-9,
                                 tolerance=SETTLED)
            for name, _, _ in SIZES}


def run_until_settled(folder, name, text, record):
    """Runs a large-signal deck in one ngspice process, pausing at each cycle end until every cell settles."""
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    log_path = folder / f"{name}.log"
    session = Session(deck, log_path, folder)
    stop = CYCLES / F0 + 2e-12
    try:
        session.run("set wr_singlescale", "set wr_vecnames")
        for cycle in range(FIRST_CYCLE, CYCLES + 1):
            pause = ["delete all", f"stop when time > {cycle / F0 + 1e-12:.6e}"]
            session.run(*pause, f"tran {STEP_CAP} {stop:.6e}" if cycle == FIRST_CYCLE else "resume")
            session.run(f"wrdata {record} {' '.join(LARGE_SIGNAL_RECORD)}")
            data = read_table(folder / record, LARGE_SIGNAL_RECORD)
            if data["time"][-1] < cycle / F0:
                raise MeasurementError(f"{name}: the transient ended at {data['time'][-1]:.6g} s, short of "
                                       f"cycle {cycle}; see {log_path.name}")
            try:
                settled_cells(data)
            except MeasurementError as error:
                last_error = error
                continue
            log(f"{name}: settled after {cycle} LO cycles")
            break
        else:
            raise MeasurementError(f"{name}: not settled in {CYCLES} LO cycles: {last_error}")
        session.run("rusage time")
    finally:
        code = session.close()
    if code != 0:
        raise MeasurementError(f"ngspice on {deck.name} exited with {code}; see {log_path.name}")
    text = text_of(log_path)
    for message in ("Error", "error:", "Timestep too small"):
        if message in text:
            raise MeasurementError(f"ngspice on {deck.name} reports '{message}'; see {log_path.name}")


def need(found, names, source):
    missing = [name for name in names if name not in found]
    if missing:
        raise MeasurementError(f"{source} printed no {missing}")
    return [found[name] for name in names]


# Parameters

def idle_parameters(idle):
    """C, bottom-plate C and the OFF and FLOAT series resistance of each size."""
    omega = 2 * math.pi * F0
    parameters = {}
    for name, _, _ in SIZES:
        off, floated_z = idle[f"off_{name}"], idle[f"float_{name}"]
        if off.imag >= 0 or floated_z.imag >= 0 or off.real < 0 or floated_z.real < 0:
            raise MeasurementError(f"cell {name} is not a lossy capacitor in OFF or FLOAT "
                                   f"({off:.4g}, {floated_z:.4g} ohm)")
        unit = -1 / (omega * off.imag)
        floated = -1 / (omega * floated_z.imag)
        if not 0 < floated < unit:
            raise MeasurementError(f"cell {name}: floated capacitance {floated:.4g} F is not below C {unit:.4g} F")
        parameters[f"c_unit_{name}"] = unit
        parameters[f"c_bottom_{name}"] = unit * floated / (unit - floated)
        parameters[f"r_off_{name}"] = off.real
        parameters[f"r_float_{name}"] = floated_z.real
    return parameters


def small_signal_parameters(found, idle):
    """The idle cells, the network and the bias power."""
    parameters = {"f0": F0, "vdd2": float(os.environ["SIGNOFF_VDD2"]), "r_load": LOAD}
    parameters["p_static"], = need(found, ["p_static"], "the network deck")
    parameters.update(idle_parameters(idle))
    for key in ("pp", "pn", "np", "nn"):
        for part in ("re", "im"):
            parameters[f"y_{key}_{part}"], = need(found, [f"y_{key}_{part}"], "the network deck")
    for side in ("p", "n"):
        for part in ("re", "im"):
            parameters[f"h_{side}_{part}"], = need(found, [f"h_{side}_{part}"], "the network deck")
    return parameters


def floated_sizes(fcount):
    """Floated cells of each size in state C at fcount: the top MSB cells, and b1 and b0 by its low bits."""
    return {"msb": fcount // 4, "b1": (fcount >> 1) & 1, "b0": fcount & 1}


def state_shares(parameters, fcount=0):
    """Series R and L (or C, as a negative number) that one ON cell of each size sees in a state.

    fcount 0 is full scale, and a nonzero fcount is state C with that many LSBs floated. Both halves
    switch in antiphase, so each summing node sees the network's admittance from its own port less the
    cross term, and the two halves' views are averaged. The floated cells load the node. Every ON cell
    has the same RC, so a cell of capacitance C among ON cells of total C_on carries C/C_on of their
    current, and its share is the node's impedance scaled by C_on/C.
    """
    omega = 2 * math.pi * F0
    y = {key: complex(parameters[f"y_{key}_re"], parameters[f"y_{key}_im"]) for key in ("pp", "pn", "np", "nn")}
    node = ((y["pp"] - y["pn"]) + (y["nn"] - y["np"])) / 2 + 1j * omega * parameters["c_node"]
    floated = floated_sizes(fcount)
    total = 0.0
    for name, _, _ in SIZES:
        count = MSB_CELLS if name == "msb" else 1
        unit = parameters[f"c_unit_{name}"]
        total += (count - floated[name]) * unit
        series = series_c(unit, parameters[f"c_bottom_{name}"])
        node += floated[name] / complex(parameters[f"r_float_{name}"], -1 / (omega * series))
    shares = {}
    for name, _, _ in SIZES:
        impedance = (1 / node) * total / parameters[f"c_unit_{name}"]
        if impedance.real <= 0:
            raise MeasurementError(f"the network gives the summing node no resistance ({impedance:.4g} ohm)")
        reactive = impedance.imag / omega if impedance.imag >= 0 else 1 / (omega * impedance.imag)
        shares[name] = (impedance.real, reactive)
    return shares


def switch_resistance(plate, current, source):
    """R >= 0 such that |plate + current R| = source, from complex fundamentals."""
    a = abs(current) ** 2
    b = (plate * current.conjugate()).real
    c = abs(plate) ** 2 - source ** 2
    if a == 0:
        raise MeasurementError("the cell carries no current at the carrier")
    discriminant = b * b - a * c
    if discriminant < 0 or c > 0:
        raise MeasurementError(f"the plate's fundamental ({abs(plate):.4g} V) is not below the source's "
                               f"{source:.4g} V, so no switch resistance fits")
    return (-b + math.sqrt(discriminant)) / a


def large_signal_parameters(folder, vdd2, record_name):
    """Switch resistance of an ON cell of each size from the settled plate and current fundamentals."""
    data = read_table(folder / record_name, LARGE_SIGNAL_RECORD)
    source = 2 / math.pi * vdd2
    windows = settled_cells(data)
    found = {}
    for name, _, _ in SIZES:
        bounds = windows[name].boundaries()
        plate = np.mean(cycle_coefficients(data["time"], data[f"v(plate_{name})"], bounds, 1, F0))
        current = np.mean(cycle_coefficients(data["time"], data[f"i(vsense_{name})"], bounds, 1, F0))
        found[f"r_on_{name}"] = switch_resistance(complex(plate), complex(current), source)
        found[f"plate_share_{name}"] = abs(plate) / source
    return found


def write_parameters(path, parameters):
    keys = [key for key in parameters if not key.startswith(("plate_share_", "swing_", "lo_loads"))]
    Path(path).write_text("".join(f"{key} {parameters[key]:.9e}\n" for key in keys))


def characterise(folder, header, netlist, c_node, array=None):
    """Runs the cell decks and returns the model's parameters with the large-signal figures beside them."""
    found = run_deck(folder, "model_network", network_deck(header, netlist))
    run_deck(folder, "model_idle", idle_deck(header, netlist))
    parameters = small_signal_parameters(found, idle_impedances(folder))
    if c_node is None:
        c_node = node_capacitance(array, parameters)
    parameters["c_node"] = c_node
    parameters["lo_loads"] = rest_of_lo_load(array, found)
    on_resistance(folder, header, netlist, parameters, 0)
    return parameters


def on_resistance(folder, header, netlist, parameters, fcount):
    """The ON cells' large-signal switch resistance at full scale (fcount 0) or in state C.

    At full scale the cells' current lags their source by about 10 degrees, and in state C it leads by
    about 40, and at the slow corners the weak N1 pulse then leaves the plate well above ground. So each
    mode takes its switch resistance in its own state: r_on at full scale for ground mode, and
    r_on_float in the trimmed state C for float mode.
    """
    label, prefix = ("full_scale", "r_on") if fcount == 0 else ("state_c", "r_on_float")
    record = f"model_cells_{label}.txt"
    deck = large_signal_deck(header, netlist, state_shares(parameters, fcount), parameters["lo_loads"])
    run_until_settled(folder, f"model_{label}", deck, record)
    found = large_signal_parameters(folder, parameters["vdd2"], record)
    for name, _, _ in SIZES:
        parameters[f"{prefix}_{name}"] = found[f"r_on_{name}"]
        parameters[f"plate_share_{label}_{name}"] = found[f"plate_share_{name}"]
    if fcount == 0:
        for name, _, _ in SIZES:
            parameters[f"r_on_float_{name}"] = parameters[f"r_on_{name}"]


# Icarus sweep

SWEEP_COLUMNS = ["mode", "fcount", "code", "amplitude_v", "phase_deg", "pout_w", "pdc_w", "de_pct",
                 "share_w", "plate_w", "switch_w", "node_v"]


def run_sweep(folder, parameters_path):
    image = folder / "pa_model_tb.vvp"
    out = folder / "model_sweep.csv"
    for path in (image, out):
        path.unlink(missing_ok=True)
    steps = [["iverilog", "-g2012", "-o", str(image), str(SWEEP_BENCH), str(MODEL), str(DECODER)],
             ["vvp", "-n", str(image), f"+parameters={parameters_path}", f"+out={out}"]]
    with open(folder / "model_sweep.log", "w") as log_file:
        for step in steps:
            result = subprocess.run(step, cwd=folder, stdout=log_file, stderr=subprocess.STDOUT)
            if result.returncode != 0:
                raise MeasurementError(f"{step[0]} exited with {result.returncode}; see model_sweep.log")
    return read_sweep(out)


def read_sweep(path):
    """Sweep lines keyed by (mode, fcount, code)."""
    text = text_of(path)
    reader = csv.reader(text.splitlines())
    header = next(reader, None)
    if header != SWEEP_COLUMNS:
        raise MeasurementError(f"{path}: header {header} is not {SWEEP_COLUMNS}")
    points = {}
    for number, row in enumerate(reader, start=2):
        try:
            mode, fcount, code = (int(value) for value in row[:3])
            values = [float(value) for value in row[3:]]
        except ValueError:
            raise MeasurementError(f"{path} line {number}: cannot read {row}") from None
        if len(values) != len(SWEEP_COLUMNS) - 3 or not all(math.isfinite(value) for value in values):
            raise MeasurementError(f"{path} line {number}: {row}")
        if (mode, fcount, code) in points:
            raise MeasurementError(f"{path} line {number}: a second line for mode {mode}, fcount {fcount}, code {code}")
        points[(mode, fcount, code)] = dict(zip(SWEEP_COLUMNS[3:], values))
    expected = {(0, 0, code) for code in range(64)} | {(1, fcount, code) for fcount in range(F_MIN, 64)
                                                       for code in range(64)}
    missing = sorted(expected - set(points))
    if missing:
        raise MeasurementError(f"{path}: {len(missing)} points missing, the first mode {missing[0][0]}, "
                               f"fcount {missing[0][1]}, code {missing[0][2]}")
    return points


# Whole model run

def run_model(folder, header, netlist):
    """Cell runs, then the sweep through the decoder: the parameters, every point and the figures."""
    array = run_deck(folder, "model_array", array_deck(header, netlist))
    parameters = characterise(folder, header, netlist, None, array)

    # The ON cells of float mode are run in state C at F_NOM, where the trim puts the part give or take
    # a few LSBs. A floated cell's C_par and loss grow with the summing node's swing (r 0.40, 0.44 and
    # 0.48 at 0.5 V, 1.0 V and 1.5 V at tt), and an OFF cell's loss too. So a sweep with that first
    # state C run finds the node's swing in state B and in state C at F_NOM, the idle cells are
    # measured again there, and state C is run again with them. The full-scale switch resistance
    # alone would overstate state C's swing at the slow corners.
    on_resistance(folder, header, netlist, parameters, F_NOM)
    write_parameters(folder / "model_parameters.txt", parameters)
    sweep = run_sweep(folder, folder / "model_parameters.txt")
    swings = {"off": sweep[(0, 0, K_SW)]["node_v"], "float": sweep[(1, F_NOM, 63)]["node_v"]}
    run_deck(folder, "model_idle_state", idle_deck(header, netlist, swings, "model_idle_state.txt"))
    parameters.update(idle_parameters(idle_impedances(folder, swings, "model_idle_state.txt")))
    parameters.update({f"swing_{state}_v": swing for state, swing in swings.items()})
    on_resistance(folder, header, netlist, parameters, F_NOM)

    write_parameters(folder / "model_parameters.txt", parameters)
    points = run_sweep(folder, folder / "model_parameters.txt")
    return parameters, points, figures(points)


# Figures

def dbm(watts):
    return 10 * math.log10(watts / 1e-3) if watts > 0 else -math.inf


def ground_lsb(points):
    return points[(0, 0, 63)]["amplitude_v"] / 63


def smallest_step(points, mode, fcount, lsb):
    """Smallest amplitude rise between adjacent codes, in LSB, with the code where it lies.

    Adjacent codes that the decoder gives the same enables (float mode from code 63 - F up, and the
    codes that name only floated binary cells) give exactly the same output, so a step of exactly
    zero is left out. None when every step is.
    """
    steps = []
    for code in range(63):
        rise = points[(mode, fcount, code + 1)]["amplitude_v"] - points[(mode, fcount, code)]["amplitude_v"]
        if rise != 0:
            steps.append((rise / lsb, code))
    return min(steps) if steps else None


def float_counts(points):
    counts = sorted({fcount for mode, fcount, _ in points if mode == 1})
    if not counts or counts[0] != F_MIN or counts != list(range(F_MIN, 64)):
        raise MeasurementError(f"the sweep's float counts are {counts[:3]}...{counts[-3:]}, not {F_MIN} to 63")
    return counts


def trim(points):
    """The fcount from F_MIN up whose state C lies nearest state B, and the steps in dB there and at F_NOM.

    State C falls as the floated count rises, so the search stops at the first count below state B.
    """
    state_b = dbm(points[(0, 0, K_SW)]["pout_w"])
    best = None
    for fcount in float_counts(points):
        state_c = dbm(points[(1, fcount, 63)]["pout_w"])
        step = state_c - state_b
        if best is None or abs(step) < abs(best[1]):
            best = (fcount, step)
        if step < 0:
            break
    raw = dbm(points[(1, F_NOM, 63)]["pout_w"]) - state_b
    return best[0], best[1], raw


def figures(points):
    lsb = ground_lsb(points)
    if not lsb > 0:
        raise MeasurementError("the model gives no output at ground code 63")
    ground_step, ground_code = smallest_step(points, 0, 0, lsb)  # never None: code 63 gives output
    # at fcount 63 every cell floats, so no code changes the output
    float_steps = [(step, fcount) for fcount in float_counts(points)
                   if (step := smallest_step(points, 1, fcount, lsb)) is not None]
    if not float_steps:
        raise MeasurementError("no code changes the model's output in float mode at any fcount")
    (float_step, float_code), float_fcount = min(float_steps)
    trimmed, step, raw = trim(points)
    full = points[(0, 0, 63)]
    return {
        "step_ground_lsb": ground_step,
        "step_ground_code": ground_code,
        "step_float_lsb": float_step,
        "step_float_code": float_code,
        "step_float_fcount": float_fcount,
        "mode_step_db": abs(step),
        "mode_step_raw_db": abs(raw),
        "mode_step_signed_db": step,
        "mode_step_raw_signed_db": raw,
        "trimmed_fcount": trimmed,
        "pout_dbm": dbm(full["pout_w"]),
        "de_pct": full["de_pct"],
        "state_b_dbm": dbm(points[(0, 0, K_SW)]["pout_w"]),
        "state_c_dbm": dbm(points[(1, trimmed, 63)]["pout_w"]),
        "state_c_de_pct": points[(1, trimmed, 63)]["de_pct"],
    }


CODES_COLUMNS = ["mode", "fcount", "code", "amplitude_v", "phase_deg", "pout_dbm", "de_pct"]


def write_codes(path, points, trimmed):
    """AM-AM and AM-PM of every code in ground mode and in float mode at the trimmed fcount."""
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(CODES_COLUMNS)
        for mode, fcount in ((0, 0), (1, trimmed)):
            for code in range(64):
                point = points[(mode, fcount, code)]
                writer.writerow([mode, fcount, code, f"{point['amplitude_v']:.6e}", f"{point['phase_deg']:.4f}",
                                 f"{dbm(point['pout_w']):.4f}", f"{point['de_pct']:.4f}"])


def series_c(first, second):
    return first * second / (first + second)


# Summing node

ENABLES = [f"{kind}_{group}_{index}" for kind in ("en", "fl")
           for group, count in (("m", 15), ("b", 2)) for index in range(count - 1, -1, -1)]


def array_deck(header, netlist):
    """The extracted array with every cell OFF, each summing node driven at the carrier."""
    lines = header_lines("the extracted array's summing nodes with every cell OFF", header, netlist) + rails()
    lines += [
        "Xdoff off 0 vdd_bench 0 sg13g2_buf_2",
        "* the two sides in antiphase, as they switch",
        "Vprobe_p rf_p 0 dc 0 ac 1",
        "Vprobe_n rf_n 0 dc 0 ac 1 180",
        "Vlo_an lo_an 0 dc 0 ac 1",
        "Vlo_ap lo_ap 0 dc 0 ac 1",
        "Vlo_bn lo_bn 0 dc 0 ac 1 180",
        "Vlo_bp lo_bp 0 dc 0 ac 1 180",
        "Xdut rf_p rf_n lo_an lo_ap lo_bn lo_bp " + " ".join("off" for _ in ENABLES) + " vcasn vcasp vpb vdd vdd2 0 pa_array",
        ".control",
        f"ac lin 1 {F0} {F0}",
        "rusage time",
    ]
    for side in ("p", "n"):
        lines += [f"let y = -i(vprobe_{side})/v(rf_{side})", "let yr = real(y)", "let yi = imag(y)",
                  f'echo "array_{side}_re = $&yr"', f'echo "array_{side}_im = $&yi"']
    for phase in ("an", "ap", "bn", "bp"):
        lines += [f"let c = imag(-i(vlo_{phase})/v(lo_{phase}))/(2*pi*{F0})", f'echo "lo_{phase}_f = $&c"']
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def rest_of_lo_load(array, cells):
    """Each LO phase's load in the array, less that of the three cells that the large-signal run holds."""
    loads = {}
    for phase in ("an", "ap", "bn", "bp"):
        whole, = need(array, [f"lo_{phase}_f"], "the array deck")
        present, = need(cells, [f"cells_lo_{phase[1]}_f"], "the network deck")
        if not 0 < present < whole:
            raise MeasurementError(f"LO phase {phase}: the three cells' load {present:.4g} F is not "
                                   f"below the array's {whole:.4g} F")
        loads[phase] = whole - present
    return loads


def node_capacitance(found, parameters):
    """The summing node's own capacitance: the OFF array's admittance less its cells', averaged over sides."""
    omega = 2 * math.pi * F0
    cells = 0j
    for name, _, _ in SIZES:
        count = MSB_CELLS if name == "msb" else 1
        cells += count / complex(parameters[f"r_off_{name}"], -1 / (omega * parameters[f"c_unit_{name}"]))
    values = []
    for side in ("p", "n"):
        real, imag = need(found, [f"array_{side}_re", f"array_{side}_im"], "the array deck")
        values.append((imag - cells.imag) / omega)
    return sum(values) / 2



