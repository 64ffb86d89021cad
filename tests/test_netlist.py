"""Netlist text: subcircuits and the reduced kit flops"""

import pytest

from mdll import netlist
from mdll.spice import SimulationFailed


def test_number_reads_spice_suffixes():
    print("capacitor values in fF and plain")
    assert netlist.number("0.00453237f") == pytest.approx(4.53237e-18)
    assert netlist.number("1.5e-15") == pytest.approx(1.5e-15)
    with pytest.raises(SimulationFailed):
        netlist.number("abc")


def test_reduced_shorts_resistors_and_lumps_capacitors():
    print("a cell with a resistor network inside a child subcircuit")
    text = """.subckt top_ASAP7_75t_L VSS VDD A Y
N0 Y N_g VSS VSS nmos_lvt L=2e-08 W=5e-08 nfin=2
x_net VSS A N_g PM_net
c1 Y VSS 0.5f
.ends
.subckt PM_net vss 3 7
r1 3 5 10
r2 5 7 12
c1 5 vss 1f
c2 7 vss 2f
.ends
"""
    parts = netlist.subcircuits(netlist.joined(text))
    header, body = netlist.reduced(parts, "top_asap7_75t_l")
    assert body[0].split()[:5] == ["N0", "Y", "A", "VSS", "VSS"]
    capacitors = {tuple(sorted(line.split()[1:3])): float(line.split()[3]) for line in body if line.startswith("Cp")}
    assert capacitors[("A", "VSS")] == pytest.approx(3e-15)
    assert capacitors[("VSS", "Y")] == pytest.approx(0.5e-15)


def test_source_netlist_fails_without_a_block(tmp_path):
    print("a netlist that lacks a required block")
    path = tmp_path / "cells.spice"
    path.write_text(".subckt refbuf a b\nR1 a b 1\n.ends\n")
    with pytest.raises(SimulationFailed):
        netlist.source_netlist(path, ("refbuf", "pfd"))
