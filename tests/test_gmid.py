"""gm/ID tool: table reader, ISF moments and the drawn fins"""

import json
import math
import re
import subprocess
import sys
from pathlib import Path

import numpy
import pytest

from mdll.gmid import cell, ring, tables

ROOT = Path(__file__).resolve().parent.parent
SCHEMATIC_NAMES = {"Np1": "inverter_p", "Np2": "inverter_p", "Nn1": "inverter_n", "Nn2": "inverter_n",
                   "Nlp1": "latch_p", "Nlp2": "latch_p", "Nln1": "latch_n", "Nln2": "latch_n",
                   "Nf": "footer", "Nb": "bypass"}
SCALE = 2e-4
SLOPE = 0.3


def square_law(path, drain=1.2e-17, junction=0.0):
    """Write a table with id = k vgs^2 (1 + lambda vds), so gm/ID = 2/vgs at every drain voltage."""
    rows = []
    for vds in (0.1, 0.35, 0.7):
        for vgs in numpy.arange(0.1, 0.7001, 0.005):
            current = SCALE * vgs ** 2 * (1 + SLOPE * vds)
            rows.append([vds, vgs, current, 2 * current / vgs, SCALE * vgs ** 2 * SLOPE, 5e-17, 4e-17, 1e-17, drain, junction, 0.0])
    tables._write(path, "nmos_lvt", "tt", tables.COLUMNS, numpy.array(rows))
    return path


def test_reader_square_law(tmp_path):
    print("reading a square-law table")
    table = tables.Table(square_law(tmp_path / "square.tsv"))
    assert table.gate_at(10.0, 0.35) == pytest.approx(0.2, abs=1e-3)
    assert table.gate_at(5.0) == pytest.approx(0.4, abs=1e-3)
    assert table.at_gm_id("id", 10.0, 0.35) == pytest.approx(SCALE * 0.04 * (1 + SLOPE * 0.35), rel=2e-3)
    assert table.value("id", 0.3, 0.5) == pytest.approx(SCALE * 0.09 * (1 + SLOPE * 0.5), rel=2e-3)
    assert table.current(0.3, 0.05) == pytest.approx(table.value("id", 0.3, 0.1) * 0.5, rel=1e-6)
    assert table.gm_id(0.25, 0.7) == pytest.approx(8.0, rel=2e-3)


def test_missing_table(tmp_path):
    print("refusing a missing table")
    with pytest.raises(tables.TableError):
        tables.Table(tmp_path / "absent.tsv")


@pytest.mark.parametrize("damage", ["header", "word", "nan", "short", "uneven"])
def test_garbled_table(tmp_path, damage):
    print(f"refusing a table with a bad {damage}")
    path = square_law(tmp_path / "square.tsv")
    lines = path.read_text().splitlines()
    if damage == "header":
        lines[1] = lines[1].replace("gm", "gn")
    elif damage == "word":
        lines[5] = lines[5].replace("e-", "x-", 1)
    elif damage == "nan":
        lines[7] = "\t".join(["nan"] + lines[7].split()[1:])
    elif damage == "short":
        lines = lines[:4]
    else:
        lines[9] = "\t".join(lines[9].split()[:-1])
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(tables.TableError):
        tables.Table(path)


def constant_cell(tmp_path, bank=(cell.BANK_CAPACITORS, cell.BANK_SWITCHES)):
    table = tables.Table(square_law(tmp_path / "square.tsv", drain=3e-17, junction=2e-17))
    return cell.Cell({"nmos_lvt": table, "pmos_lvt": table}, 0.7, bank=bank)


def test_junction_counted_once(tmp_path):
    print("own drains: cdd already holds the junction, so cjd must not be added again")
    model = constant_cell(tmp_path)
    fins = cell.Fins(inverter_n=4, inverter_p=3, latch_n=2, latch_p=1, footer=5, bypass=1)
    budget = model.budget(fins, 0.35, 0.05)
    assert budget["own drains"][0] == pytest.approx(10 * (3e-17 + 1e-17), rel=1e-6)
    assert budget["own drains"][1] == pytest.approx(10 * 2e-17, rel=1e-6)
    assert budget["next inverter gates"][0] == pytest.approx(7 * (5e-17 + 1e-17), rel=1e-6)
    assert model.capacitance(fins, 0.35, 0.05) == pytest.approx(sum(value for value, _ in budget.values()), rel=1e-9)


def test_open_bank_load(tmp_path):
    print("open bank: 1 fF on one fin and 3 fF on four fins, each in series with its switch node")
    model = constant_cell(tmp_path, bank=((1e-15, 3e-15), (1, 4)))
    nodes = (0.15e-15 + 3e-17, 0.15e-15 + 4 * 3e-17)
    expected = 1e-15 * nodes[0] / (1e-15 + nodes[0]) + 3e-15 * nodes[1] / (3e-15 + nodes[1])
    total, junction = model.bank_load()
    assert total == pytest.approx(expected, rel=1e-6)
    assert 0 < junction < total
    swapped = constant_cell(tmp_path, bank=((3e-15, 1e-15), (4, 1)))
    assert swapped.bank_load()[0] == pytest.approx(expected, rel=1e-6)


def test_bank_matches_schematic():
    print("band_bank.sch carries the capacitors and switches that the tool loads its nodes with")
    text = (ROOT / "xschem" / "cells" / "band_bank.sch").read_text()
    for side in "pn":
        capacitors = [float(value) * 1e-15 for value in (re.search(rf"\{{name=C{side}{bit} value=([0-9.]+)f\}}", text)[1] for bit in range(6))]
        switches = [int(re.search(rf"\{{name=N{side}{bit} nfin=(\d+)\}}", text)[1]) for bit in range(6)]
        assert capacitors == pytest.approx(list(cell.BANK_CAPACITORS), rel=1e-9)
        assert switches == list(cell.BANK_SWITCHES)


def test_isf_moments():
    print("Gamma_rms and Gamma_dc of 1 + 2 sin(phi) in shuffled order")
    phases = numpy.linspace(0, 2 * math.pi, 40, endpoint=False)
    order = numpy.random.default_rng(7).permutation(len(phases))
    rms, mean = ring.isf_moments(phases[order], 1 + 2 * numpy.sin(phases[order]))
    assert rms == pytest.approx(math.sqrt(1 + 2), rel=1e-3)
    assert mean == pytest.approx(1.0, rel=1e-3)
    rms, mean = ring.isf_moments(phases[::-1], -(1 + 2 * numpy.sin(phases[::-1])))
    assert mean == pytest.approx(-1.0, rel=1e-3)


def drawn_fins():
    text = (ROOT / "xschem" / "cells" / "delay_cell.sch").read_text()
    found = {}
    for name, nfin in re.findall(r"\{name=(N\w+) nfin=(\d+)\}", text):
        role = SCHEMATIC_NAMES[name]
        assert found.setdefault(role, int(nfin)) == int(nfin), f"{name} differs from its pair"
    assert set(found) == set(SCHEMATIC_NAMES.values()), "a device of the cell is not drawn"
    return found


def test_schematic_matches_choice(tmp_path):
    print("running python3 -m mdll.gmid (about 6 minutes of CPU)")
    done = subprocess.run([sys.executable, "-m", "mdll.gmid", "--out", str(tmp_path)], cwd=ROOT, capture_output=True, text=True)
    print(done.stdout[-3000:])
    assert done.returncode == 0, done.stderr[-2000:]
    choice = json.loads((tmp_path / "choice.json").read_text())
    assert drawn_fins() == choice["fins"]
