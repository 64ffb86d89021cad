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


def test_fine_windows_cover_the_start_and_every_reference_edge():
    print("the start through the first edge, then 25 ps before to 150 ps after each later edge")
    run = loop.Run("case", 16, 14, 1, 0.35, 2)
    windows = loop.fine_windows(run)
    assert windows[0] == (0.0, pytest.approx(loop.FIRST_EDGE + 150e-12))
    assert windows[1] == (pytest.approx(3e-9 - 25e-12), pytest.approx(3e-9 + 150e-12))
    assert len(windows) == 2 * (loop.ALIGN_PERIOD + 2 + run.periods)
    assert all(first[1] < second[0] for first, second in zip(windows, windows[1:]))


def test_step_corners_lie_a_start_step_apart_off_the_round_times():
    print("corners 2.5 ps apart inside each window, each half a step off the round times")
    values = [float(word) for word in loop.step_corners([(0.0, 1e-9), (2e-9, 2.1e-9)]).split()]
    times = values[0::2]
    assert times[:2] == [0.0, pytest.approx(1.25e-12)]
    assert numpy.all(numpy.diff(times) > 0)
    inside = [time for time in times[1:] if time < 1e-9]
    assert len(inside) == 400 and numpy.allclose(numpy.diff(inside), 2.5e-12)
    assert len(times) - 1 - len(inside) == 40
    assert all(abs(time / 50e-12 - round(time / 50e-12)) > 0.01 for time in times[1:])


def test_trim_code_follows_the_pump_law():
    print("Icp = 6 uA + 2 uA x code: 13 uA wanted is code 3 or 4, and the ends clip")
    f_out = 4e9
    kvco = loop.G_TARGET * loop.C_CTRL * f_out / loop.REF_PERIOD / 13e-6
    assert loop.trim_code(kvco, f_out) in (3, 4)
    assert loop.trim_code(kvco * 13 / 6, f_out) == 0
    assert loop.trim_code(kvco / 10, f_out) == 15
    assert loop.trim_code(kvco / 2, f_out) == 10
