"""logic: the decoder's self-checking bench with the envelope model, and its reset test, in Icarus."""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

from pauflo.bench import main
from pauflo.waveform import MeasurementError

ROOT = Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl" / "pa_decoder.sv"
MODEL = ROOT / "model" / "pa_model.sv"
DECODER_BENCH = ROOT / "benches" / "pa_decoder_tb.sv"
RESET_BENCH = ROOT / "benches" / "pa_decoder_reset_tb.sv"
FLOW_NETLIST = Path("build/flow/results/ihp-sg13g2/pa_decoder/base/6_final.v")
CELL_MODELS = ("sg13g2_stdcell.v", "sg13g2_udp.v")

RTL_FLAGS = ["-Wall", "-Wno-timescale"]
# The kit's cell models use ifnone on edge paths, which Icarus refuses in specify blocks.
NETLIST_FLAGS = ["-gno-specify"]

# Every run takes seconds to a minute, so anything near this is a hang.
TIMEOUT = 300
SHOWN_LINES = 10

DECODER_SUMMARY = ("pa_decoder_tb summary:",
                   re.compile(r"pa_decoder_tb summary: (\d+) checks, (\d+) failures"))
DECODER_HEADER = ("pa_decoder_tb: F_MIN", re.compile(r"pa_decoder_tb: F_MIN (\d+), F_NOM (\d+)"))
MODEL_LINE = ("pa_decoder_tb model:",
              re.compile(r"pa_decoder_tb model: trimmed fcount (\d+), (\d+) checks"))
RESET_SUMMARY = ("pa_decoder_reset_tb summary:",
                 re.compile(r"pa_decoder_reset_tb summary: (\d+) samples, (\d+) unknown bits, "
                            r"(\d+) cells not OFF under reset"))


# Inputs

def work_folder(arguments):
    if os.environ.get("SIGNOFF_DIR"):
        return Path(os.environ["SIGNOFF_DIR"]).resolve()
    if arguments:
        return Path(arguments[0]).resolve()
    return ROOT / "build" / "logic"


def netlist_path():
    """The flow's final netlist, or PAUFLO_DECODER_NETLIST, relative to the project root."""
    path = Path(os.environ.get("PAUFLO_DECODER_NETLIST") or FLOW_NETLIST)
    return path if path.is_absolute() else ROOT / path


def cell_models():
    folder = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "verilog"
    return [folder / name for name in CELL_MODELS]


def check_inputs(netlist, models):
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise MeasurementError(f"{tool} is not on PATH")
    for path in [RTL, MODEL, DECODER_BENCH, RESET_BENCH] + models:
        if not path.is_file():
            raise MeasurementError(f"{path} is missing")
    if not netlist.is_file():
        raise MeasurementError(f"decoder netlist {netlist} is missing (run the flow, or set "
                               f"PAUFLO_DECODER_NETLIST)")


# Runs

def run(command, folder, log, what):
    try:
        result = subprocess.run([str(word) for word in command], cwd=folder, capture_output=True,
                                text=True, timeout=TIMEOUT)
    except subprocess.TimeoutExpired:
        raise MeasurementError(f"{what} did not finish in {TIMEOUT} s") from None
    (folder / log).write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        tail = (result.stdout + result.stderr).strip().splitlines()[-5:]
        raise MeasurementError(f"{what} exited with {result.returncode} (see {folder / log}): "
                               + " | ".join(tail))
    return result.stdout


def simulate(folder, name, top, sources, flags, plusargs=()):
    """Compiles and runs one bench, and returns what the simulation printed."""
    image = folder / f"{name}.vvp"
    image.unlink(missing_ok=True)
    run(["iverilog", "-g2012", *flags, "-o", image, "-s", top, *sources], folder,
        f"{name}.compile.log", f"iverilog for {name}")
    output = run(["vvp", "-n", image, *plusargs], folder, f"{name}.log", f"vvp for {name}")
    shown = [line for line in output.splitlines() if line.startswith(("FAIL", "UNKNOWN", "NOT_OFF"))]
    for line in shown[:SHOWN_LINES]:
        print(f"{name}: {line}")
    if len(shown) > SHOWN_LINES:
        print(f"{name}: {len(shown) - SHOWN_LINES} more in {folder / (name + '.log')}")
    return output


# Summaries

def line_numbers(text, name, layout, what="summary"):
    """The numbers of the one line that starts with the layout's prefix."""
    prefix, pattern = layout
    lines = [line.strip() for line in text.splitlines() if line.startswith(prefix)]
    if not lines:
        raise MeasurementError(f"{name} printed no {what} line")
    if len(lines) > 1:
        raise MeasurementError(f"{name} printed {len(lines)} {what} lines")
    match = pattern.fullmatch(lines[0])
    if match is None:
        raise MeasurementError(f"{name}: cannot read the {what} line {lines[0]!r}")
    return [int(group) for group in match.groups()]


def summary(text, name, layout):
    """The numbers of the one summary line that a bench prints last."""
    numbers = line_numbers(text, name, layout)
    if numbers[0] == 0:
        raise MeasurementError(f"{name} made no checks")
    return numbers


def decoder_failures(text, name="decoder bench"):
    _, failures = summary(text, name, DECODER_SUMMARY)
    return failures


def decoder_f_min(text, name="decoder bench"):
    f_min, _ = line_numbers(text, name, DECODER_HEADER, "F_MIN")
    return f_min


def model_checks(text, name="decoder bench"):
    """The trimmed fcount and the number of model checks."""
    trimmed, checks = line_numbers(text, name, MODEL_LINE, "model")
    if checks == 0:
        raise MeasurementError(f"{name} made no model checks")
    return trimmed, checks


def reset_counts(text, name="reset test"):
    """Unknown output bits and cells not OFF under reset."""
    _, unknowns, cells_not_off = summary(text, name, RESET_SUMMARY)
    return unknowns, cells_not_off


# Bench

def figures(folder, netlist):
    models = cell_models()
    check_inputs(netlist, models)
    folder.mkdir(parents=True, exist_ok=True)

    # The decoder bench runs on the RTL, and on the netlist with the RTL's F_MIN, which the netlist
    # cannot report itself.
    output = simulate(folder, "decoder_rtl", "pa_decoder_tb", [DECODER_BENCH, MODEL, RTL], RTL_FLAGS)
    failures = decoder_failures(output, "decoder_rtl")
    f_min = decoder_f_min(output, "decoder_rtl")
    trimmed, checks = model_checks(output, "decoder_rtl")
    print(f"decoder_rtl on {RTL}: {failures} failures, model trimmed fcount {trimmed} "
          f"({checks} model checks)")

    sources = [DECODER_BENCH, MODEL, netlist, *models]
    output = simulate(folder, "decoder_netlist", "pa_decoder_tb", sources,
                      NETLIST_FLAGS + [f"-DDECODER_NETLIST_F_MIN={f_min}"])
    found = decoder_failures(output, "decoder_netlist")
    trimmed, checks = model_checks(output, "decoder_netlist")
    print(f"decoder_netlist on {netlist}: {found} failures, model trimmed fcount {trimmed} "
          f"({checks} model checks)")
    failures += found

    # A cell not OFF under reset is a failed check, and unknown bits are counted apart.
    unknowns = 0
    for name, sources, flags in (("reset_rtl", [RESET_BENCH, RTL], RTL_FLAGS),
                                 ("reset_netlist", [RESET_BENCH, netlist, *models], NETLIST_FLAGS)):
        found, cells_not_off = reset_counts(simulate(folder, name, "pa_decoder_reset_tb", sources, flags), name)
        print(f"{name} on {sources[1]}: {found} unknown bits, {cells_not_off} cells not OFF under reset")
        unknowns += found
        failures += cells_not_off

    return {"failures": failures, "reset_unknowns": unknowns}


def command():
    return figures(work_folder(sys.argv[1:]), netlist_path())


if __name__ == "__main__":
    main(command)
