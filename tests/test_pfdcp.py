"""Detector and pump bench helpers"""

import numpy
import pytest

from benches import pfdcp as bench
from mdll import netlist, pfdcp
from mdll.measure import MeasurementFailed
from mdll.spice import SimulationFailed


def edges(times, width=100e-12, step=1e-12, stop=None):
    """A square wave that rises at each of times, and its time axis."""
    stop = stop or times[-1] + 4 * width
    axis = numpy.arange(0, stop, step)
    value = numpy.zeros_like(axis)
    for start in times:
        value[(axis >= start) & (axis < start + width)] = 1.0
    return axis, value


def test_skews_at_mux_takes_ring_delay_from_the_passed_edge():
    print("two periods, ring delay through the mux 30 ps, ring late by 5 ps then early by 3 ps")
    ring_times = [1.0e-9, 1.25e-9, 5.0e-9, 5.25e-9]
    out_times = [1.03e-9, 1.25e-9 + 0.03e-9 - 5e-12, 5.03e-9, 5.25e-9 + 0.03e-9 + 3e-12]
    axis, ring = edges(ring_times, stop=6e-9)
    _, out = edges(out_times, stop=6e-9)
    skews = pfdcp.skews_at_mux(axis, ring, out, 0.5, 2) * 1e12
    assert skews == pytest.approx([5.0, -3.0], abs=0.05)


def test_skews_at_mux_fails_on_a_missing_edge():
    print("one mux edge missing")
    axis, ring = edges([1.0e-9, 1.25e-9], stop=2e-9)
    _, out = edges([1.03e-9], stop=2e-9)
    with pytest.raises(MeasurementFailed):
        pfdcp.skews_at_mux(axis, ring, out, 0.5, 1)


def test_spread_is_mean_plus_three_sigma_in_either_order():
    print("abs(mean) + 3 sigma of known values")
    values = [1.0, 2.0, 3.0, 6.0]
    expected = 3.0 + 3 * numpy.std(values, ddof=1)
    assert bench.spread(values) == pytest.approx(expected)
    assert bench.spread(values[::-1]) == pytest.approx(expected)
    assert bench.spread([-v for v in values]) == pytest.approx(expected)


def test_spread_fails_on_garbled_input():
    print("one value, and a value that is not finite")
    with pytest.raises(MeasurementFailed):
        bench.spread([1.0])
    with pytest.raises(MeasurementFailed):
        bench.spread([1.0, float("nan")])


def test_mismatch_gives_each_instance_its_own_devices():
    print("two instances of one cell get different delvtrand")
    text = """.subckt inner a b
N1 a b 0 0 nmos_lvt l=20n nfin=4 asej=1.836e-15 adej=1.836e-15 psej=136n pdej=136n
.ends
.subckt outer a b
X1 a b inner
X2 b a inner
.ends
"""
    parts = netlist.subcircuits(netlist.joined(text))
    mismatch = pfdcp.Mismatch(parts, 3)
    mismatch.copy("outer")
    shifts = [float(line.split("delvtrand=")[1]) for block in mismatch.written for line in block.splitlines() if "delvtrand" in line]
    assert len(shifts) == 2 and shifts[0] != shifts[1]
    assert all(abs(shift) < 5 * 0.015 / 2 for shift in shifts)


def test_fitted_takes_a_far_zero_from_one_run():
    print("zero at -14 ps with a 0.4 ps stimulus offset, outside the pair, from one run")
    calls = []

    def run(programmed):
        calls.append(programmed)
        skews = numpy.array(programmed) + 0.4
        return 8e-6 * (skews + 14.0) * 1e-12, skews, 0.0

    zero, charges, skews, idle, offset = bench.fitted(run, 0.0)
    assert zero == pytest.approx(-14.0)
    assert offset == pytest.approx(0.4)
    assert len(calls) == 1


def test_fitted_takes_the_comparisons_in_either_order():
    print("8 uA pump, zero at +2.5 ps, the pair given in both orders")
    skews = numpy.array([-6.0, 10.0])
    charges = 8e-6 * (skews - 2.5) * 1e-12
    assert bench.extrapolated(charges, skews) == pytest.approx(2.5)
    assert bench.extrapolated(charges[::-1], skews[::-1]) == pytest.approx(2.5)


def test_fitted_fails_on_a_falling_charge():
    print("charge that falls with the ring delay, the wrong sign")

    def run(programmed):
        skews = numpy.array(programmed)
        return -8e-6 * (skews + 30.0) * 1e-12, skews, 0.0

    with pytest.raises(MeasurementFailed):
        bench.fitted(run, 0.0)


def test_detected_passes_one_pulse_pair_a_comparison():
    print("two comparisons, each with an up and a down pulse that end before the vctrl reading")
    starts = [pfdcp.FIRST_EDGE + pfdcp.SPACING * k for k in range(2)]
    axis, up = edges(starts, width=90e-12, stop=starts[-1] + pfdcp.SETTLED + 50e-12)
    _, dn = edges([start + 10e-12 for start in starts], width=80e-12, stop=starts[-1] + pfdcp.SETTLED + 50e-12)
    pfdcp.detected(axis, up, dn, 1.0, 2, "case")


def test_detected_fails_on_a_missed_ring_edge():
    print("the second comparison has no down pulse, so up stays high past the reading")
    starts = [pfdcp.FIRST_EDGE + pfdcp.SPACING * k for k in range(2)]
    stop = starts[-1] + pfdcp.SETTLED + 50e-12
    axis, up = edges([starts[0]], width=90e-12, stop=stop)
    up[axis >= starts[1]] = 1.0
    _, dn = edges([starts[0] + 10e-12], width=80e-12, stop=stop)
    with pytest.raises(MeasurementFailed):
        pfdcp.detected(axis, up, dn, 1.0, 2, "case")
    with pytest.raises(MeasurementFailed):
        pfdcp.detected(axis, dn, up, 1.0, 2, "case")


def test_checked_fails_on_a_measure_that_found_nothing():
    print("a log with a failed measure, and one without")
    with pytest.raises(MeasurementFailed):
        pfdcp.checked("vctrl_0 = 3.5e-01\nmeas vctrl_1 failed!\n", "case")
    assert pfdcp.checked("vctrl_0 = 3.5e-01\n", "case")



def fake_runs(monkeypatch, tmp_path, outcomes):
    """Stand in for ngspice: each call writes the next log and fails unless it is "ok"; returns the decks run."""
    decks = []

    def run(deck, folder, name, nice=0):
        decks.append((name, deck))
        outcome = outcomes[len(decks) - 1]
        (tmp_path / f"{name}.log").write_text(outcome)
        if outcome != "ok":
            raise SimulationFailed(f"{name}.sp: {outcome}")
        return "vctrl_start = 0.35"

    monkeypatch.setattr(pfdcp.spice, "run", run)
    monkeypatch.setattr(pfdcp, "deck", lambda *args: f"max_step {args[6]:.0e} shunt {args[7]:.0e}" + ("" if args[8] else " noopiter") + ("" if args[9] else " free"))
    return decks


def test_transient_takes_a_larger_shunt_when_the_operating_point_fails(monkeypatch, tmp_path):
    print("operating point fails, then the shunted run stops on a step, then the 1 ps run passes")
    failed_op = "Error: The operating point could not be simulated successfully.\nTimestep too small"
    decks = fake_runs(monkeypatch, tmp_path, [failed_op, "doAnalyses: TRAN: Timestep too small", "ok"])
    _, shunt = pfdcp.transient("h", tmp_path, "c", {}, 0.35, [0.0], [0.0], "mid")
    assert shunt == pfdcp.COLD_SHUNT == 1e-9
    assert decks == [("mid", "max_step 2e-12 shunt 1e-10"), ("mid_op1", "max_step 2e-12 shunt 1e-09"),
                     ("mid_op1_fine", "max_step 1e-12 shunt 1e-09")]


def test_transient_goes_through_every_operating_point_try(monkeypatch, tmp_path):
    print("operating point fails with either shunt and without the nodeset, then passes from gmin stepping")
    failed_op = "Error: The operating point could not be simulated successfully.\nTimestep too small"
    decks = fake_runs(monkeypatch, tmp_path, [failed_op, failed_op, failed_op, "ok"])
    _, shunt = pfdcp.transient("h", tmp_path, "c", {}, 0.35, [0.0], [0.0], "mid")
    assert shunt == 1e-9
    assert decks[2:] == [("mid_op2", "max_step 2e-12 shunt 1e-09 free"), ("mid_op3", "max_step 2e-12 shunt 1e-09 noopiter")]


def test_transient_keeps_the_small_shunt_on_a_short_step(monkeypatch, tmp_path):
    print("a run that stops on a step after its operating point goes again at 1 ps with the small shunt")
    decks = fake_runs(monkeypatch, tmp_path, ["doAnalyses: TRAN: Timestep too small", "ok"])
    _, shunt = pfdcp.transient("h", tmp_path, "c", {}, 0.35, [0.0], [0.0], "mid")
    assert shunt == pfdcp.SHUNT
    assert decks == [("mid", "max_step 2e-12 shunt 1e-10"), ("mid_fine", "max_step 1e-12 shunt 1e-10")]


def test_transient_fails_on_another_error(monkeypatch, tmp_path):
    print("a crash that is neither a failed operating point nor a short step is not run again")
    decks = fake_runs(monkeypatch, tmp_path, ["exit code 1"])
    with pytest.raises(SimulationFailed):
        pfdcp.transient("h", tmp_path, "c", {}, 0.35, [0.0], [0.0], "mid")
    assert len(decks) == 1


def test_transient_fails_when_every_retry_fails(monkeypatch, tmp_path):
    print("the operating point fails in every try")
    failed_op = "Error: The operating point could not be simulated successfully."
    decks = fake_runs(monkeypatch, tmp_path, [failed_op] * 4)
    with pytest.raises(SimulationFailed):
        pfdcp.transient("h", tmp_path, "c", {}, 0.35, [0.0], [0.0], "mid")
    assert len(decks) == 4


def test_deck_writes_the_shunt_it_is_given():
    print("the comparison deck's shunt line follows its argument")
    names = {block: f"{block}_copy" for block in ("refbuf", "injmux", "delay_cell1", "delay_cell2", "delay_cell3", "delay_cell4", "pfd_inputs", "pfd", "bias", "cp")}
    delays = {"ring": 0.0, "ref": 0.0, "window": 0.0, "inputs": 0.0}
    assert ".option rshunt=1e+09" in pfdcp.deck("h", "c", names, 0.35, [0.0], delays, shunt=1e-9)
    assert ".option rshunt=1e+10" in pfdcp.deck("h", "c", names, 0.35, [0.0], delays)
    assert ".option noopiter" in pfdcp.deck("h", "c", names, 0.35, [0.0], delays, first_iteration=False)
    assert "noopiter" not in pfdcp.deck("h", "c", names, 0.35, [0.0], delays)
    assert ".nodeset" in pfdcp.deck("h", "c", names, 0.35, [0.0], delays)
    assert ".nodeset" not in pfdcp.deck("h", "c", names, 0.35, [0.0], delays, nodeset=False)


def test_deck_with_core_loads_has_no_source_on_the_cells():
    print("with the core's loads the replicas, the held stages and vmon sit on vctrl, and no source holds a control gate")
    names = {block: f"{block}_copy" for block in ("refbuf", "injmux", "delay_cell1", "delay_cell3", "delay_cell4", "pfd_inputs", "pfd", "bias", "cp")}
    delays = {"ring": 0.0, "ref": 0.0, "window": 0.0, "inputs": 0.0}
    plain = pfdcp.deck("h", "c", names, 0.35, [0.0], delays)
    loaded = pfdcp.deck("h", "c", names, 0.35, [0.0], delays, loads=pfdcp.CoreLoads("cells.spice"))
    assert "Vcell vcell 0 0.35" in plain and "Xvmon" not in plain
    assert "vcell" not in loaded.lower()
    assert ".include cells.spice" in loaded
    cells = [line for line in loaded.splitlines() if line.startswith("X") and line.split()[-1] in ("delay_cell", "delay_cell1_copy", "delay_cell3_copy", "delay_cell4_copy")]
    assert len(cells) == 10 and all(line.split()[3] == "vctrl" for line in cells)
    assert "Xvmon vdd vss ref_clk vctrl vlow vhigh vmon" in loaded
    assert "Nref_mon" not in loaded and "Nref_mon" in plain
    assert not [line for line in loaded.splitlines() if line.split()[:2] and line.split()[0].upper().startswith("V") and "vctrl" in line.split()[1:3]]


def test_sel_follows_the_replicas_path():
    print("sel moves 20 ps later with a 20 ps path through the replicas, msel stays, and the detector takes ref_d and fb_d")
    names = {block: f"{block}_copy" for block in ("refbuf", "injmux", "delay_cell1", "delay_cell3", "delay_cell4", "pfd_inputs", "pfd", "bias", "cp")}

    def edges(text, source):
        line = next(line for line in text.splitlines() if line.startswith(source))
        words = line.split("pwl(")[1].rstrip(")").split()
        return numpy.array([float(word.rstrip("p")) for word in words[0::2]])

    early = pfdcp.deck("h", "c", names, 0.35, [0.0], {"ring": 0.0, "ref": 0.0, "window": 0.0, "inputs": 0.0})
    late = pfdcp.deck("h", "c", names, 0.35, [0.0], {"ring": 0.0, "ref": 0.0, "window": 0.0, "inputs": 20e-12})
    assert numpy.allclose(edges(late, "Vsel")[1:] - edges(early, "Vsel")[1:], 20.0)
    assert numpy.allclose(edges(late, "Vmsel"), edges(early, "Vmsel"))
    assert " ref_d fb_d sel " in next(line for line in late.splitlines() if line.startswith("Xpfd"))
