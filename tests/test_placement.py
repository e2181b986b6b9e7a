# ----------------------------------------------------------------------------
# test_placement.py          unit order, shared diffusions and dummy nets
# ----------------------------------------------------------------------------

import pytest

from conftest import CASES
from licmatch.mos import DUMMY, PlacementError, build_row, chain_units
from licmatch.record import load


def test_even_fingers_share_sources():
    assert chain_units("ABAB", 2) == ["s"] * 4


def test_odd_fingers_alternate_and_share_drains_of_one_letter():
    assert chain_units("ABBA", 1) == ["d", "s", "d", "s"]
    with pytest.raises(PlacementError):
        chain_units("ABABBABA", 3)


def test_dummy_ties_of_the_tail_case(tech):
    # an ABBA pair of two fingers a unit and one dummy at each end
    record = load(CASES / "pair_n_abba_tail.toml", tech)
    row = build_row(record)
    assert row.diffusions == [
        "vss", "vss", "tail",
        "outn", "tail", "outp", "tail", "outp", "tail", "outn",
        "tail", "vss", "vss",
    ]
    dummies = [f for f in row.fingers if f.unit == DUMMY]
    assert len(dummies) == 4
    assert all(f.gate == "vss" for f in dummies)
    shared = [f for f in dummies if "tail" in (row.diffusions[f.left], row.diffusions[f.right])]
    assert len(shared) == 2
    # no dummy finger joins the tail straight to the body rail with its gate on
    for finger in dummies:
        assert finger.gate == record.body


def test_odd_finger_row_puts_dummy_on_the_drain(tech):
    record = load(CASES / "pair_n_min.toml", tech)
    row = build_row(record)
    assert row.diffusions == ["vss", "da", "s", "db", "s", "da", "vss"]


def test_every_letter_gets_its_multiplier_in_fingers(tech):
    record = load(CASES / "pair_n_ababbaba.toml", tech)
    row = build_row(record)
    for letter in record.letters:
        fingers = [f for f in row.fingers if f.unit == letter]
        assert len(fingers) == record.multiplier[letter] * record.fingers
