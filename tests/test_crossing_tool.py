import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))

from crossing import CrossingError, crossed  # noqa: E402

DECK = "* run at ss, 1.14 V, -40 C\n.option seed=1\n.temp -40\n.param vdd=1.14\n.include cells.spice\nVDD VDD 0 {vdd}\n"


def test_supply_and_temperature_are_moved():
    deck = crossed(DECK, "ss", 1.14, 85)
    assert ".temp 85\n" in deck and ".temp -40" not in deck
    assert ".param vdd=1.14\n" in deck
    assert deck.startswith("* run at ss, 1.14 V, 85 C (crossing)\n")


def test_only_the_header_changes():
    assert crossed(DECK, "ss", 1.26, 27).splitlines()[4:] == DECK.splitlines()[4:]


def test_every_copy_of_the_supply_is_moved():
    deck = crossed(DECK + ".endc\n.param vdd=1.14\n", "ss", 1.26, 85)
    assert deck.count(".param vdd=1.26\n") == 2 and "1.14" not in deck.split("(crossing)")[1]


@pytest.mark.parametrize("deck", [DECK.replace(".temp -40\n", ""), DECK.replace(".param vdd=1.14\n", ""), DECK.replace("* run at", "* ran at")])
def test_a_deck_without_a_header_line_fails(deck):
    with pytest.raises(CrossingError):
        crossed(deck, "ss", 1.14, 85)
