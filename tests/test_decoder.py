"""Amplitude decoder: RTL against a reference of its rules, and its cell netlist in ngspice."""

import os
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

REPO = Path(__file__).resolve().parents[1]
RTL = REPO / "rtl" / "pa_decoder.sv"
BENCH = REPO / "tests" / "cases" / "decoder_tb.sv"
NETLIST = REPO / "build" / "pa_decoder.spice"
GATES = REPO / "build" / "pa_decoder.v"
BUILD = ["yosys", "-q", "-c", "flow/synth_decoder.tcl"]
BUILD_INPUTS = [RTL, REPO / "flow" / "synth_decoder.tcl", REPO / "flow" / "spice_netlist.py"]

PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
KIT = PDK_ROOT / "ihp-sg13g2"
CELL_MODELS = [KIT / "libs.ref" / "sg13g2_stdcell" / "verilog" / name
               for name in ("sg13g2_stdcell.v", "sg13g2_udp.v")]

MSB_CELLS = [f"m{index}" for index in range(15)]
CELLS = MSB_CELLS + ["b1", "b0"]
WEIGHT = {**{name: 4 for name in MSB_CELLS}, "b1": 2, "b0": 1}
STATE = {(1, 0): "ON", (0, 0): "OFF", (0, 1): "FLOAT", (1, 1): "PRE"}

PORT_ORDER = (
    ["clk", "rst_n"] + [f"code_{bit}" for bit in range(5, -1, -1)] + ["mode"]
    + [f"fcount_{bit}" for bit in range(5, -1, -1)]
    + [f"en_m_{bit}" for bit in range(14, -1, -1)] + [f"fl_m_{bit}" for bit in range(14, -1, -1)]
    + ["en_b_1", "en_b_0", "fl_b_1", "fl_b_0", "VDD", "VSS"]
)


# Reference of the decoding rules

def floated_cells(mode, fcount, f_min):
    floated = max(fcount, f_min) if mode else 0
    cells = {f"m{index}" for index in range(15 - (floated >> 2), 15)}
    if floated & 2:
        cells.add("b1")
    if floated & 1:
        cells.add("b0")
    return floated, cells


def on_cells(code, mode, fcount, f_min):
    floated, float_set = floated_cells(mode, fcount, f_min)
    if code >= 63 - floated:
        return set(CELLS) - float_set

    cells = {f"m{index}" for index in range(code >> 2)}
    wanted = {"b1"} if code & 2 else set()
    if code & 1:
        wanted.add("b0")
    for cell, other in (("b1", "b0"), ("b0", "b1")):
        if cell in wanted and cell in float_set and other not in float_set:
            wanted.add(other)
    cells |= wanted - float_set
    assert not cells & float_set
    return cells


class Reference:
    """Cycle model of the output registers."""

    def __init__(self, f_min):
        self.f_min = f_min
        self.state = {cell: "OFF" for cell in CELLS}

    def apply(self, edge, rst_n, code, mode, fcount):
        if not rst_n:
            self.state = {cell: "OFF" for cell in CELLS}
        elif edge:
            was_floated = {cell for cell, state in self.state.items() if state in ("FLOAT", "PRE")}
            _, float_set = floated_cells(mode, fcount, self.f_min)
            on_set = on_cells(code, mode, fcount, self.f_min)
            state = {}
            for cell in CELLS:
                if cell in float_set:
                    state[cell] = "FLOAT" if cell in was_floated else "PRE"
                else:
                    state[cell] = "ON" if cell in on_set else "OFF"
            self.state = state
        return dict(self.state)


def on_capacitance(state):
    return sum(WEIGHT[cell] for cell, value in state.items() if value == "ON")


# RTL simulation

def parse_outputs(words):
    en_m, fl_m, en_b, fl_b = words
    if re.search(r"[^01]", "".join(words)):
        return None
    enables = {f"m{index}": (int(en_m[14 - index]), int(fl_m[14 - index])) for index in range(15)}
    enables["b1"] = (int(en_b[0]), int(fl_b[0]))
    enables["b0"] = (int(en_b[1]), int(fl_b[1]))
    return {cell: STATE[pair] for cell, pair in enables.items()}


def build_netlists():
    """Runs the synthesis flow if its outputs are missing or older than its inputs."""
    outputs = [NETLIST, GATES]
    if any(not path.exists() or any(path.stat().st_mtime < source.stat().st_mtime
                                     for source in BUILD_INPUTS) for path in outputs):
        subprocess.run(BUILD, check=True, cwd=REPO, env={**os.environ, "TMPDIR": "/tmp"})


class Rtl:
    """The decoder in Icarus, from the RTL or, with gates, from the Yosys cell netlist."""

    def __init__(self, work, f_min=None, gates=None):
        if shutil.which("iverilog") is None or shutil.which("vvp") is None:
            pytest.fail("iverilog and vvp must be on PATH for the decoder tests")
        self.work = work
        self.image = work / "decoder_tb.vvp"
        command = ["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-o", str(self.image), "-s", "decoder_tb"]
        if f_min is not None:
            command.append(f"-DDECODER_F_MIN={f_min}")
        if gates is None:
            sources = [RTL]
        else:
            # The kit's cell models use ifnone on edge paths, which Icarus refuses in specify blocks.
            missing = [str(path) for path in CELL_MODELS if not path.exists()]
            if missing:
                pytest.fail(f"kit cell models missing: {missing}")
            command += ["-gno-specify", "-DDECODER_NETLIST", "-Wno-implicit", "-Wno-portbind"]
            sources = [gates] + CELL_MODELS
        result = subprocess.run(command + [str(path) for path in sources] + [str(BENCH)],
                                cwd=work, capture_output=True, text=True)
        assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
        self.f_min, _ = self.run([])

    def run(self, vectors):
        """Returns F_MIN and one (before edge, after edge) pair of raw output words per vector."""
        stimulus = self.work / "vectors.txt"
        stimulus.write_text("".join(" ".join(str(value) for value in vector) + "\n"
                                    for vector in vectors))
        result = subprocess.run(["vvp", "-n", str(self.image), f"+vectors={stimulus}"],
                                check=True, capture_output=True, text=True, cwd=self.work)
        lines = result.stdout.splitlines()
        f_min = int(lines[0].split()[1])
        samples = [line.split() for line in lines[1:] if re.fullmatch(r"[01xz ]+", line)]
        assert len(samples) == len(vectors)
        return f_min, [(words[:4], words[4:]) for words in samples]

    def check(self, vectors):
        """Runs the vectors, compares every cycle with the reference and returns the states."""
        _, samples = self.run(vectors)
        reference = Reference(self.f_min)
        states, previous = [], None
        for number, (vector, (before, after)) in enumerate(zip(vectors, samples)):
            state = parse_outputs(after)
            assert state is not None, f"vector {number} {vector}: unknown output {after}"

            # Registered outputs must not follow the inputs before the clk edge.
            if previous is not None and vector[1] and vectors[number - 1][1]:
                assert parse_outputs(before) == previous, f"vector {number} {vector}"

            expected = reference.apply(*vector)
            differences = {cell: (state[cell], expected[cell])
                           for cell in CELLS if state[cell] != expected[cell]}
            assert not differences, f"vector {number} {vector}: (rtl, reference) {differences}"
            states.append(state)
            previous = state
        return states


@pytest.fixture(scope="module")
def rtl(tmp_path_factory):
    return Rtl(tmp_path_factory.mktemp("rtl"))


def reset_vectors():
    return [(0, 0, 0, 0, 0), (1, 0, 0, 0, 0)]


def sweep(mode, fcount):
    return [(1, 1, code, mode, fcount) for code in range(64)]


# RTL tests

def test_reset_gives_all_off_without_unknowns(rtl):
    _, samples = rtl.run([(0, 0, 0, 0, 0)])
    assert parse_outputs(samples[0][1]) == {cell: "OFF" for cell in CELLS}

    # Reset is asynchronous, so it must clear a floated array before any clk edge.
    vectors = (reset_vectors() + [(1, 1, 40, 0, 0), (1, 1, 10, 1, 50), (1, 1, 10, 1, 50)]
               + [(0, 0, 10, 1, 50), (1, 0, 10, 1, 50)])
    states = rtl.check(vectors)
    assert states[4]["m14"] == "FLOAT"
    for state in states[5:]:
        assert state == {cell: "OFF" for cell in CELLS}


@pytest.mark.parametrize("fcount_name", ["0", "2", "3", "F_MIN-1", "F_MIN", "40", "63"])
def test_every_code_matches_reference(rtl, fcount_name):
    fcount = {"F_MIN-1": max(rtl.f_min - 1, 0), "F_MIN": rtl.f_min}.get(fcount_name)
    if fcount is None:
        fcount = int(fcount_name)

    for mode in (0, 1):
        states = rtl.check(reset_vectors() + sweep(mode, fcount))[2:]
        floated, float_set = floated_cells(mode, fcount, rtl.f_min)

        # Hand checks of the rules beside the reference
        for code, state in enumerate(states):
            assert {cell for cell, value in state.items() if value in ("FLOAT", "PRE")} == float_set
            if code >= 63 - floated:
                assert on_capacitance(state) == 63 - floated
            elif not float_set & {"b1", "b0"}:
                assert on_capacitance(state) == code


def test_pre_on_entering_float_mode(rtl):
    f_min = rtl.f_min
    _, float_set = floated_cells(1, f_min, f_min)
    _, wider_set = floated_cells(1, 63, f_min)

    # From every cell ON and from every cell OFF in ground mode
    for ground_code in (63, 0):
        vectors = reset_vectors() + [(1, 1, ground_code, 0, 0)] * 2 + [(1, 1, 5, 1, f_min)] * 3
        states = rtl.check(vectors)
        for cell in float_set:
            assert [state[cell] for state in states[3:]] == ["ON" if ground_code else "OFF",
                                                            "PRE", "FLOAT", "FLOAT"]

    # Raising fcount within float mode precharges only the cells that join
    vectors = reset_vectors() + [(1, 1, 5, 1, f_min)] * 3 + [(1, 1, 5, 1, 63)] * 2
    states = rtl.check(vectors)
    for cell in wider_set:
        expected = "FLOAT" if cell in float_set else "PRE"
        assert states[5][cell] == expected and states[6][cell] == "FLOAT"

    # After reset the floated set is forgotten, so float mode starts with PRE again
    vectors = (reset_vectors() + [(1, 1, 5, 1, f_min)] * 3 + [(0, 0, 5, 1, f_min)]
               + [(1, 1, 5, 1, f_min)] * 2)
    states = rtl.check(vectors)
    for cell in float_set:
        assert [state[cell] for state in states[4:]] == ["FLOAT", "OFF", "PRE", "FLOAT"]


def test_capacitance_rises_with_code(rtl):
    failures = []
    for mode in (0, 1):
        vectors = reset_vectors()
        for fcount in range(64):
            vectors += sweep(mode, fcount)
        states = rtl.check(vectors)[2:]
        for fcount in range(64):
            steps = [on_capacitance(state) for state in states[64 * fcount:64 * (fcount + 1)]]
            failures += [(mode, fcount, code) for code in range(1, 64)
                         if steps[code] < steps[code - 1]]
    assert not failures, f"(mode, fcount, code) where capacitance falls: {failures[:10]}"


@pytest.mark.parametrize("f_min", [0, 21, 63])
def test_other_f_min(tmp_path, f_min):
    rtl = Rtl(tmp_path, f_min)
    assert rtl.f_min == f_min
    for fcount in sorted({0, 3, max(f_min - 1, 0), f_min, min(f_min + 1, 63), 63}):
        for mode in (0, 1):
            states = rtl.check(reset_vectors() + sweep(mode, fcount))[2:]
            steps = [on_capacitance(state) for state in states]
            assert steps == sorted(steps)

    # With b1 floated (F = 2), codes 1, 2 and 3 all turn on b0 alone
    if f_min <= 2:
        states = rtl.check(reset_vectors() + sweep(1, 2))[2:]
        for code in (1, 2, 3):
            assert states[code]["b1"] == "FLOAT" and states[code]["b0"] == "ON"
            assert on_capacitance(states[code]) == 1


# RTL against the cell netlist

def every_input_vector():
    """Reset, every code, mode and fcount with a clk edge each, then reset while cells float."""
    vectors = reset_vectors()
    for mode in (0, 1):
        for fcount in range(64):
            vectors += sweep(mode, fcount)
    return vectors + [(0, 0, 63, 1, 63), (1, 0, 63, 1, 63), (1, 1, 63, 1, 63)]


def mismatches(first, second, vectors):
    """Vectors after which the two decoders print different output words, either way round."""
    _, first_words = first.run(vectors)
    _, second_words = second.run(vectors)
    return [(number, vector) for number, (vector, one, other)
            in enumerate(zip(vectors, first_words, second_words)) if one != other]


@pytest.fixture(scope="module")
def gates(tmp_path_factory):
    build_netlists()
    return Rtl(tmp_path_factory.mktemp("gates"), gates=GATES)


def assert_equal_to_rtl(rtl, netlist):
    vectors = every_input_vector()
    found = mismatches(rtl, netlist, vectors)
    assert not found, f"{len(found)} vectors differ, first {found[:5]}"

    # The netlist must also be free of unknowns after reset
    _, words = netlist.run(vectors)
    assert all(parse_outputs(after) is not None for _, after in words[1:])


def test_netlist_equals_rtl(rtl, gates):
    assert_equal_to_rtl(rtl, gates)


def test_equivalence_catches_a_changed_netlist(rtl, tmp_path):
    build_netlists()
    text = GATES.read_text()
    assert text.count("sg13g2_or2_1 ") == 1
    changed = tmp_path / "pa_decoder.v"
    changed.write_text(text.replace("sg13g2_or2_1 ", "sg13g2_and2_1 "))
    assert mismatches(rtl, Rtl(tmp_path, gates=changed), every_input_vector())


def test_equivalence_catches_a_changed_rtl(gates, tmp_path):
    assert mismatches(Rtl(tmp_path, f_min=21), gates, every_input_vector())


# The flow's final netlist against the RTL
# The pa_top benches co-simulate the RTL, so it must stand for the routed decoder.

FLOW_NETLIST = REPO / "build" / "flow" / "results" / "ihp-sg13g2" / "pa_decoder" / "base" / "6_final.v"
LOGIC_BENCH = REPO / "benches" / "pa_decoder_tb.sv"
MODEL = REPO / "model" / "pa_model.sv"


def build_flow_netlist():
    """make flow reruns the flow when the RTL or the flow's files are newer than its netlist."""
    result = subprocess.run(["make", "flow"], cwd=REPO, capture_output=True, text=True,
                            env={**os.environ, "TMPDIR": "/tmp"})
    assert result.returncode == 0, result.stdout[-3000:] + result.stderr[-2000:]
    assert FLOW_NETLIST.exists()


@pytest.fixture(scope="module")
def flow_gates(tmp_path_factory):
    build_flow_netlist()
    return Rtl(tmp_path_factory.mktemp("flow"), gates=FLOW_NETLIST)


def test_flow_netlist_equals_rtl(rtl, flow_gates):
    assert_equal_to_rtl(rtl, flow_gates)


def swapped_enables(folder):
    """A copy of the flow's netlist with the drivers of en_m[0] and en_m[1] swapped."""
    text = FLOW_NETLIST.read_text()
    assert text.count(".X(en_m[0])") == 1 and text.count(".X(en_m[1])") == 1
    changed = folder / "6_final.v"
    changed.write_text(text.replace(".X(en_m[0])", ".X(swapped)").replace(".X(en_m[1])", ".X(en_m[0])")
                       .replace(".X(swapped)", ".X(en_m[1])"))
    return changed


def logic_bench_trace(work, sources, flags):
    """Runs the logic bench's decoder testbench and returns its sample trace and its failures."""
    from benches.logic import decoder_failures

    image, trace = work / "logic.vvp", work / "logic.trace"
    result = subprocess.run(["iverilog", "-g2012", *flags, "-o", str(image), "-s", "pa_decoder_tb",
                             str(LOGIC_BENCH), str(MODEL), *[str(path) for path in sources]],
                            cwd=work, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    result = subprocess.run(["vvp", "-n", str(image), f"+trace={trace}"], cwd=work,
                            capture_output=True, text=True, check=True)
    return trace.read_text(), decoder_failures(result.stdout)


def logic_bench_traces(rtl, netlist, folder):
    """The logic bench's trace and failures on the RTL, then on a gate netlist."""
    build_flow_netlist()
    (folder / "rtl").mkdir()
    (folder / "netlist").mkdir()
    return (logic_bench_trace(folder / "rtl", [RTL], ["-Wno-timescale"])
            + logic_bench_trace(folder / "netlist", [netlist] + CELL_MODELS,
                                ["-gno-specify", f"-DDECODER_NETLIST_F_MIN={rtl.f_min}"]))


def test_flow_netlist_on_logic_bench_sequences(rtl, tmp_path):
    rtl_trace, rtl_failures, netlist_trace, netlist_failures = logic_bench_traces(rtl, FLOW_NETLIST, tmp_path)
    assert rtl_failures == 0 and netlist_failures == 0
    rtl_lines, netlist_lines = rtl_trace.splitlines(), netlist_trace.splitlines()
    assert len(rtl_lines) > 10000 and len(rtl_lines) == len(netlist_lines)
    differ = [(one, other) for one, other in zip(rtl_lines, netlist_lines) if one != other]
    assert not differ, f"{len(differ)} samples differ, first {differ[:3]}"


def test_trace_comparison_catches_a_changed_flow_netlist(rtl, tmp_path):
    build_flow_netlist()
    rtl_trace, _, netlist_trace, failures = logic_bench_traces(rtl, swapped_enables(tmp_path), tmp_path)
    assert netlist_trace != rtl_trace and failures > 0


# Formal equivalence in Yosys: the kit's Liberty gives the cells their functions, and the reset
# becomes synchronous on both sides so that induction can run over the registers.
EQUIVALENCE = """
read_slang {rtl} --top pa_decoder
proc
flatten
opt_clean
rename pa_decoder gold
design -stash gold
read_liberty -ignore_miss_func {liberty}
read_verilog {netlist}
hierarchy -top pa_decoder
flatten
opt_clean
rename pa_decoder gate
design -stash gate
design -copy-from gold -as gold gold
design -copy-from gate -as gate gate
async2sync
equiv_make gold gate equiv
hierarchy -top equiv
equiv_simple -seq 5
equiv_induct -seq 5
equiv_status -assert
"""
LIBERTY = KIT / "libs.ref" / "sg13g2_stdcell" / "lib" / "sg13g2_stdcell_typ_1p20V_25C.lib"


def prove_equal(netlist, work):
    script = work / "equiv.ys"
    script.write_text(EQUIVALENCE.format(rtl=RTL, liberty=LIBERTY, netlist=netlist))
    result = subprocess.run(["yosys", "-q", "-l", str(work / "equiv.log"), str(script)], cwd=work,
                            capture_output=True, text=True, timeout=600,
                            env={**os.environ, "TMPDIR": "/tmp"})
    log = (work / "equiv.log").read_text()
    return result.returncode == 0 and "Equivalence successfully proven!" in log, log


def test_flow_netlist_proven_equal_to_rtl(tmp_path):
    build_flow_netlist()
    proven, log = prove_equal(FLOW_NETLIST, tmp_path)
    assert proven, log[-3000:]
    assert re.search(r"Found 34 \$equiv cells", log), "every enable must be compared"


def test_equivalence_proof_fails_on_swapped_enables(tmp_path):
    build_flow_netlist()
    proven, _ = prove_equal(swapped_enables(tmp_path), tmp_path)
    assert not proven


# Cell netlist in ngspice

def source(name, node, points, vdd):
    """PWL input through a series resistor, with 50 ps edges."""
    values = " ".join(f"{time * 1e-9:.4g} {level * vdd:g}" for time, level in points)
    return f"V{name} {node}_drive 0 PWL({values})\nR{name} {node}_drive {node} 300\n"


def levels(times, values, edge=0.05):
    """PWL points for a logic signal holding values[k] from times[k]."""
    points = [(0.0, values[0])]
    for time, value, previous in zip(times[1:], values[1:], values[:-1]):
        if value != previous:
            points += [(time, previous), (time + edge, value)]
    return points


def run_ngspice(folder, name, deck):
    """Runs a deck that writes outputs.txt and returns its time and waveform columns."""
    (folder / name).write_text(deck)
    # The kit's MOS wrappers also declare NQS model cards, so we load that model as well to
    # avoid thousands of "unknown model type" warnings in the log.
    osdi = KIT / "libs.tech" / "ngspice" / "osdi"
    (folder / ".spiceinit").write_text(
        f"osdi '{osdi}/psp103.osdi'\nosdi '{osdi}/psp103_nqs.osdi'\nset num_threads=1\n")
    result = subprocess.run(["ngspice", "-b", name], cwd=folder, capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    table = np.loadtxt(folder / "outputs.txt", skiprows=1)
    return table[:, 0], table[:, 1:]


def check_states(time, waves, outputs, samples, expected, vdd):
    """Every enable at a rail at each sample time, and the cells' states as expected."""
    for sample, state in zip(samples, expected):
        voltages = [np.interp(sample * 1e-9, time, wave) for wave in waves.T]
        bits = {}
        for port, voltage in zip(outputs, voltages):
            assert voltage < 0.1 * vdd or voltage > 0.9 * vdd, f"{port} at {voltage:.3f} V"
            bits[port] = int(voltage > vdd / 2)
        seen = {f"m{index}": (bits[f"en_m_{index}"], bits[f"fl_m_{index}"]) for index in range(15)}
        seen["b1"] = (bits["en_b_1"], bits["fl_b_1"])
        seen["b0"] = (bits["en_b_0"], bits["fl_b_0"])
        assert {cell: STATE[pair] for cell, pair in seen.items()} == state, f"at {sample} ns"


def test_netlist_in_ngspice(rtl, tmp_path):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice must be on PATH for the netlist test")
    build_netlists()

    subckt = re.search(r"^\.subckt\s+pa_decoder\s+(.*?)^(?!\+)", NETLIST.read_text(),
                       re.MULTILINE | re.DOTALL).group(1)
    assert subckt.replace("+", " ").split() == PORT_ORDER

    # Reset, then ground code 38, float code 13 with fcount 38 (PRE, then FLOAT), float code 63
    vdd, period = 1.2, 5.0
    inputs = [(0, 0, 0), (38, 0, 25), (13, 1, 38), (13, 1, 38), (63, 1, 38)]
    edges = [period * (number + 1) for number in range(len(inputs) - 1)]
    starts = [0.0] + [edge - period / 2 for edge in edges]
    samples = [2.0] + [edge + 2.0 for edge in edges]

    clock = [(0.0, 0)]
    for edge in edges:
        clock += [(edge, 0), (edge + 0.05, 1), (edge + 2.5, 1), (edge + 2.55, 0)]
    stimulus = source("clk", "clk", clock, vdd)
    stimulus += source("rst", "rst_n", levels([0.0, 3.0], [0, 1]), vdd)
    stimulus += source("mode", "mode", levels(starts, [mode for _, mode, _ in inputs]), vdd)
    for bit in range(6):
        stimulus += source(f"code{bit}", f"code_{bit}",
                           levels(starts, [code >> bit & 1 for code, _, _ in inputs]), vdd)
        stimulus += source(f"fcount{bit}", f"fcount_{bit}",
                           levels(starts, [fcount >> bit & 1 for _, _, fcount in inputs]), vdd)

    outputs = PORT_ORDER[15:-2]
    nodes = " ".join(PORT_ORDER[:-2] + ["vdd", "0"])
    loads = "".join(f"C{port} {port} 0 5f\n" for port in outputs)
    probes = " ".join(f"v({port})" for port in outputs)
    deck = f"""* pa_decoder cell netlist at tt
.lib {KIT}/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.include {KIT}/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include {NETLIST}
.option method=gear reltol=1e-4

Vdd vdd 0 {vdd}
Xdecoder {nodes} pa_decoder
{loads}
{stimulus}
.control
set num_threads=1
tran 50p {samples[-1] + 0.5}n
set wr_singlescale
set wr_vecnames
wrdata {tmp_path / "outputs.txt"} {probes}
.endc
.end
"""
    time, waves = run_ngspice(tmp_path, "decoder.cir", deck)

    # Expected states from the reference, and the same vectors through the RTL
    vectors = [(0, 0) + inputs[0]] + [(1, 1) + value for value in inputs[1:]]
    reference = Reference(rtl.f_min)
    expected = [reference.apply(*vector) for vector in vectors]
    assert rtl.check(vectors) == expected

    check_states(time, waves, outputs, samples, expected, vdd)


# Co-simulated decoder of the pa_top benches

FIXTURE = REPO / "benches" / "top_fixture.inc"
COSIM = [REPO / "build" / f"decoder_{side}.so" for side in ("en", "fl")]
COSIM_INPUTS = [RTL] + [REPO / "benches" / "cosim" / f"decoder_{side}.v" for side in ("en", "fl")]


def test_cosim_in_ngspice(rtl, tmp_path):
    """The top fixture's decoder section, bridges and buffers included, against the reference."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice must be on PATH for the co-simulation test")
    if any(not path.exists() or any(path.stat().st_mtime < source.stat().st_mtime
                                    for source in COSIM_INPUTS) for path in COSIM):
        subprocess.run(["make", "cosim"], check=True, cwd=REPO, capture_output=True)

    fixture = FIXTURE.read_text()
    section = fixture[fixture.index("* amplitude clock"):fixture.index("* pa_core's blocks")]
    section = section.replace("$ROOT", str(REPO))

    # Float code 40 under reset with clk running, then PRE, FLOAT, ground mode and float mode again
    vdd, period, first_edge, release = 1.2, 2.0, 1.0, 2.0
    inputs = [(40, 1, 36), (13, 1, 38), (13, 1, 38), (63, 1, 38), (38, 0, 25), (6, 1, 2), (6, 1, 2)]
    edges = [first_edge + period * number for number in range(len(inputs))]
    starts = [0.0] + [edge - period / 2 for edge in edges[1:]]
    samples = [edge + 0.8 for edge in edges]

    stimulus = source("mode", "mode", levels(starts, [mode for _, mode, _ in inputs]), vdd)
    for bit in range(6):
        stimulus += source(f"code{bit}", f"code_{bit}",
                           levels(starts, [code >> bit & 1 for code, _, _ in inputs]), vdd)
        stimulus += source(f"fcount{bit}", f"fcount_{bit}",
                           levels(starts, [fcount >> bit & 1 for _, _, fcount in inputs]), vdd)

    outputs = [f"{kind}_{group}_{index}" for kind in ("en", "fl")
               for group, indices in (("m", range(14, -1, -1)), ("b", (1, 0))) for index in indices]
    loads = "".join(f"C{port} {port} 0 5f\n" for port in outputs)
    deck = f"""* pa_top decoder co-simulation at tt
.lib {KIT}/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.include {KIT}/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.option method=gear reltol=1e-4
.param vdd={vdd} tedge=30p trst={release}n rin=200

Vvdd vdd 0 {{vdd}}
Vclk clk_s 0 pulse(0 {{vdd}} {first_edge - 0.025}n 50p 50p {period / 2 - 0.05}n {period}n {len(edges)})
{section}
{loads}
{stimulus}
.control
set num_threads=1
tran 50p {samples[-1] + 0.5}n
set wr_singlescale
set wr_vecnames
wrdata {tmp_path / "outputs.txt"} {" ".join(f"v({port})" for port in outputs)}
.endc
.end
"""
    time, waves = run_ngspice(tmp_path, "cosim.cir", deck)

    vectors = [(1, 0) + inputs[0]] + [(1, 1) + value for value in inputs[1:]]
    reference = Reference(rtl.f_min)
    expected = [reference.apply(*vector) for vector in vectors]
    assert expected[0] == {cell: "OFF" for cell in CELLS}
    assert any(state == "PRE" for state in expected[1].values())

    check_states(time, waves, outputs, samples, expected, vdd)
