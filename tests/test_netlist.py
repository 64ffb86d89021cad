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


def _device_lines(text):
    return [line for line in netlist.joined(text) if line[:1].upper() == "N" and "_lvt" in line]


def _geometry_errors(lines):
    errors = []
    for line in lines:
        words = dict(word.split("=", 1) for word in line.split() if "=" in word)
        fins = int(words["nfin"])
        expected = dict(word.split("=", 1) for word in kit.junctions(fins).split())
        for key, value in expected.items():
            given = words.get(key, "missing")
            if given.startswith("{"):
                given = str(eval(given.strip("{}").replace("n", "e-9")))
            if given == "missing" or abs(float(given.replace("n", "e-9")) - float(value.replace("n", "e-9"))) > 1e-3 * float(value.replace("n", "e-9")):
                errors.append(f"{line.split()[0]} {key}={given}, rule {value}")
    return errors


def test_every_device_carries_the_junction_rule():
    print("junction geometry on every device of the leaf netlists and the hand-written levels")
    paths = sorted((kit.ROOT / "build" / "netlists").glob("*.spice"))
    if len(paths) < 10:
        pytest.fail("leaf netlists missing; run make netlists")
    paths += sorted((kit.ROOT / "spice").glob("*.spice")) + sorted((kit.ROOT / "benches").rglob("*.sp*"))
    counted = 0
    for path in paths:
        lines = _device_lines(path.read_text())
        counted += len(lines)
        assert _geometry_errors(lines) == [], path.name
    print(f"{counted} devices checked")
    assert counted > 500


def test_junction_check_catches_a_bare_device():
    print("a device without geometry and one with a perimeter twice the rule")
    bare = ["Nn1 d g 0 0 nmos_lvt l=20n nfin=3"]
    double = [f"Nn1 d g 0 0 nmos_lvt l=20n nfin=3 {kit.junctions(3).replace('psej=102n', 'psej=204n')}"]
    assert len(_geometry_errors(bare)) == 4
    assert len(_geometry_errors(double)) == 1
    assert _geometry_errors([f"Nn1 d g 0 0 nmos_lvt l=20n nfin=3 {kit.junctions(3)}"]) == []


def test_kit_schematic_cell_takes_the_cdl_with_the_junction_rule():
    print("the kit's INVx1 and NOR2x1 from the CDL: ports in its order, fins, junctions, wire on the inner net")
    inverter = kit.schematic_cell("INVx1_ASAP7_75t_L")
    assert inverter.splitlines()[0] == ".subckt INVx1_ASAP7_75t_L A VDD VSS Y"
    devices = _device_lines(inverter)
    assert len(devices) == 2 and _geometry_errors(devices) == []
    assert sorted(line.split()[5] for line in devices) == ["nmos_lvt", "pmos_lvt"]
    assert all("nfin=3" in line and " w=" not in line.lower() for line in devices)
    assert "Cw_" not in inverter
    gate = kit.schematic_cell("NOR2x1_ASAP7_75t_L")
    assert gate.splitlines()[0] == ".subckt NOR2x1_ASAP7_75t_L A B VDD VSS Y"
    assert len(_device_lines(gate)) == 4 and _geometry_errors(_device_lines(gate)) == []
    assert [line.split()[1] for line in gate.splitlines() if line.startswith("Cw_")] == ["net16"]


def test_kit_schematic_cell_fails_on_a_missing_or_garbled_cell(monkeypatch, tmp_path):
    print("a cell that the kit lacks, and a CDL whose cell holds a line that is not a transistor with fins")
    with pytest.raises(SimulationFailed):
        kit.schematic_cell("NOKIT_INV")
    garbled = tmp_path / "cells.cdl"
    garbled.write_text(".SUBCKT INV A VDD VSS Y\nMM0 Y A VSS VSS nmos_lvt w=81n l=20n\nR1 A Y 1k\n.ENDS\n")
    monkeypatch.setattr(kit, "CELL_SCHEMATICS", garbled)
    kit._schematics.cache_clear()
    try:
        with pytest.raises(SimulationFailed):
            kit.schematic_cell("INV")
    finally:
        kit._schematics.cache_clear()
