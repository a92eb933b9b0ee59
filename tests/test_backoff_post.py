"""The backoff post script with its states' measurements stubbed: which figures it gives when the
search's budget of LO cycles runs out, and that it fails when the budget did not end the search."""

import pytest

import benches.backoff as backoff
from pauflo.waveform import MeasurementError

# index, mode, floated count, code: the peak, state C at 40 and 41, then two codes at 41
STATES = [(0, 0, 0, 63), (1, 1, 41, 63), (2, 1, 40, 63), (3, 1, 41, 11), (4, 1, 41, 12)]
# output and drain efficiency of each state: 6 dB below 12.7 dBm lies between 40 and 41 floated,
# 12 dB below it between codes 11 and 12
LEVELS = {0: (12.7, 42.0), 1: (6.6, 22.0), 2: (6.9, 23.0), 3: (0.4, 10.0), 4: (0.9, 12.0)}


@pytest.fixture
def run(tmp_path, monkeypatch):
    """A run folder whose states are those given, each measured as in LEVELS."""
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(backoff, "table", lambda name, required: int(name.split("_")[1].split(".")[0]))
    monkeypatch.setattr(backoff, "state", lambda index, f0: {"pout_dbm": LEVELS[index][0], "de_pct": LEVELS[index][1]})
    monkeypatch.setattr(backoff, "cpu_seconds", lambda: 1.0)

    def write(states, budget=None):
        (tmp_path / "backoff_states.txt").write_text("".join(" ".join(map(str, item)) + "\n" for item in states))
        if budget:
            (tmp_path / "backoff_budget.txt").write_text(budget)
    return write


def test_whole_search_gives_both_points(run):
    run(STATES)
    found = backoff.figures()
    assert 22.0 < found["de6_pct"] < 23.0
    assert 10.0 < found["de12_pct"] < 12.0


def test_budget_spent_in_the_12db_search_leaves_out_only_12db(run, capsys):
    run(STATES[:3], budget="130 131 3\n")
    found = backoff.figures()
    assert 22.0 < found["de6_pct"] < 23.0
    assert "de12_pct" not in found
    assert "de12 not measured" in capsys.readouterr().err


def test_missing_12db_without_the_budget_fails(run):
    run(STATES[:3])
    with pytest.raises(MeasurementError):
        backoff.figures()


def test_budget_spent_before_the_6db_pair_fails(run):
    run(STATES[:2], budget="130 130 2\n")
    with pytest.raises(MeasurementError, match="budget of 130"):
        backoff.figures()


def test_garbled_budget_note_fails(run):
    run(STATES[:4], budget="130 cycles\n")
    with pytest.raises(MeasurementError):
        backoff.figures()


def test_fractional_state_line_fails(run):
    run(STATES[:4] + [(4, 1, 41, 12.7)])
    with pytest.raises(MeasurementError, match="line 5"):
        backoff.figures()
