"""Pump match bench"""

import re
import sys
from pathlib import Path

import numpy
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import pump  # noqa: E402
from mdll import spice  # noqa: E402
from mdll.measure import MeasurementFailed  # noqa: E402
from model import fit  # noqa: E402


def test_match_of_a_known_spread():
    print("up 2 % above down in every seed, then a spread of known sigma")
    down = numpy.full(20, 10e-6)
    assert pump.match(down * 1.02, down) == pytest.approx(200 * 0.02 / 2.02, rel=1e-9)
    assert pump.match(down, down * 1.02) == pytest.approx(200 * 0.02 / 2.02, rel=1e-9)
    offsets = numpy.array([0.01, -0.01] * 10)
    difference = 200 * offsets / (2 + offsets)
    expected = abs(difference.mean()) + 3 * difference.std(ddof=1)
    assert pump.match(down * (1 + offsets), down) == pytest.approx(expected, rel=1e-9)
    assert expected == pytest.approx(3.08, rel=0.01)


def test_match_fails_on_a_garbled_input():
    print("one seed, unequal lengths, a NaN or a zero current fail")
    with pytest.raises(MeasurementFailed):
        pump.match([1e-5], [1e-5])
    with pytest.raises(MeasurementFailed):
        pump.match([1e-5, 1e-5], [1e-5])
    with pytest.raises(MeasurementFailed):
        pump.match([1e-5, float("nan")], [1e-5, 1e-5])
    with pytest.raises(MeasurementFailed):
        pump.match([1e-5, 0.0], [1e-5, 1e-5])


def test_worst_case_in_both_orders():
    print("the larger figure wins whichever case comes first")
    assert pump.worst({(0, 0.2): 2.5, (15, 0.5): 7.5}) == ((15, 0.5), 7.5)
    assert pump.worst({(15, 0.5): 7.5, (0, 0.2): 2.5}) == ((15, 0.5), 7.5)
    with pytest.raises(MeasurementFailed):
        pump.worst({})


def test_deck_takes_the_drawn_cells():
    print("the bias and pump instances move to the seed's copies, and a deck without them fails")
    cases = [(0, 0.2), (15, 0.5)]
    deck = pump.with_cells(fit.pump_deck("header.spice", "cells.spice", 0.7, "up", cases), {"bias": "bias__m1", "cp": "cp__m2"})
    assert re.search(r"(?m)^Xbias .* bias__m1$", deck)
    assert re.search(r"(?m)^Xcp .* cp__m2$", deck)
    assert not re.search(r"(?m)^X\w+ .* (bias|cp)$", deck)
    with pytest.raises(spice.SimulationFailed):
        pump.with_cells("* no pump here\n", {"bias": "bias__m1", "cp": "cp__m2"})
