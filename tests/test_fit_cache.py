"""Fits shared between benches"""

import pytest

from model import cache, fit
from model.parameters import FitError, nominal


@pytest.fixture
def counted(tmp_path, monkeypatch):
    monkeypatch.setattr(cache, "FOLDER", tmp_path / "cache")
    calls = []

    def fake(corner, folder, header, netlist, temperatures=None):
        calls.append((corner, folder, temperatures))
        if corner == "broken":
            raise FitError("a block run stopped")
        return nominal()

    monkeypatch.setattr(fit, "fit_corner", fake)
    return calls


def decks(tmp_path, bench, capacitor="1p"):
    header = tmp_path / f"{bench}_header.spice"
    header.write_text("* tt\n.temp 25\n.param vdd=0.7\n")
    netlist = tmp_path / f"{bench}_cells.spice"
    netlist.write_text(f"* The cells of bench {bench}\n.subckt cp a b\nC1 a b {capacitor}\n.ends\n")
    return header, netlist


def test_second_bench_takes_the_first_fit(tmp_path, counted):
    print("the model bench fits, the loop bench with the same decks under another comment line reads its result")
    first = cache.fit_corner("tt", tmp_path / "model", *decks(tmp_path, "model"), (-40, 125))
    second = cache.fit_corner("tt", tmp_path / "loop", *decks(tmp_path, "loop"), (-40, 125))
    assert len(counted) == 1 and counted[0][1] == tmp_path / "model"
    assert second.c_ctrl == first.c_ctrl and second.vdd == first.vdd


def test_another_netlist_corner_or_temperature_fits_again(tmp_path, counted):
    print("a changed capacitor, another corner and other temperature ends each fit on their own")
    header, netlist = decks(tmp_path, "model")
    cache.fit_corner("tt", tmp_path / "a", header, netlist, (-40, 125))
    cache.fit_corner("tt", tmp_path / "b", *decks(tmp_path, "fault", "10p"), (-40, 125))
    cache.fit_corner("ss", tmp_path / "c", header, netlist, (-40, 125))
    cache.fit_corner("tt", tmp_path / "d", header, netlist, None)
    assert [call[1].name for call in counted] == ["a", "b", "c", "d"]


def test_failed_fit_leaves_nothing(tmp_path, counted):
    print("a fit that stops raises, stores nothing, and the next bench fits again")
    header, netlist = decks(tmp_path, "model")
    for _ in range(2):
        with pytest.raises(FitError):
            cache.fit_corner("broken", tmp_path / "x", header, netlist)
    assert len(counted) == 2
    assert not list((tmp_path / "cache").glob("*.json"))
