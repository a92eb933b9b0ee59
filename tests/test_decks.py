"""The generated decks match their generator and the cell they probe."""

from pathlib import Path

from benches.gen_decks import powerup_deck, stress_deck


def test_stress_deck_is_current():
    assert Path("benches/stress.sp").read_text() == stress_deck()


def test_powerup_deck_is_current():
    assert Path("benches/powerup.sp").read_text() == powerup_deck()
