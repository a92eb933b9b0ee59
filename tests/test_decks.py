"""The decks agree with their generator, the cell they probe and the decoder's constants."""

import re
from pathlib import Path

from benches.gen_decks import powerup_deck, stress_deck


def test_stress_deck_is_current():
    assert Path("benches/stress.sp").read_text() == stress_deck()


def test_powerup_deck_is_current():
    assert Path("benches/powerup.sp").read_text() == powerup_deck()


def test_backoff_uses_the_decoder_floor():
    rtl = re.search(r"parameter int unsigned F_MIN = (\d+)", Path("rtl/pa_decoder.sv").read_text())
    deck = re.search(r"^let fmin = (\d+)$", Path("benches/backoff.sp").read_text(), re.MULTILINE)
    post = re.search(r"^F_MIN = (\d+)$", Path("benches/backoff.py").read_text(), re.MULTILINE)
    assert rtl and deck and post
    assert rtl.group(1) == deck.group(1) == post.group(1)
