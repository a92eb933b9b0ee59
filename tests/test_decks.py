"""The decks agree with their generator, the cell they probe and the decoder's constants."""

import re
from pathlib import Path

from benches.gen_decks import EDGES, F_MIN, powerup_deck, states, stress_deck
from benches.gen_function import deck as function_deck
from test_decoder import Reference


def test_stress_deck_is_current():
    assert Path("benches/stress.sp").read_text() == stress_deck()


def test_stress_schedules_follow_the_decoder():
    rtl = re.search(r"parameter int unsigned F_MIN = (\d+)", Path("rtl/pa_decoder.sv").read_text())
    assert rtl and int(rtl.group(1)) == F_MIN
    reference = Reference(F_MIN)
    expected = {}
    for time, mode, code, fcount in EDGES:
        for cell, state in reference.apply(True, 1, code, mode, fcount).items():
            expected.setdefault(cell, [(0.0, "OFF")])
            if state != expected[cell][-1][1]:
                expected[cell].append((time, state))
    for cell, changes in states().items():
        assert [state for _, state in changes] == [state for _, state in expected[cell]], cell
        assert all(abs(time - when) < 0.25 for (time, _), (when, _) in zip(changes, expected[cell])), cell


def test_powerup_deck_is_current():
    assert Path("benches/powerup.sp").read_text() == powerup_deck()


def test_function_deck_is_current():
    assert Path("benches/function.sp").read_text() == function_deck()


def test_backoff_uses_the_decoder_floor():
    from benches import backoff, backoff_search

    rtl = re.search(r"parameter int unsigned F_MIN = (\d+)", Path("rtl/pa_decoder.sv").read_text())
    assert rtl
    assert int(rtl.group(1)) == backoff_search.F_MIN == backoff.F_MIN


def rising_edges(deck):
    """Times in ns at which the deck's clk PWL reaches vdd from 0."""
    text = re.search(r"^Vclk clk_s 0 pwl\((.*?)\)$", deck, re.MULTILINE | re.DOTALL).group(1)
    fields = text.replace("\n+", " ").split()
    points = [(float(fields[i].rstrip("n")), fields[i + 1]) for i in range(0, len(fields), 2)]
    return [(start + end) / 2 for (start, low), (end, high) in zip(points, points[1:])
            if low in ("0", "{vdd*0}") and high in ("{vdd}", "{vdd*1}")]


def test_function_loads_match_its_post():
    from benches import function

    deck = Path("benches/function.sp").read_text()
    edges = rising_edges(deck)
    release = float(re.search(r"trst=([0-9.]+)n", deck).group(1))
    loads = [function.FIRST_EDGE + sum(function.PERIODS[:k]) for k in range(len(function.DWELLS))]
    assert len(edges) == len(loads) + 1
    assert abs(release * 1e-9 - function.RESET_RELEASE) < 1e-12
    assert edges[0] < release < edges[1]
    assert all(abs(edge * 1e-9 - load) < 1e-12 for edge, load in zip(edges[1:], loads))
    assert re.search(r"^\.tran \d+p ([0-9.]+)n$", deck, re.MULTILINE).group(1) == f"{(loads[-1] + function.PERIODS[-1]) * 1e9:g}"


def test_step_edges_match_its_post():
    from benches import step

    deck = Path("benches/step.sp").read_text()
    delay, _, period, count = re.search(
        r"^Vclk clk_s 0 pulse\(0 \{vdd\} (\d+)p 50p 50p (\d+)p ([0-9.]+)n (\d+)\)$", deck, re.MULTILINE).groups()
    release = float(re.search(r"trst=([0-9.]+)n", deck).group(1))
    first = (float(delay) + 25) * 1e-3
    assert int(count) == 2
    assert abs(release * 1e-9 - step.RESET_RELEASE) < 1e-12
    assert first < release < first + float(period)
    assert abs((first + float(period)) * 1e-9 - step.EDGE) < 1e-12
