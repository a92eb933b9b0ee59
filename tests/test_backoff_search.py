"""Known answers for the backoff search's decisions: switched LSBs, the 6 dB steps and the 12 dB codes."""

import math

import pytest

from benches import backoff_search as search
from benches.backoff_search import (F_MIN, nearer_count, six_db_step, switched_lsbs, twelve_db_first,
                                    twelve_db_second)
from pauflo.waveform import MeasurementError

PEAK = 12.7
SHARE = 10 ** (-6 / 20)


def divider_dbm(count, load, peak=PEAK):
    """State C of a divider whose floated cells load the summing node like `load` of an ON cell."""
    return peak + 20 * math.log10((63 - count) / (63 - count + load * count))


def load_for_crossing(crossing):
    return (63 * (1 - SHARE) / crossing - (1 - SHARE)) / SHARE


# Decoder

@pytest.mark.parametrize("count", range(F_MIN, 63))
def test_state_c_switches_every_cell_not_floated(count):
    assert switched_lsbs(63, count) == 63 - count
    assert switched_lsbs(63 - count, count) == 63 - count


def test_codes_that_name_a_floated_binary_cell():
    assert [switched_lsbs(code, 42) for code in range(8, 14)] == [8, 9, 9, 9, 12, 13]
    assert [switched_lsbs(code, 41) for code in range(8, 14)] == [8, 10, 10, 10, 12, 14]
    assert [switched_lsbs(code, 40) for code in range(8, 14)] == [8, 9, 10, 11, 12, 13]


def test_each_lsb_count_below_state_c_gets_its_lowest_code():
    codes = search.codes_below_state_c(42)
    assert codes[9] == 9
    assert codes[12] == 12
    assert 10 not in codes and 11 not in codes
    assert max(codes) < 63 - 42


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


def test_nearer_count_in_both_orders():
    assert nearer_count([(40, 6.9), (41, 6.6)], PEAK) == 41
    assert nearer_count([(41, 6.6), (40, 6.9)], PEAK) == 41
    assert nearer_count([(40, 6.75), (41, 6.4)], PEAK) == 40
    assert nearer_count([(41, 6.4), (40, 6.75)], PEAK) == 40


# 12 dB codes

def test_first_code_is_nearest_12db_in_proportion():
    # state C at 40 switches 23 LSBs; 12 dB lies at 0.7 dBm, 11.29 LSBs in proportion from 6.9 dBm
    # and 11.66 from 6.6 dBm, which is nearer 12 LSBs in dB
    assert twelve_db_first(40, 6.9, PEAK) == 11
    assert twelve_db_first(40, 6.6, PEAK) == 12
    # 3 dB lower state C wants 16.47 LSBs
    assert twelve_db_first(40, 3.6, PEAK) == 16
    # at 42 codes 10 and 11 switch 9 LSBs like 9, so 10.0 LSBs goes to code 9 and 11.2 to code 12
    assert twelve_db_first(42, PEAK - 12 + 20 * math.log10(21 / 10.0), PEAK) == 9
    assert twelve_db_first(42, PEAK - 12 + 20 * math.log10(21 / 11.2), PEAK) == 12


def test_second_code_lies_on_the_other_side():
    # code 11 at 40 lands 0.2 dB above 12 dB: one LSB fewer is 0.8 dB lower
    assert twelve_db_second(40, 11, PEAK - 11.8, PEAK) == 10
    # 0.2 dB below: one more LSB is 0.76 dB higher
    assert twelve_db_second(40, 11, PEAK - 12.2, PEAK) == 12
    # 1.2 dB below: two more LSBs needed
    assert twelve_db_second(40, 11, PEAK - 13.2, PEAK) == 13


def test_second_code_skips_codes_that_switch_the_same_lsbs():
    # at 42, codes 9 to 11 switch 9 LSBs: from code 12 above 12 dB the next state down is code 9
    assert twelve_db_second(42, 12, PEAK - 11.9, PEAK) == 9
    # from code 9 below 12 dB the next state up is code 12
    assert twelve_db_second(42, 9, PEAK - 12.1, PEAK) == 12


# The whole search with states from a model, and its budget

class ModelSearch(search.Search):
    """The search with each state's output taken from a divider model instead of ngspice."""

    def __init__(self, load, cycles=20, peak_cycles=14):
        self.load = load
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
        if mode == 0:
            return {"pout_dbm": PEAK}
        state_c = divider_dbm(count, self.load)
        return {"pout_dbm": state_c + 20 * math.log10(switched_lsbs(code, count) / (63 - count))}


def test_search_runs_at_most_two_states_beyond_the_6db_pair():
    model = ModelSearch(load_for_crossing(40.4), cycles=14)
    model.run()
    codes = [state for state in model.states if state[1] == 1 and state[3] < 63 - state[2]]
    counts = sorted(state[2] for state in model.states if state[1] == 1 and state[3] == 63)
    assert model.states[0] == (0, 0, 0, 63)
    assert counts == [40, 41]
    assert len(codes) == 2
    assert {state[2] for state in codes} == {40}
    assert model.spent is None


def test_search_stops_on_the_budget():
    model = ModelSearch(load_for_crossing(40.4), cycles=40)
    model.run()
    assert model.spent is not None
    assert model.used <= search.BUDGET
    assert len(model.states) == 3


def test_search_fails_when_f_min_lies_below_6db():
    model = ModelSearch(load_for_crossing(25.0))
    with pytest.raises(MeasurementError, match="F_MIN"):
        model.run()
