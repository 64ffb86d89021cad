"""Netlist text: subcircuits and kit cells"""

import pytest

from mdll import kit, netlist
from mdll.spice import SimulationFailed


def test_source_netlist_fails_without_a_block(tmp_path):
    print("a netlist that lacks a required block")
    path = tmp_path / "cells.spice"
    path.write_text(".subckt refbuf a b\nR1 a b 1\n.ends\n")
    with pytest.raises(SimulationFailed):
        netlist.source_netlist(path, ("refbuf", "pfd"))


def test_detector_loads_up_n_and_dn_n_alike():
    print("the detector's gates on up_n and on dn_n, counted in fins by type")
    path = kit.ROOT / "build" / "netlists" / "pfd.spice"
    if not path.exists():
        pytest.fail("no pfd netlist; run make netlists")
    lines = netlist.subcircuits(netlist.joined(path.read_text()))["pfd"][1]
    fins = {}
    for line in lines:
        words = line.split()
        if not words[0].upper().startswith("N") or words[2] not in ("up_n", "dn_n"):
            continue
        count = int(next(word for word in words if word.startswith("nfin=")).split("=")[1])
        key = (words[2], words[5])
        fins[key] = fins.get(key, 0) + count
    for device in ("pmos_lvt", "nmos_lvt"):
        assert fins.get(("up_n", device)) == fins.get(("dn_n", device))
