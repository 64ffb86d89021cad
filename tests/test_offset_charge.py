"""Switch-event charge and pump parts scripts"""

import numpy
import pytest

from benches import offset_charge, pump_parts
from mdll import spice
from mdll.measure import MeasurementFailed

PUMP = """\
.subckt cp vdd vss up upb dn dnb ibias t0 t1 t2 t3 pre vpre vctrl
Nn_in_ctl nlb vctrl ntail vss nmos_lvt l=20n nfin=8
Np_in_ctl plb vctrl ptail vdd pmos_lvt l=20n nfin=8
Nn_dn vctrl dn snc vss nmos_lvt l=20n nfin=8
.ends
"""


def parts_of(text):
    from mdll.netlist import joined, subcircuits
    return subcircuits(joined(text))


def test_offset_port_moves_only_the_amplifier_gates():
    print("both amplifier inputs move to vos, the switch keeps vctrl on its drain")
    text, moved = offset_charge.with_offset_port(parts_of(PUMP))
    assert moved == ["Nn_in_ctl", "Np_in_ctl"]
    assert text.splitlines()[0].endswith(" vctrl vos")
    assert "Nn_in_ctl nlb vos ntail vss" in text
    assert "Np_in_ctl plb vos ptail vdd" in text
    assert "Nn_dn vctrl dn snc vss" in text


def test_offset_port_fails_without_an_amplifier():
    print("a pump with no vctrl-gated device, and a netlist without cp, fail")
    with pytest.raises(spice.SimulationFailed):
        offset_charge.with_offset_port(parts_of(PUMP.replace("nlb vctrl", "nlb vdum").replace("plb vctrl", "plb vdum")))
    with pytest.raises(spice.SimulationFailed):
        offset_charge.with_offset_port({})


def test_event_charge_removes_the_idle_current():
    print("100 aC over the span on top of 1 nA idle")
    span = offset_charge.BEFORE + offset_charge.AFTER
    values = {"total_0": 100e-18 + 1e-9 * span, "idle_0": 1e-9, "total_1": -50e-18, "idle_1": 0.0}
    assert offset_charge.event_charges(values, 2) == pytest.approx([100e-18, -50e-18], abs=1e-22)
    with pytest.raises(MeasurementFailed):
        offset_charge.event_charges({"total_0": 1e-16}, 1)


def test_slope_of_a_known_capacitance():
    print("2 fF against offsets in either order, and a sign change")
    offsets = [-4e-3, 0.0, 4e-3]
    assert offset_charge.slope(offsets, [-8e-18 + 5e-17, 5e-17, 8e-18 + 5e-17]) == pytest.approx(2e-15, rel=1e-9)
    assert offset_charge.slope(offsets[::-1], [8e-18, 0.0, -8e-18]) == pytest.approx(-2e-15, rel=1e-9)
    with pytest.raises(MeasurementFailed):
        offset_charge.slope([1e-3, 1e-3], [1e-18, 2e-18])
    with pytest.raises(MeasurementFailed):
        offset_charge.slope(offsets, [0.0, float("nan"), 1e-18])


def test_offset_sigma_adds_in_quadrature():
    print("3 and 4 mV give 5 mV; a NaN or nothing fails")
    assert offset_charge.offset_sigma([3e-3, -4e-3]) == pytest.approx(5e-3, rel=1e-12)
    with pytest.raises(MeasurementFailed):
        offset_charge.offset_sigma([])
    with pytest.raises(MeasurementFailed):
        offset_charge.offset_sigma([1e-3, float("nan")])


def test_parts_shares_against_the_unshifted_run():
    print("a shift that raises up by 1 % and one that raises down by 1 %")
    up = numpy.array([10e-6, 10.1e-6, 10e-6])
    down = numpy.array([10e-6, 10e-6, 10.1e-6])
    found = pump_parts.shares(up, down)
    assert found[0] == pytest.approx(200 * 0.1 / 20.1, rel=1e-9)
    assert found[1] == pytest.approx(-200 * 0.1 / 20.1, rel=1e-9)
    with pytest.raises(MeasurementFailed):
        pump_parts.shares(up[:1], down[:1])


def test_parts_deck_repeats_its_one_case():
    print("each device gets its own shifted run; a deck of two cases fails")
    deck = "* t\n.control\nalter vt0 dc = 0\ntran 2p 1n 0 1e-11\nmeas tran current_0 avg i(vhold) from=1 to=2\nquit\n.endc\n.end\n"
    text = pump_parts.shifted_deck(deck, [("Nn_a", 1e-3), ("Np_b", 2e-3)], "xcp")
    assert text.count("tran 2p") == 3
    assert "alter @n.xcp.nn_a[delvtrand] = 1.000000e-03" in text and "current_2" in text
    assert text.index("current_1") < text.index("alter @n.xcp.nn_a[delvtrand] = 0")
    double = deck.replace("quit", "tran 2p 1n 0 1e-11\nmeas tran current_1 avg i(vhold) from=1 to=2\nquit")
    with pytest.raises(spice.SimulationFailed):
        pump_parts.shifted_deck(double, [("Nn_a", 1e-3)], "xcp")
