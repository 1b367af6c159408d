import re
from pathlib import Path

import pytest

SPICE = Path(__file__).resolve().parent.parent / "spice"
CASES = Path(__file__).resolve().parent / "cases"


def cards(path):
    """Netlist cards with continuation lines joined and comments dropped."""
    joined = []
    for line in path.read_text().splitlines():
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        elif line.strip() and not line.lstrip().startswith("*"):
            joined.append(line.split(";")[0])
    return joined


def inductors(path):
    return [card for card in cards(path)
            if card.strip()[0] in "lL" or re.search(r"sky130\w*__ind", card, re.IGNORECASE)]


def own_instances_with_m(path):
    return [card for card in cards(path)
            if card[0] in "xX" and re.search(r"\bprelna\w*\b", card) and re.search(r"\bm\s*=", card, re.IGNORECASE)]


LEAVES = sorted(SPICE.glob("*.spice"))


@pytest.mark.parametrize("path", LEAVES, ids=lambda path: path.name)
def test_no_inductor(path):
    assert inductors(path) == []


@pytest.mark.parametrize("path", LEAVES, ids=lambda path: path.name)
def test_no_multiplier_on_own_subcircuits(path):
    assert own_instances_with_m(path) == []


def test_inductor_is_found():
    assert len(inductors(CASES / "inductor.spice")) == 2


def test_multiplier_on_own_subcircuit_is_found():
    assert len(own_instances_with_m(CASES / "inductor.spice")) == 1
