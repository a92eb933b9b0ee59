"""logic bench: its summary lines, its failure paths and slips that its Icarus benches must catch."""

import os
import subprocess
import sys
from pathlib import Path

import pytest

from benches import logic
from pauflo.waveform import MeasurementError

REPO = Path(__file__).resolve().parents[1]
GATES = REPO / "build" / "pa_decoder.v"

DECODER_CLEAN = ("pa_decoder_tb: F_MIN 30, F_NOM 36\npa_decoder_tb model: trimmed fcount 35, 127 checks\n"
                 "pa_decoder_tb summary: 428654 checks, 0 failures\n")
RESET_CLEAN = "pa_decoder_reset_tb summary: 622 samples, 0 unknown bits, 0 cells not OFF under reset\n"


@pytest.fixture(scope="module")
def gates():
    subprocess.run(["make", "decoder"], check=True, cwd=REPO, capture_output=True)
    return GATES


def run_command(tmp_path, **environment):
    return subprocess.run([sys.executable, "-m", "benches.logic"], cwd=REPO, capture_output=True, text=True,
                          env={**os.environ, "SIGNOFF_DIR": str(tmp_path), **environment}, timeout=300)


def figure_lines(text):
    return [line for line in text.splitlines() if " = " in line]


# Summary lines

def test_clean_summaries_give_zero():
    assert logic.decoder_failures(DECODER_CLEAN) == 0
    assert logic.reset_counts(RESET_CLEAN) == (0, 0)


def test_header_and_model_lines_are_read():
    assert logic.decoder_f_min(DECODER_CLEAN) == 30
    assert logic.model_checks(DECODER_CLEAN) == (35, 127)


def test_counts_pass_through():
    assert logic.decoder_failures("FAIL ...\npa_decoder_tb summary: 100 checks, 7 failures\n") == 7
    text = "pa_decoder_reset_tb summary: 622 samples, 3 unknown bits, 2 cells not OFF under reset"
    assert logic.reset_counts(text) == (3, 2)


@pytest.mark.parametrize("text", [
    "",
    "pa_decoder_tb: F_MIN 30, F_NOM 36\n",
    "pa_decoder_tb summary: 100 checks, x failures\n",
    "pa_decoder_tb summary: 100 checks\n",
    "pa_decoder_tb summary: 100 checks, -1 failures\n",
    "pa_decoder_tb summary: 0 checks, 0 failures\n",
    DECODER_CLEAN + DECODER_CLEAN,
])
def test_missing_or_garbled_decoder_summary_fails(text):
    with pytest.raises(MeasurementError):
        logic.decoder_failures(text)


@pytest.mark.parametrize("text", [
    "pa_decoder_tb: F_MIN 30, F_NOM 36\npa_decoder_tb summary: 428654 checks, 0 failures\n",
    "pa_decoder_tb model: trimmed fcount 35\n",
    "pa_decoder_tb model: trimmed fcount x, 127 checks\n",
    "pa_decoder_tb model: trimmed fcount 35, 0 checks\n",
    DECODER_CLEAN + DECODER_CLEAN,
])
def test_missing_or_garbled_model_line_fails(text):
    with pytest.raises(MeasurementError):
        logic.model_checks(text)


@pytest.mark.parametrize("text", [
    DECODER_CLEAN,
    "pa_decoder_reset_tb summary: 622 samples, 0 unknown bits\n",
    "pa_decoder_reset_tb summary: 622 samples, 0.5 unknown bits, 0 cells not OFF under reset\n",
])
def test_missing_or_garbled_reset_summary_fails(text):
    with pytest.raises(MeasurementError):
        logic.reset_counts(text)


# Command

def test_command_prints_two_figures(tmp_path, gates):
    result = run_command(tmp_path, PAUFLO_DECODER_NETLIST=str(gates))
    assert result.returncode == 0, result.stdout + result.stderr
    assert figure_lines(result.stdout) == ["failures = 0", "reset_unknowns = 0"]
    assert "decoder_netlist on " in result.stdout


@pytest.mark.parametrize("case", ["netlist", "tools", "cell models"])
def test_missing_input_fails_without_figures(tmp_path, gates, case):
    environment = {"PAUFLO_DECODER_NETLIST": str(gates)}
    if case == "netlist":
        environment["PAUFLO_DECODER_NETLIST"] = str(tmp_path / "missing.v")
    elif case == "tools":
        environment["PATH"] = str(tmp_path)
    else:
        environment["PDK_ROOT"] = str(tmp_path)
    result = run_command(tmp_path, **environment)
    assert result.returncode != 0
    assert figure_lines(result.stdout) == []
    assert "missing" in result.stderr or "not on PATH" in result.stderr


def test_failed_compile_fails(tmp_path, gates, monkeypatch):
    broken = tmp_path / "pa_decoder.sv"
    broken.write_text(logic.RTL.read_text().replace("endmodule", ""))
    monkeypatch.setattr(logic, "RTL", broken)
    with pytest.raises(MeasurementError, match="iverilog"):
        logic.figures(tmp_path / "run", gates)


def test_bench_without_summary_fails(tmp_path, gates, monkeypatch):
    silent = tmp_path / "silent_tb.sv"
    silent.write_text("module pa_decoder_tb;\n  initial $finish;\nendmodule\n")
    monkeypatch.setattr(logic, "DECODER_BENCH", silent)
    with pytest.raises(MeasurementError, match="no summary"):
        logic.figures(tmp_path / "run", gates)


def test_bench_without_model_line_fails(tmp_path, gates, monkeypatch):
    bench = tmp_path / "no_model_tb.sv"
    bench.write_text("module pa_decoder_tb;\n  initial begin\n"
                     '    $display("pa_decoder_tb: F_MIN 30, F_NOM 36");\n'
                     '    $display("pa_decoder_tb summary: 10 checks, 0 failures");\n'
                     "    $finish;\n  end\nendmodule\n")
    monkeypatch.setattr(logic, "DECODER_BENCH", bench)
    with pytest.raises(MeasurementError, match="no model line"):
        logic.figures(tmp_path / "run", gates)


# Slips in a copy of the RTL or the netlist

def slipped(tmp_path, source, old, new):
    text = source.read_text()
    assert text.count(old) == 1
    copy = tmp_path / source.name
    copy.write_text(text.replace(old, new))
    return copy


def decoder_bench(tmp_path, rtl, flags=(), plusargs=()):
    output = logic.simulate(tmp_path, "decoder", "pa_decoder_tb", [logic.DECODER_BENCH, logic.MODEL, rtl],
                            logic.RTL_FLAGS + list(flags), plusargs)
    return logic.decoder_failures(output), output


def reset_test(tmp_path, sources, flags):
    output = logic.simulate(tmp_path, "reset", "pa_decoder_reset_tb", [logic.RESET_BENCH, *sources], flags)
    return logic.reset_counts(output)


@pytest.mark.parametrize("old, new", [
    pytest.param("en_m <= on_m | (float_m & ~fl_m);", "en_m <= on_m;", id="msb_cells_skip_pre"),
    pytest.param("(saturated || code[1] || (code[0] && float_b[0]))", "(saturated || code[1])",
                 id="floated_b0_leaves_b1_off"),
    pytest.param("i + float_count[5:2] >= 15", "i + float_count[5:2] > 15", id="one_msb_cell_too_few"),
])
def test_decoder_bench_catches_a_slip(tmp_path, old, new):
    failures, _ = decoder_bench(tmp_path, slipped(tmp_path, logic.RTL, old, new))
    assert failures > 0


@pytest.mark.parametrize("f_min", [0, 63])
def test_decoder_bench_follows_f_min(tmp_path, f_min):
    failures, output = decoder_bench(tmp_path, logic.RTL, [f"-DDECODER_F_MIN={f_min}"])
    assert failures == 0
    trimmed, _ = logic.model_checks(output)
    assert trimmed >= f_min


# A model whose b0 weighs as much as an MSB cell, beside one with b0 at its own weight

@pytest.mark.parametrize("unit, bottom, resistance, caught", [
    pytest.param("14.9e-15", "9.8e-15", 420, False, id="b0_own_weight"),
    pytest.param("57.8e-15", "38.0e-15", 105, True, id="b0_as_msb"),
])
def test_decoder_bench_catches_b0_as_heavy_as_an_msb_cell(tmp_path, unit, bottom, resistance, caught):
    parameters = tmp_path / "parameters.txt"
    parameters.write_text(f"c_unit_msb 57.8e-15\nc_unit_b0 {unit}\n"
                          f"c_bottom_msb 38.0e-15\nc_bottom_b0 {bottom}\n"
                          f"r_on_msb 105\nr_on_b0 {resistance}\nr_on_float_b0 {resistance}\nr_off_b0 {resistance}\n")
    failures, output = decoder_bench(tmp_path, logic.RTL, plusargs=[f"+model_parameters={parameters}"])
    ground = [line for line in output.splitlines()
              if line.startswith("FAIL model sweep") and "ground mode" in line]
    assert (failures > 0, len(ground) > 0) == (caught, caught)


def test_reset_test_catches_a_flop_without_reset(tmp_path):
    rtl = slipped(tmp_path, logic.RTL, "      fl_b <= '0;\n", "")
    unknowns, _ = reset_test(tmp_path, [rtl], logic.RTL_FLAGS)
    assert unknowns > 0


def test_reset_test_catches_a_netlist_flop_without_reset(tmp_path, gates):
    text = gates.read_text()
    assert ".RESET_B(rst_n)" in text
    netlist = tmp_path / "pa_decoder.v"
    netlist.write_text(text.replace(".RESET_B(rst_n)", ".RESET_B(1'b1)", 1))
    unknowns, cells_not_off = reset_test(tmp_path, [netlist, *logic.cell_models()], logic.NETLIST_FLAGS)
    assert unknowns > 0 and cells_not_off > 0
