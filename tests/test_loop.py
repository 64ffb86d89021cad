"""Closed-loop deck helpers"""

import re

import numpy
import pytest

from mdll import loop
from mdll.measure import MeasurementFailed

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
    print("one deck: supply ramp, initial vctrl, and 50 steps a ring cycle without step corners")
    run = loop.Run("case", 16, 14, 1, 0.35, 2)
    text = loop.deck(run, "header.spice", "cells.spice", ["ring.spice"], 0.7)
    assert "Vdd vdd 0 PWL(0 0 1.0e-10 {vdd})" in text
    assert ".ic v(xcore.vctrl)=0.35000" in text
    assert re.search(r"(?m)^\.tran 1p \S+ 0 5\.0000e-12 uic$", text)
    assert not re.search(r"(?m)^Vstart ", text)


def test_deck_drives_pfd_en_from_a_kit_flip_flop_on_ref_clk():
    print("pfd_en and align's release come from a kit flip-flop on ref_clk, whose input rises between edge k and k + 1")
    run = loop.Run("case", 16, 14, 1, 0.35, 2)
    text = loop.deck(run, "header.spice", "cells.spice", ["ring.spice"], 0.7)
    assert re.search(r"(?m)^Xcompare ref_clk compare_d compare_n logic_rst_n vdd vdd 0 DFFASRHQNx1_ASAP7_75t_L$", text)
    assert re.search(r"(?m)^Xpfd_en compare_n 0 vdd 0 pfd_en NOR2x1_ASAP7_75t_L$", text)
    assert re.search(r"(?m)^Xcompare_q compare_n vdd 0 compare INVx1_ASAP7_75t_L$", text)
    assert re.search(r"(?m)^Xalign align_fall_n compare vdd 0 align NOR2x1_ASAP7_75t_L$", text)
    # each cell's ports in the CDL's order, as the instances take them
    for name, ports in zip(loop.LOGIC_CELLS, ("CLK D QN RESETn SETn VDD VSS", "A B VDD VSS Y", "A VDD VSS Y")):
        assert re.search(rf"(?m)^\.subckt {name} {ports}$", text)
    assert not re.search(r"(?m)^Vpfd_en ", text)

    # the flip-flop's input rises after edge k and well ahead of edge k + 1
    edge = loop.FIRST_EDGE + loop.ALIGN_PERIOD * loop.REF_PERIOD
    times = loop.align_times()
    assert edge + loop.REF_EDGE < times["compare_d"] < edge + loop.REF_PERIOD / 2
    assert edge < times["inject"] < edge + loop.REF_PERIOD / 2
    assert edge + loop.REF_PERIOD / 2 < times["align"] < edge + loop.REF_PERIOD
    source = re.search(r"(?m)^Vcompare_d compare_d_source 0 PWL\((.*)\)$", text)[1].split()
    assert float(source[-4]) == pytest.approx(times["compare_d"]) and source[-1] == "{1*vdd}"
    source = re.search(r"(?m)^Valign_fall_n align_fall_n_source 0 PWL\((.*)\)$", text)[1].split()
    assert source[3] == "{1*vdd}" and float(source[-4]) == pytest.approx(times["align"]) and source[-1] == "{0*vdd}"


def test_deck_without_injection_holds_the_modes_low():
    print("a run without injection ties inj_en, align and pfd_en low and carries no logic cells")
    run = loop.Run("case", 16, 14, 1, 0.35, 2, inject=False)
    text = loop.deck(run, "header.spice", "cells.spice", ["ring.spice"], 0.7)
    for name in ("inj_en", "align", "pfd_en"):
        assert re.search(rf"(?m)^V{name} {name}_source 0 PWL\(0 0 1\.0e-10 {{0\*vdd}}\)$", text)
    assert "DFFASRHQNx1" not in text


def test_step_limit_follows_the_ring_period():
    print("N = 12 and 18 take 6.67 and 4.44 ps, and a given limit overrides")
    for n, step in ((12, 6.6667e-12), (18, 4.4444e-12)):
        run = loop.Run("case", n, 14, 1, 0.35, 2)
        assert run.step == pytest.approx(step, rel=1e-4)
        text = loop.deck(run, "header.spice", "cells.spice", ["ring.spice"], 0.7)
        assert re.search(rf"(?m)^\.tran 1p \S+ 0 {step:.4e} uic$", text)
    text = loop.deck(loop.Run("case", 12, 14, 1, 0.35, 2), "h", "c", ["r"], 0.7, max_step=2.5e-12)
    assert re.search(r"(?m)^\.tran 1p \S+ 0 2\.5000e-12 uic$", text)


def test_reference_stops_where_the_run_says():
    print("a stop after two periods: the last rise, then five periods without an edge to the end of the run")
    low = loop.Run("case", 16, 14, 1, 0.35, 7, ref_stop="low", stop_after=2)
    high = loop.Run("case", 16, 14, 1, 0.35, 7, ref_stop="high", stop_after=2)
    stopped = loop.FIRST_EDGE + (loop.ALIGN_PERIOD + 1 + 2) * loop.REF_PERIOD
    for run, last_rise, level in ((low, stopped - loop.REF_PERIOD, 0.0), (high, stopped, 0.7)):
        values = [float(word) for word in loop.reference_pwl(run, 0.7).split()]
        times, levels = values[0::2], values[1::2]
        rises = [time for time, before, after in zip(times[1:], levels[:-1], levels[1:]) if after > before]
        assert rises[-1] == pytest.approx(last_rise + loop.REF_EDGE)
        assert levels[-1] == level
        assert loop.stop_time(run) - stopped == pytest.approx(5 * loop.REF_PERIOD + 0.2e-9)


def test_trim_code_follows_the_pump_law():
    print("Icp = 6 uA + 2 uA x code: 13 uA wanted is code 3 or 4, and the ends clip")
    f_out = 4e9
    kvco = loop.G_TARGET * loop.C_CTRL * f_out / loop.REF_PERIOD / 13e-6
    assert loop.trim_code(kvco, f_out) in (3, 4)
    assert loop.trim_code(kvco * 13 / 6, f_out) == 0
    assert loop.trim_code(kvco / 10, f_out) == 15
    assert loop.trim_code(kvco / 2, f_out) == 10


def fake_bands(monkeypatch, law):
    """Stand in for the ring runs with a frequency law in band code; returns the bands run, in order."""
    runs = []

    def ring_frequency(band, vctrl, header, netlist, ring, vdd, folder):
        runs.append(band)
        return law(band)

    monkeypatch.setattr(loop, "ring_frequency", ring_frequency)
    return runs


def test_lock_band_finds_the_nearest_band_on_either_side(monkeypatch):
    print("7.4 GHz / (1 + 0.06 band): 4 GHz lies between bands 14 and 15, nearer 14; 3.95 GHz nearer 15")
    law = lambda band: 7.4e9 / (1 + 0.06 * band)
    runs = fake_bands(monkeypatch, law)
    assert loop.lock_band(4.0e9, "h", "c", "r", 0.7, "f") == (14, pytest.approx(law(14)))
    assert len(runs) == len(set(runs)) <= 7
    fake_bands(monkeypatch, law)
    assert loop.lock_band(3.95e9, "h", "c", "r", 0.7, "f")[0] == 15


def test_lock_band_takes_an_end_band_when_the_target_lies_beyond_it(monkeypatch):
    print("a target above band 0 gives band 0, one below band 63 gives band 63")
    law = lambda band: 7.4e9 / (1 + 0.06 * band)
    fake_bands(monkeypatch, law)
    assert loop.lock_band(9e9, "h", "c", "r", 0.7, "f")[0] == 0
    fake_bands(monkeypatch, law)
    assert loop.lock_band(1e9, "h", "c", "r", 0.7, "f")[0] == 63


def test_lock_band_steps_from_a_near_band_either_way(monkeypatch):
    print("at a lower vctrl every band is 15 % slower: from band 14 the search steps down to 10, and up from 7")
    law = lambda band: 0.85 * 7.4e9 / (1 + 0.06 * band)
    expected = min(range(64), key=lambda band: abs(law(band) - 4e9))
    runs = fake_bands(monkeypatch, law)
    assert loop.lock_band(4e9, "h", "c", "r", 0.7, "f", vctrl=0.2, near=14)[0] == expected == 10
    assert runs[0] == 14 and len(runs) == len(set(runs)) <= 4
    runs = fake_bands(monkeypatch, law)
    assert loop.lock_band(4e9, "h", "c", "r", 0.7, "f", vctrl=0.2, near=7)[0] == 10
    assert runs[0] == 7 and len(runs) == len(set(runs)) <= 4


def _windowed_run(fb_lag, out_lag, missing=None):
    """Synthetic loop waveforms: sel around every 16th ring edge after the restart, ref_d and fb_d rising."""
    run = loop.Run("main", 16, 14, 3, 0.35, 6)
    time_points = numpy.arange(0.0, loop.stop_time(run), 0.5e-12)
    start = loop.FIRST_EDGE + (loop.ALIGN_PERIOD + 1) * loop.REF_PERIOD
    references = start + loop.REF_PERIOD * numpy.arange(run.periods)

    def pulses(rises, width):
        wave = numpy.zeros_like(time_points)
        for rise in rises:
            wave[(time_points >= rise) & (time_points < rise + width)] = 0.7
        return wave

    ring = [start + k * run.ring_period for k in range(16 * run.periods)]
    fb_edges = [edge + fb_lag for edge in ring if missing is None or abs(edge - references[missing]) > 1e-12]
    return run, {"time": time_points, "v(xcore.ref_d)": pulses(references + 30e-12, 2e-9),
                 "v(xcore.fb_d)": pulses(fb_edges, run.ring_period / 2),
                 "v(xcore.out_n)": pulses([edge + out_lag for edge in ring], run.ring_period / 2),
                 "v(xcore.ref_p)": pulses(references, 2e-9), "v(xcore.sel)": pulses(references - 20e-12, 100e-12)}


def test_ring_errors_are_taken_at_the_detector_inputs():
    print("fb_d 34 ps and ref_d 30 ps after their edges read +4 ps, whatever out_n does; then fb_d early reads -3 ps")
    run, waves = _windowed_run(34e-12, -6e-12)
    _, errors = loop.ring_errors(run, waves, 0.7)
    assert len(errors) >= 4
    assert numpy.allclose(errors, 4e-12, atol=0.6e-12)
    run, waves = _windowed_run(27e-12, 10e-12)
    assert numpy.allclose(loop.ring_errors(run, waves, 0.7)[1], -3e-12, atol=0.6e-12)


def test_ring_errors_fail_on_a_window_without_fb_d():
    print("one window with no fb_d edge")
    run, waves = _windowed_run(34e-12, 0.0, missing=2)
    with pytest.raises(MeasurementFailed):
        loop.ring_errors(run, waves, 0.7)
