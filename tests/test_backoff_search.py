"""Known answers for the backoff search's decisions: the 6 dB steps, and the whole search on a model."""

import math

import pytest

from benches import backoff_search as search
from benches.backoff_search import F_MIN, six_db_step
from pauflo.waveform import MeasurementError

PEAK = 12.7
SHARE = 10 ** (-6 / 20)


def divider_dbm(count, load, peak=PEAK):
    """State C of a divider whose floated cells load the summing node like `load` of an ON cell."""
    return peak + 20 * math.log10((63 - count) / (63 - count + load * count))


def load_for_crossing(crossing):
    return (63 * (1 - SHARE) / crossing - (1 - SHARE)) / SHARE


def divider_table(crossing):
    load = load_for_crossing(crossing)
    return {count: divider_dbm(count, load) for count in range(F_MIN, 63)}


def walk(levels, start):
    """The counts of state C that six_db_step runs from start on a table of levels, and the pair's lower count."""
    runs = []
    count = start
    while True:
        runs.append((count, levels[count]))
        verdict, count = six_db_step(runs, PEAK)
        if verdict == "pair":
            return [item[0] for item in runs], count


# 0.3 dB a count, 6.7 dBm at 36.6 floated LSBs
STEEP = {count: round(6.88 - 0.3 * (count - 36), 2) for count in range(F_MIN, 63)}
# 0.25 dB a count, 6.7 dBm at 44.2 floated LSBs
SHALLOW = {count: round(7.75 - 0.25 * (count - 40), 2) for count in range(F_MIN, 63)}


# 6 dB steps

def test_first_jump_follows_the_divider():
    # crossing at 39.3 from 41 below 6 dB: the count just below the crossing plus one
    load = load_for_crossing(39.3)
    assert six_db_step([(41, divider_dbm(41, load))], PEAK) == ("run", 40)
    # crossing at 34.9: a jump of six counts, not a step
    load = load_for_crossing(34.9)
    assert six_db_step([(41, divider_dbm(41, load))], PEAK) == ("run", 35)
    # crossing at 41.9 from 41 above 6 dB: the next count up
    load = load_for_crossing(41.9)
    assert six_db_step([(41, divider_dbm(41, load))], PEAK) == ("run", 42)
    # crossing at 45.6 from above: the count below the crossing
    load = load_for_crossing(45.6)
    assert six_db_step([(41, divider_dbm(41, load))], PEAK) == ("run", 45)


def test_later_steps_follow_the_secant_in_db():
    # 0.3 dB a count through 6.7 dBm at 38.5
    runs = [(41, 5.95), (35, 7.75)]
    assert six_db_step(runs, PEAK) == ("run", 38)
    assert six_db_step(list(reversed(runs)), PEAK) == ("run", 39)


@pytest.mark.parametrize("runs", [[(41, 6.6), (40, 6.9)], [(40, 6.9), (41, 6.6)], [(44, 5.6), (41, 6.6), (40, 6.9)]])
def test_adjacent_pair_in_either_order(runs):
    assert six_db_step(runs, PEAK) == ("pair", 40)


def test_a_gap_between_the_nearest_counts_is_filled():
    assert six_db_step([(41, 6.9), (44, 5.6)], PEAK) == ("run", 42)
    assert six_db_step([(44, 5.6), (41, 6.9)], PEAK) == ("run", 42)


def test_a_step_never_repeats_a_count():
    # the secant points back at 41, which already lies above 6 dB
    assert six_db_step([(41, 6.8), (43, 6.6)], PEAK) == ("run", 42)


def test_output_rising_with_the_floated_count_fails():
    with pytest.raises(MeasurementError, match="does not fall"):
        six_db_step([(40, 6.6), (41, 6.9)], PEAK)


def test_state_c_at_f_min_below_6db_fails():
    with pytest.raises(MeasurementError, match="F_MIN"):
        six_db_step([(41, 5.0), (F_MIN, 6.5)], PEAK)


def test_state_c_at_62_above_6db_fails():
    with pytest.raises(MeasurementError, match="62"):
        six_db_step([(41, 8.0), (62, 7.0)], PEAK)


# From a start at 40

def test_pair_from_40_on_a_steep_table():
    # 40 at 5.68 dBm: the divider puts 6 dB at 36.66, so 37 next. 37 at 6.58 dBm is below
    # too and the secant puts 6 dB at 36.6, which leaves 36
    assert walk(STEEP, 40) == ([40, 37, 36], 36)


def test_pair_from_40_on_a_shallow_table():
    # 40 at 7.75 dBm: the divider puts 6 dB at 43.64, so 43 next. The secant then puts it at 44.2
    # twice, and 45 follows 44 because 44 lies above 6 dB
    assert walk(SHALLOW, 40) == ([40, 43, 44, 45], 44)


@pytest.mark.parametrize("crossing, counts", [(40.4, [40, 41]), (39.5, [40, 39])])
def test_pair_beside_40_takes_two_states(crossing, counts):
    assert walk(divider_table(crossing), 40) == (counts, min(counts))


@pytest.mark.parametrize("levels, pair", [(STEEP, 36), (SHALLOW, 44)])
@pytest.mark.parametrize("start", [F_MIN, 36, 40, 41, 50, 62])
def test_pair_does_not_depend_on_the_start(levels, pair, start):
    assert walk(levels, start)[1] == pair


# The whole search with states from a model, and its budget

class ModelSearch(search.Search):
    """The search with each state's output taken from a table of state C instead of ngspice."""

    def __init__(self, levels, cycles=20, peak_cycles=14):
        self.levels = levels
        self.cycles_each = cycles
        self.peak_cycles = peak_cycles
        self.used = 0
        self.states = []
        self.spent = None

    def spend(self, index):
        self.spent = (search.BUDGET, self.used, index)

    def simulate(self, mode, count, code):
        index = len(self.states)
        cycles = self.peak_cycles if mode == 0 else self.cycles_each
        if search.BUDGET - self.used < cycles:
            self.used += min(search.LONGEST, search.BUDGET - self.used)
            self.spend(index)
            return None
        self.used += cycles
        self.states.append((index, mode, max(count, F_MIN) if mode else 0, code))
        return {"pout_dbm": PEAK if mode == 0 else self.levels[count]}


def test_search_ends_at_the_6db_pair():
    model = ModelSearch(divider_table(40.4), cycles=14)
    model.run()
    assert model.states == [(0, 0, 0, 63), (1, 1, 40, 63), (2, 1, 41, 63)]
    assert model.spent is None


def test_search_runs_only_state_c():
    model = ModelSearch(SHALLOW)
    model.run()
    assert model.states == [(0, 0, 0, 63), (1, 1, 40, 63), (2, 1, 43, 63), (3, 1, 44, 63), (4, 1, 45, 63)]
    assert model.spent is None


def test_search_stops_on_the_budget():
    # the pair needs 40, 37 and 36, and 36 does not fit in the 36 cycles left after the peak and two states
    model = ModelSearch(STEEP, cycles=40)
    model.run()
    assert model.spent == (search.BUDGET, search.BUDGET, 3)
    assert [state[2] for state in model.states] == [0, 40, 37]


def test_search_fails_when_f_min_lies_below_6db():
    model = ModelSearch(divider_table(25.0))
    with pytest.raises(MeasurementError, match="F_MIN"):
        model.run()
