"""Detector and pump bench helpers"""

import numpy
import pytest

from benches import pfdcp as bench
from mdll import netlist, pfdcp
from mdll.ring import SELECT_COUNTER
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


def test_nominal_cells_copies_nested_cells_without_shifts(tmp_path):
    print("the nominal copy of a cell with a subcell keeps its devices unshifted and its width-free lines")
    text = """.subckt inner a b
N1 a b 0 0 nmos_lvt l=20n w=80n nfin=4 asej=1.836e-15 adej=1.836e-15 psej=136n pdej=136n
.ends
.subckt outer a b
X1 a b inner
.ends
"""
    parts = netlist.subcircuits(netlist.joined(text))
    names, path = pfdcp.nominal_cells(parts, (("outer", "outer"),), tmp_path / "cells.spice")
    written = path.read_text()
    assert names["outer"] in written
    assert "delvtrand" not in written and " w=" not in written
    assert "nfin=4" in written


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


NAMES = {block: f"{block}_copy" for block in ("refbuf", "injmux", "delay_cell1", "delay_cell3", "delay_cell4", "pfd_inputs", "pfd", "bias", "cp")}
DELAYS = {"ring": 85e-12, "ref": 40e-12, "window": 5e-12, "inputs": 25e-12}


def bank_levels(text):
    return {line.split()[0]: line.split()[3] for line in text.splitlines() if line.startswith("Vb")}


def test_deck_with_core_nodes_holds_the_bank_on_the_band():
    print("band 14 sets b1 to b3 and band 35 sets b0, b1 and b5, on six banks; a reversed bit order would differ")
    for band, high in ((14, {"Vb1", "Vb2", "Vb3"}), (35, {"Vb0", "Vb1", "Vb5"})):
        text = pfdcp.deck("h", "c", NAMES, 0.35, [-5.0, 5.0], DELAYS, nodes=pfdcp.CoreNodes("cells.spice", band))
        levels = bank_levels(text)
        assert len(levels) == 6
        assert {name for name, level in levels.items() if level == "{vdd}"} == high
        assert all(level == "0" for name, level in levels.items() if name not in high)
        banks = [line for line in text.splitlines() if line.startswith("Xbank")]
        assert len(banks) == 6 and all(line.endswith(" b0 b1 b2 b3 b4 b5 band_bank") for line in banks)
        assert {line.split()[2] for line in banks} == {"tap2", "tap3", "ring_n", "out_p", "tap1", "load2_p"}


def test_deck_with_core_nodes_takes_the_core_loads():
    print("cell2 ahead of cell3, one tap buffer on each tapped node, msel drivers of 12 and 8 fins, sel from the select"
          " counter's sc_sel on tap1, cell1_n and ws, vmon on ref_clk")
    plain = pfdcp.deck("h", "c", NAMES, 0.35, [-5.0, 5.0], dict(DELAYS, ring=20e-12))
    text = pfdcp.deck("h", "c", NAMES, 0.35, [-5.0, 5.0], DELAYS, nodes=pfdcp.CoreNodes("cells.spice", 14))
    lines = text.splitlines()
    assert "Xcell2 vdd vss vcell drive_n drive_p tap2 cell2_n delay_cell" in lines
    assert "Xcell3 vdd vss vcell tap2 cell2_n tap3 cell3_n delay_cell3_copy" in lines
    assert "Xcell3 vdd vss vcell drive_n drive_p tap3 cell3_n delay_cell3_copy" in plain.splitlines()
    taps = sorted(line.split()[3] for line in lines if line.startswith("Xtap_"))
    assert taps == sorted(["tap2", "cell2_n", "tap3", "cell3_n", "ring_n"])

    print("sc_sel takes tap1 and cell1_n in the order of the core's tap1 and tap1b, and the deck includes its file")
    windows = [line.split() for line in lines if line.startswith("Xwin ")]
    assert windows == [["Xwin", "vdd", "vss", "tap1", "cell1_n", "ws", "t1b", "a", "rd3", "rd4", "sel", "sb", "sc_sel"]]
    assert lines.count(f".include {SELECT_COUNTER}") == 1 and f".include {SELECT_COUNTER}" not in plain
    assert not any(line.split()[:1] and line.split()[0] in ("Nbp", "Nbn", "Ns1p", "Nsp", "Nsn") for line in lines)
    assert "Vsb" not in text and "Vws ws 0 pwl(" in text
    loads = {line.split()[0]: line.split()[1:3] for line in lines if line.split()[:1] and line.split()[0] in ("Nrqp1", "Nrqp2", "Nrqn2")}
    assert loads == {"Nrqp1": ["vdd", "t1b"], "Nrqp2": ["vdd", "rd3"], "Nrqn2": ["vss", "rd4"]}
    assert "Xt1b_chain vdd vss t1b tap_buffer4" in lines and "Xa_chain vdd vss a tap_buffer4" in lines
    fins = {line.split()[0]: int(line.split("nfin=")[1].split()[0]) for line in lines if line.split()[:1] and line.split()[0] in ("Nmp", "Nmn", "Nmbp", "Nmbn")}
    assert fins == {"Nmp": 12, "Nmn": 8, "Nmbp": 12, "Nmbn": 8}
    assert [line.split()[1:3] for line in lines if line.split()[:1] and line.split()[0] in ("Nmp", "Nmbp")] == [["msel", "qb"], ["mselb", "q"]]
    assert "Xvmon vdd vss ref_clk vcell vlow vhigh vmon" in lines
    assert "Nref_mon" not in text and "Nmsel_p" not in text and "Ctap1 " not in text
    assert "Nref_mon_p" in plain and "Xbank" not in plain and "Xtap_" not in plain
    assert lines.count(".include cells.spice") == 1


def test_deck_with_core_nodes_and_loads_keeps_one_ring_cell2_and_one_vmon():
    print("with the core's loads as well, every cell is on vctrl, the held cell2 goes, vmon and the netlist come once")
    text = pfdcp.deck("h", "c", NAMES, 0.35, [-5.0, 5.0], DELAYS, loads=pfdcp.CoreLoads("cells.spice"), nodes=pfdcp.CoreNodes("cells.spice", 14))
    lines = text.splitlines()
    assert "vcell" not in text
    assert sum(line.startswith("Xvmon") for line in lines) == 1
    assert lines.count(".include cells.spice") == 1
    assert "ring2_p" not in text and "chain1_p" in text
    cells = [line for line in lines if line.startswith("X") and line.split()[-1].startswith("delay_cell")]
    assert len(cells) == 5 + 6 and all(line.split()[3] == "vctrl" for line in cells)


def test_core_nodes_refuse_a_wrong_band():
    print("band codes outside 0 to 63, a band given as text, a float and a bool are refused")
    assert pfdcp.CoreNodes("cells.spice", 0).band == 0 and pfdcp.CoreNodes("cells.spice", 63).band == 63
    for band in (64, -1, "14", "nokit", 14.0, True):
        with pytest.raises(ValueError):
            pfdcp.CoreNodes("cells.spice", band)


def test_deck_with_core_nodes_fails_on_a_drive_before_zero_time():
    print("a ring lead of 150 ps fits the later first comparison and its two earlier edges, 200 ps does not")
    nodes = pfdcp.CoreNodes("cells.spice", 14)
    assert "Vring_p" in pfdcp.deck("h", "c", NAMES, 0.35, [-5.0, 5.0], dict(DELAYS, ring=150e-12), nodes=nodes)
    with pytest.raises(SimulationFailed):
        pfdcp.deck("h", "c", NAMES, 0.35, [-5.0, 5.0], dict(DELAYS, ring=200e-12), nodes=nodes)


def test_deck_with_core_nodes_leads_each_compared_edge_by_two_ring_periods_of_edges():
    print("three rising drive edges a comparison, a ring period apart, the last at the compared edge less the lead")
    nodes = pfdcp.CoreNodes("cells.spice", 14)
    text = pfdcp.deck("h", "c", NAMES, 0.35, [-5.0, 5.0], DELAYS, nodes=nodes)
    line = next(line for line in text.splitlines() if line.startswith("Vring_n"))
    words = line.split("pwl(")[1].rstrip(")").split()
    points = [(float(time.rstrip("p")), level) for time, level in zip(words[::2], words[1::2])]
    rises = [(start + end) / 2 for (start, low), (end, high) in zip(points, points[1:]) if low == "0" and high == "{vdd}"]
    assert rises == pytest.approx([700 - 5 - 85 - 500, 700 - 5 - 85 - 250, 700 - 5 - 85, 1500 + 5 - 85 - 500, 1500 + 5 - 85 - 250, 1500 + 5 - 85])


def test_skews_at_mux_takes_the_last_passed_edge_of_three():
    print("three edges a comparison: the middle one gives the mux delay, 30 ps, not the first one's 45 ps")
    ring_times = [1.0e-9, 1.25e-9, 1.5e-9, 5.0e-9, 5.25e-9, 5.5e-9]
    out_times = [1.045e-9, 1.28e-9, 1.5e-9 + 0.03e-9 - 4e-12, 5.045e-9, 5.28e-9, 5.5e-9 + 0.03e-9 + 2e-12]
    axis, ring = edges(ring_times, stop=6e-9)
    _, out = edges(out_times, stop=6e-9)
    assert pfdcp.skews_at_mux(axis, ring, out, 0.5, 2, 3) * 1e12 == pytest.approx([4.0, -2.0], abs=0.05)
    with pytest.raises(MeasurementFailed):
        pfdcp.skews_at_mux(axis, ring, out, 0.5, 2)


def test_pacing_with_core_nodes_spaces_the_comparisons_out():
    print("0.7 ns first centre and 0.8 ns spacing with the core's nodes, the vctrl reading as for the loads")
    assert pfdcp.pacing(None) == (pfdcp.FIRST_EDGE, pfdcp.SPACING, pfdcp.SETTLED)
    nodes = pfdcp.CoreNodes("cells.spice", 14)
    assert pfdcp.pacing(None, nodes) == (0.7e-9, 0.8e-9, pfdcp.SETTLED)
    assert pfdcp.pacing(pfdcp.CoreLoads("cells.spice"), nodes) == (0.7e-9, 0.8e-9, pfdcp.LOADED_READ)


def test_temperature_tags():
    print("figure tags of -40, 25 and 125 C")
    assert [bench.temperature_tag(value) for value in (-40.0, 25.0, 125.0)] == ["m40c", "25c", "125c"]


def knee(skews, zero, reach=8.0, near=1.5, far=1.1):
    """Charge (C) of an 8 uA pump with a near gain inside the reach and a far gain beyond it."""
    distance = numpy.asarray(skews) - zero
    inside = numpy.clip(distance, -reach, reach)
    return 8e-6 * (near * inside + far * (distance - inside)) * 1e-12


def test_centred_takes_a_zero_beyond_the_reach_again_around_it():
    print("zero at +40 ps beyond an 8 ps reach, 0.4 ps stimulus offset: the second run lands on it")
    calls = []

    def run(programmed):
        calls.append(programmed)
        skews = numpy.array(programmed) + 0.4
        return knee(skews, 40.0), skews, 0.0

    assert bench.fitted(run, 0.0)[0] != pytest.approx(40.0, abs=1.0)
    calls.clear()
    zero, *_ = bench.centred(run, 0.0, "case")
    assert zero == pytest.approx(40.0, abs=1e-6)
    assert len(calls) == 2 and min(calls[-1]) + 0.4 < 40.0 < max(calls[-1]) + 0.4


def test_centred_keeps_a_zero_inside_the_pair_from_one_run():
    print("zeros at -2 and +2.5 ps lie inside the pair, so one run each")
    for expected in (-2.0, 2.5):
        calls = []

        def run(programmed):
            calls.append(programmed)
            skews = numpy.array(programmed)
            return knee(skews, expected), skews, 0.0

        assert bench.centred(run, 0.0, "case")[0] == pytest.approx(expected)
        assert len(calls) == 1


def ramps(axis, rises, width=100e-12, edge=10e-12):
    """A signal from 0 to 1 with 10 ps linear edges, high for width after each rise (its 0.5 point)."""
    value = numpy.zeros_like(axis)
    for rise in rises:
        up = numpy.clip((axis - rise) / edge + 0.5, 0, 1)
        down = numpy.clip((axis - rise - width) / edge + 0.5, 0, 1)
        value += up - down
    return value


def test_skews_at_crossings_take_the_differential_edges(tmp_path):
    print("passed edge: out_n falls at 30 ps and out_p rises at 36 ps, so they cross at 33 ps; injected edges cross"
          " 3 ps early and 2 ps late against 30 ps; skews 6 and 1 ps at the crossing and at cell1, 9 and 4 ps at out_p alone")
    axis = numpy.arange(0, 3e-9, 0.5e-12)
    ring_times = numpy.array([0.5e-9, 0.75e-9, 1.0e-9, 1.8e-9, 2.05e-9, 2.3e-9])
    ring_p = ramps(axis, ring_times)

    # mux: out_n falls 30 ps after each ring edge and out_p rises 6 ps later; the injected edges cross together,
    # 3 ps early in the first comparison and 2 ps late in the second
    falls = ring_times + 30e-12
    rises = ring_times + 36e-12
    injected = {2: ring_times[2] + 30e-12 - 3e-12, 5: ring_times[5] + 30e-12 + 2e-12}
    for index, when in injected.items():
        falls[index] = rises[index] = when
    out_p, out_n = ramps(axis, rises), 1.0 - ramps(axis, falls)
    tap1, cell1_n = ramps(axis, (rises + falls) / 2 + 12e-12), 1.0 - ramps(axis, (rises + falls) / 2 + 12e-12)
    numpy.savetxt(tmp_path / "crossings.txt", numpy.column_stack([column for signal in (ring_p, out_p, out_n, tap1, cell1_n) for column in (axis, signal)]))
    found = pfdcp.skews_at_crossings(tmp_path, 1.0, 2)
    assert found["mux"] == pytest.approx([6.0, 1.0], abs=0.05)
    assert found["cell1"] == pytest.approx([6.0, 1.0], abs=0.05)
    single = pfdcp.skews_at_mux(axis, ring_p, out_p, 0.5, 2, 3) * 1e12
    assert single == pytest.approx([9.0, 4.0], abs=0.05)


def test_skews_at_crossings_fail_on_a_garbled_file(tmp_path):
    print("a crossings file with four vectors in place of five")
    axis = numpy.arange(0, 1e-9, 1e-12)
    numpy.savetxt(tmp_path / "crossings.txt", numpy.column_stack([axis, axis] * 4))
    with pytest.raises(SimulationFailed):
        pfdcp.skews_at_crossings(tmp_path, 1.0, 1)
    with pytest.raises(SimulationFailed):
        pfdcp.skews_at_crossings(tmp_path / "missing", 1.0, 1)


def test_deck_with_core_nodes_opens_ws_three_quarters_of_a_period_ahead():
    print("ws high from 0.75 ring period before each centre to half a period after it, unlike the msel window")
    text = pfdcp.deck("h", "c", NAMES, 0.35, [-5.0, 5.0], DELAYS, nodes=pfdcp.CoreNodes("cells.spice", 14))
    line = next(line for line in text.splitlines() if line.startswith("Vws"))
    words = line.split("pwl(")[1].rstrip(")").split()
    points = [(float(time.rstrip("p")), level) for time, level in zip(words[::2], words[1::2])]
    rises = [(a + b) / 2 for (a, low), (b, high) in zip(points, points[1:]) if low == "0" and high == "{vdd}"]
    falls = [(a + b) / 2 for (a, high), (b, low) in zip(points, points[1:]) if high == "{vdd}" and low == "0"]
    assert rises == pytest.approx([700 - 187.5, 1500 - 187.5]) and falls == pytest.approx([700 + 125, 1500 + 125])


def test_inputs_skew_takes_the_last_fb_d_edge_against_ref_d(monkeypatch, tmp_path):
    print("fb_d rises at 0.2, 0.45 and 0.707 ns, ref_d at 0.7 ns: +7 ps; a second ref_d edge fails")
    monkeypatch.setattr(pfdcp, "transient", lambda *args: ("vctrl_start = 0.35\n", pfdcp.SHUNT))
    axis = numpy.arange(0, 1.2e-9, 0.5e-12)
    ring_p = ramps(axis, [0.15e-9, 0.4e-9, 0.65e-9])
    fb_d = ramps(axis, [0.2e-9, 0.45e-9, 0.707e-9])
    for refs, fails in (([0.7e-9], False), ([0.7e-9, 1.0e-9], True)):
        ref_d = ramps(axis, refs)
        numpy.savetxt(tmp_path / "inputs.txt", numpy.column_stack([column for signal in (ring_p, fb_d, ref_d) for column in (axis, signal)]))
        nodes = pfdcp.CoreNodes("cells.spice", 14)
        if fails:
            with pytest.raises(MeasurementFailed):
                pfdcp.inputs_skew("h", tmp_path, "c", NAMES, 0.35, DELAYS, 1.0, nodes, "start")
        else:
            assert pfdcp.inputs_skew("h", tmp_path, "c", NAMES, 0.35, DELAYS, 1.0, nodes, "start") == pytest.approx(7e-12, abs=0.05e-12)


def test_deck_saves_every_vector_that_it_writes():
    print("each v() of a wrdata line lies in a save line, with and without the core's nodes")
    for nodes in (None, pfdcp.CoreNodes("cells.spice", 14)):
        text = pfdcp.deck("h", "c", NAMES, 0.35, [-5.0, 5.0], DELAYS if nodes else dict(DELAYS, ring=20e-12), nodes=nodes)
        saved = {vector for line in text.splitlines() if line.startswith("save ") for vector in line.split()[1:]}
        written = {vector for line in text.splitlines() if line.startswith("wrdata ") for vector in line.split()[2:]}
        assert written and written <= saved, written - saved


def test_reference_points_lead_the_comparisons_with_one_short_pulse():
    print("with the core's nodes the reference source holds one short pulse ahead of the comparisons' pulses")
    plain = pfdcp.reference_points(0.6e-9, 0.8e-9, 2.0e-9)
    led = pfdcp.reference_points(0.6e-9, 0.8e-9, 2.0e-9, lead=True)
    rises = lambda points: [t for (t, v), (_, before) in zip(points[1:], points) if v != 0 and before == 0]
    assert rises(plain) == pytest.approx([0.6e-9 + pfdcp.REF_EDGE, 1.4e-9 + pfdcp.REF_EDGE])
    assert len(rises(led)) == 3 and rises(led)[0] < pfdcp.NODES_ENABLE and rises(led)[1:] == rises(plain)
    # the leading pulse has fallen before the detector is enabled
    start, high = pfdcp.LEAD_PULSE
    assert start + 2 * pfdcp.REF_EDGE + high < pfdcp.NODES_ENABLE


def test_reference_points_fail_without_room_for_the_lead():
    print("a first comparison too early for the leading pulse fails")
    with pytest.raises(pfdcp.spice.SimulationFailed):
        pfdcp.reference_points(0.1e-9, 0.8e-9, 2.0e-9, lead=True)


def test_compared_edges_pass_over_the_leading_pulse_only_with_the_core_nodes():
    print("the leading pulse's edge is dropped with the core's nodes and kept without them")
    edges = numpy.array([0.1e-9, 0.7e-9, 1.5e-9])
    nodes = pfdcp.CoreNodes("core.spice", 3)
    assert list(pfdcp.compared_edges(edges, nodes)) == [0.7e-9, 1.5e-9]
    assert list(pfdcp.compared_edges(edges, None)) == list(edges)


def test_deck_with_core_nodes_enables_the_detector_after_the_leading_pulse():
    print("the core-node deck enables the detector at NODES_ENABLE, the plain deck at ENABLE")
    with_nodes = pfdcp.deck("h.spice", "c.spice", NAMES, 0.35, [0.0, 10.0], DELAYS, nodes=pfdcp.CoreNodes("core.spice", 3))
    plain = pfdcp.deck("h.spice", "c.spice", NAMES, 0.35, [0.0, 10.0], dict(DELAYS, ring=20e-12))
    assert f"{pfdcp.NODES_ENABLE:.4e}" in next(line for line in with_nodes.splitlines() if line.startswith("Ven "))
    assert f"{pfdcp.ENABLE:.4e}" in next(line for line in plain.splitlines() if line.startswith("Ven "))


def leak_runs(monkeypatch, outcomes):
    """Stand in for ngspice in the idle-pump run: each call returns the next log or fails; returns the decks' shunts."""
    shunts = []

    def run(deck, folder, name, nice=0):
        shunt = next((line.split("=")[1] for line in deck.splitlines() if line.startswith(".option rshunt")), "none")
        shunts.append((name, shunt))
        outcome = outcomes[len(shunts) - 1]
        if outcome is None:
            raise SimulationFailed(f"{name}.sp: exit code 1")
        return f"leak = {outcome}\n"

    monkeypatch.setattr(pfdcp.spice, "run", run)
    return shunts


def test_leakage_with_the_transients_shunt_falls_back_to_ten_gohm(monkeypatch, tmp_path):
    print("the idle pump finds no operating point with 1 Gohm shunts, then reads its current with 10 Gohm")
    shunts = leak_runs(monkeypatch, [None, "-1.16e-10"])
    names = {"bias": "bias_copy", "cp": "cp_copy"}
    assert pfdcp.leakage("h", tmp_path, "c", tuple(names.items()), 0.2, "low_leak", pfdcp.COLD_SHUNT) == pytest.approx(-1.16e-10)
    assert shunts == [("low_leak", "1e+09"), ("low_leak_shunt", "1e10")]


def test_leakage_with_the_transients_shunt_is_taken_with_it_first(monkeypatch, tmp_path):
    print("the idle pump's current is taken with the transient's own shunt while that finds an operating point")
    shunts = leak_runs(monkeypatch, ["3e-11"])
    names = {"bias": "bias_copy", "cp": "cp_copy"}
    assert pfdcp.leakage("h", tmp_path, "c", tuple(names.items()), 0.2, "low_leak", pfdcp.COLD_SHUNT) == pytest.approx(3e-11)
    assert shunts == [("low_leak", "1e+09")]


def test_leakage_fails_when_every_shunt_fails(monkeypatch, tmp_path):
    print("no operating point with either shunt fails")
    leak_runs(monkeypatch, [None, None])
    names = {"bias": "bias_copy", "cp": "cp_copy"}
    with pytest.raises(SimulationFailed):
        pfdcp.leakage("h", tmp_path, "c", tuple(names.items()), 0.2, "low_leak", pfdcp.COLD_SHUNT)
