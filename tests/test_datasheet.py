"""pauflo.datasheet on a miniature project: two corners, a few rows, a build folder and a datasheet with markers."""

import shutil
import struct
import subprocess
import sys
from pathlib import Path

import pytest

from pauflo import datasheet
from pauflo.waveform import MeasurementError

CASE = Path(__file__).resolve().parent / "cases" / "datasheet"
SPEC = Path("run") / "pauflo" / "spec"
RUN = "06a022e"


@pytest.fixture
def project(tmp_path):
    """A copy of the miniature project, whose build folder is run/."""
    shutil.copytree(CASE, tmp_path, dirs_exist_ok=True)
    return tmp_path


def write_blocks(project, *extra):
    datasheet.main([str(project / "run"), "--run", RUN, "--root", str(project), *extra])
    return (project / "doc" / "datasheet.md").read_text()


def tables(project):
    configs = datasheet.load(project, project / "run")
    return datasheet.performance_tables(configs)


def cells(text, row):
    """The cells of a row of a generated table."""
    line = next(line for line in text.splitlines() if line.startswith(f"| {row} |"))
    return [cell.strip() for cell in line.strip("|").split("|")]


def edit(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new))


def png_size(path):
    data = path.read_bytes()
    assert data[:8] == b"\x89PNG\r\n\x1a\n", f"{path} is not a PNG"
    return struct.unpack(">II", data[16:24])


# Tables from known values

@pytest.mark.parametrize("tt, ss_hot", [("12.6724", "9.24962"), ("9.24962", "12.6724")])
def test_row_with_a_miss(project, tt, ss_hot):
    values = project / SPEC / "values.csv"
    edit(values, "pout_peak,tt,12.6724", "pout_peak,tt,TT")
    edit(values, "pout_peak,ss_hot,9.24962", f"pout_peak,ss_hot,{ss_hot}")
    edit(values, "pout_peak,tt,TT", f"pout_peak,tt,{tt}")
    row = cells(tables(project), "pout_peak")
    expect = {"12.6724": "12.67", "9.24962": "**9.25**"}
    assert row[2:6] == ["at least 10", "dBm", expect[tt], expect[ss_hot]]
    assert row[6:9] == ["**9.25**", expect[tt], "12.67"]
    assert row[9] == "extracted array"


def test_samples_give_worst_count_and_mean(project):
    row = cells(tables(project), "mismatch_monotonic")
    assert row[4:6] == ["**-0.0312** (worst of 3)", ""]
    assert row[6:9] == ["**-0.0312**", "0.6434", "0.9925"]


def test_rows_without_figures_and_limits(project):
    text = tables(project)
    assert cells(text, "band_flatness")[4:9] == ["0.9802", "", "0.9802", "0.9802", "0.9802"]
    assert cells(text, "model_fullscale")[4:10] == ["not measured", "not measured", "", "", "",
                                                     "model and extracted array"]
    assert cells(text, "mode_step_untrimmed")[2] == "none (stretch)"
    assert cells(text, "hd3_peak")[2:5] == ["at most -35 (stretch)", "dBc", "**-21.42**"]
    assert cells(text, "idle_vpb_off")[-1] == "extracted cell"
    assert cells(text, "array_float_stress")[4] == "**1.837**"
    assert "**The drawn array alone (signoff/pa_array.toml)**" in text
    assert "**Envelope model**" in text


def test_figures_read_from_the_logs(project):
    text = write_blocks(project)
    assert cells(text, "Power from vdd2 at peak")[1:4] == ["mW", "44.23", "20.73"]
    assert cells(text, "Peak output at 2.7 GHz")[2:5] == ["12.04", "", "band.pout_2700_dbm"]
    assert cells(text, "Current of an OFF cell from vdd and vdd2")[2:4] == ["4.024", "6.858"]


# Datasheet and plots

def test_blocks_and_plots_written(project):
    text = write_blocks(project)
    assert "old performance table" not in text
    assert text.count(f"on commit {RUN} through `.ci/run`.") == 5
    assert text.count("`signoff run signoff/pa_array.toml`") == 1
    assert text.startswith("# Sample datasheet\n\nHand-written text above the blocks stays.")
    assert text.endswith("Hand-written text below the blocks stays.\n")
    for name in datasheet.PLOTS:
        assert png_size(project / "doc" / f"{name}.png") == (800, 500)
    assert write_blocks(project) == text


def test_missing_model_run_fails(project):
    shutil.rmtree(project / SPEC / "model")
    with pytest.raises(MeasurementError, match="model/tt: missing run folder"):
        write_blocks(project)


# Failures

def test_missing_values_fails(project):
    (project / SPEC / "values.csv").unlink()
    with pytest.raises(MeasurementError, match=r"pauflo/spec/values.csv: missing"):
        tables(project)


def test_missing_values_exits_non_zero(project):
    (project / "run" / "pa_array" / "spec" / "values.csv").unlink()
    done = subprocess.run([sys.executable, "-m", "pauflo.datasheet", str(project / "run"), "--run", RUN,
                           "--root", str(project)], capture_output=True, text=True, cwd=Path(__file__).parents[1])
    assert done.returncode == 1
    assert "pa_array/spec/values.csv: missing" in done.stderr


@pytest.mark.parametrize("marker", ["<!-- begin generated: figures -->", "<!-- end generated: de_vs_pout -->"])
def test_missing_marker_fails(project, marker):
    edit(project / "doc" / "datasheet.md", marker + "\n", "")
    before = (project / "doc" / "datasheet.md").read_text()
    with pytest.raises(MeasurementError, match="datasheet.md"):
        write_blocks(project)
    assert (project / "doc" / "datasheet.md").read_text() == before


@pytest.mark.parametrize("old, new", [
    ("float_stress,tt,1.84278,V", "float_stress,tt,1.84x,V"),
    ("float_stress,tt,1.84278,V", "float_stress,tt,1.84278"),
    ("float_stress,tt,", "float_stress,typical,"),
    ("float_stress,tt,", "float_strain,tt,"),
])
def test_garbled_values_line_fails(project, old, new):
    edit(project / SPEC / "values.csv", old, new)
    with pytest.raises(MeasurementError, match="values.csv, line 9"):
        tables(project)


def test_row_absent_from_values_and_pending_fails(project):
    edit(project / "signoff" / "pending", "pauflo:spec:model_*", "pauflo:spec:mode_step")
    with pytest.raises(MeasurementError, match="model_fullscale .* not on signoff/pending"):
        tables(project)


def test_garbled_figure_line_fails(project):
    edit(project / SPEC / "stress" / "ss_hot" / "post.log", "plate_max_v = ", "plate_max_v = about ")
    with pytest.raises(MeasurementError, match="stress/ss_hot/post.log, line 12"):
        write_blocks(project)


def test_missing_plot_folder_fails(project):
    shutil.rmtree(project / SPEC / "band" / "tt")
    with pytest.raises(MeasurementError, match="band/tt: missing run folder"):
        write_blocks(project)


def test_model_table_with_a_gap_fails(project):
    edit(project / SPEC / "model" / "ss_hot" / "model_codes.csv", "1,36,17,", "1,36,71,")
    with pytest.raises(MeasurementError, match="model_codes.csv, line 83"):
        write_blocks(project)


def test_readme_results_give_status_by_corner(project):
    write_blocks(project)
    text = (project / "README.md").read_text()
    assert "| pout_peak | at least 10 | dBm | 12.67 | **9.25** | extracted array | missed at ss_hot |" in text
    assert "| band_flatness | at most 1.5 | dB | 0.9802 |  | extracted array | met |" in text
    assert "| hd3_peak | at most -35 (stretch) | dBc | **-21.42** | **-27.22** | extracted array | stretch, missed at tt, ss_hot |" in text
    assert "| model_fullscale | at most 0.5 | dB | not measured | not measured | model and extracted array | not measured |" in text


def test_readme_without_marker_fails(project):
    (project / "README.md").write_text("# Miniature\n")
    with pytest.raises(MeasurementError, match="README.md"):
        write_blocks(project)
