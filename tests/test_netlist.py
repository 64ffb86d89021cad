"""Netlist text: subcircuits and kit cells"""

import pytest

from mdll import netlist
from mdll.spice import SimulationFailed


def test_source_netlist_fails_without_a_block(tmp_path):
    print("a netlist that lacks a required block")
    path = tmp_path / "cells.spice"
    path.write_text(".subckt refbuf a b\nR1 a b 1\n.ends\n")
    with pytest.raises(SimulationFailed):
        netlist.source_netlist(path, ("refbuf", "pfd"))
