"""Closed-loop deck helpers"""

import re

import numpy
import pytest

from mdll import loop

COUNTER = (loop.ROOT / "spice" / "cycle_counter.spice").read_text()


def body(text):
    start = text.index(".subckt cycle_counter")
    return text[start: text.index(".ends", start)]


def test_idle_cycle_counter_leaves_out_the_bits_alone():
    print("the idle counter keeps its front end and ties the ten outputs low")
    idle = body(loop.idle_cycle_counter(COUNTER))
    assert not re.search(r"(?im)^xb\d", idle)
    assert not re.search(r"(?im)^cw\d+\s+a\d", idle)
    for name in ("Xtb", "Xrst", "Xen", "Xg", "Xgb"):
        assert re.search(rf"(?m)^{name}\s", idle)
    ties = re.findall(r"(?m)^Rtie(\d) count(\d) 0 1meg$", idle)
    assert sorted(int(first) for first, second in ties if first == second) == list(range(10))
    # the cells above the counter are untouched
    assert COUNTER[: COUNTER.index(".subckt cycle_counter")] in loop.idle_cycle_counter(COUNTER)


def test_idle_cycle_counter_fails_on_a_changed_counter():
    print("a counter with nine bits is not taken")
    nine = re.sub(r"(?m)^Xb9 .*\n", "", COUNTER)
    with pytest.raises(ValueError):
        loop.idle_cycle_counter(nine)
    with pytest.raises(ValueError):
        loop.idle_cycle_counter("* no counter here\n")


def test_deck_ramps_the_supply_and_sets_the_step():
    print("one deck: supply ramp, initial vctrl, and the step limit")
    run = loop.Run("case", 16, 14, 1, 0.35, 2)
    text = loop.deck(run, "header.spice", "cells.spice", ["ring.spice"], 0.7)
    assert "Vdd vdd 0 PWL(0 0 1.0e-10 {vdd})" in text
    assert ".ic v(xcore.vctrl)=0.35000" in text
    assert re.search(r"(?m)^\.tran 1p \S+ 0 5\.0000e-12 uic$", text)


def test_start_corners_hold_the_first_nanosecond_to_the_start_step():
    print("corners 2.5 ps apart over the first ns, each half a step off the round times")
    values = [float(word) for word in loop.start_corners().split()]
    times = values[0::2]
    assert times[0] == 0.0 and times[1] == pytest.approx(1.25e-12)
    assert numpy.allclose(numpy.diff(times[1:]), 2.5e-12)
    assert times[-1] < 1e-9 < times[-1] + 2.5e-12
    assert all(abs(time / 50e-12 - round(time / 50e-12)) > 0.01 for time in times[1:])
