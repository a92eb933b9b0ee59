"""The backoff post script with its states' measurements stubbed: its figures, and how it fails when
the search's budget of LO cycles runs out."""

import pytest

import benches.backoff as backoff
from pauflo.waveform import MeasurementError

# index, mode, floated count, code: the peak, then state C at 40 and 41
STATES = [(0, 0, 0, 63), (1, 1, 40, 63), (2, 1, 41, 63)]
# output and drain efficiency of each state: 6 dB below 12.7 dBm lies between 40 and 41 floated
LEVELS = {0: (12.7, 42.0), 1: (6.9, 23.0), 2: (6.6, 22.0)}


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


def test_whole_search_gives_the_6db_point_alone(run):
    run(STATES)
    found = backoff.figures()
    assert 22.0 < found["de6_pct"] < 23.0
    assert not [name for name in found if name.startswith("de12")]
    assert found["states"] == 3


def test_budget_spent_before_the_6db_pair_fails(run):
    run(STATES[:2], budget="130 130 2\n")
    with pytest.raises(MeasurementError, match="budget of 130"):
        backoff.figures()


def test_missing_pair_without_the_budget_fails(run):
    run(STATES[:2])
    with pytest.raises(MeasurementError, match="bracket"):
        backoff.figures()


def test_garbled_budget_note_fails(run):
    run(STATES, budget="130 cycles\n")
    with pytest.raises(MeasurementError):
        backoff.figures()


def test_fractional_state_line_fails(run):
    run(STATES + [(3, 1, 39, 62.5)])
    with pytest.raises(MeasurementError, match="line 4"):
        backoff.figures()
