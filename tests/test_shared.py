"""Run results shared between benches"""

import pytest

from mdll import shared


@pytest.fixture
def store(tmp_path, monkeypatch):
    monkeypatch.setattr(shared, "FOLDER", tmp_path / "shared")
    return tmp_path


def decks(folder, bench, value="1p"):
    header = folder / f"{bench}_header.spice"
    header.write_text(f"* bench {bench}\n.temp -40\n.param vdd=0.7\n")
    netlist = folder / f"{bench}_cells.spice"
    netlist.write_text(f"* The cells of bench {bench}\n.subckt cp a b\nC1 a b {value}\n.ends\n")
    return header, netlist


def test_second_bench_reads_the_first_result(store):
    print("two benches with the same decks under other comment lines share one result, made in the first one's folder")
    calls = []
    make = lambda: calls.append(1) or {"zero": 3.5}
    first = shared.shared(shared.key("nominal", decks(store, "a"), ("mdll/shared.py",), 0.7), make, store / "a")
    second = shared.shared(shared.key("nominal", decks(store, "b"), ("mdll/shared.py",), 0.7), make, store / "b")
    assert calls == [1]
    assert first == second == ({"zero": 3.5}, (store / "a").resolve())


def test_another_deck_or_value_makes_again(store):
    print("another netlist or another supply is another result")
    base = shared.key("nominal", decks(store, "a"), ("mdll/shared.py",), 0.7)
    assert shared.key("nominal", decks(store, "b", "2p"), ("mdll/shared.py",), 0.7) != base
    assert shared.key("nominal", decks(store, "a"), ("mdll/shared.py",), 0.665) != base
    assert shared.key("other", decks(store, "a"), ("mdll/shared.py",), 0.7) != base


def test_a_failed_result_leaves_nothing(store):
    print("a result that fails is made again by the next bench")
    name = shared.key("nominal", decks(store, "a"), ("mdll/shared.py",))

    def broken():
        raise RuntimeError("a run stopped")

    with pytest.raises(RuntimeError):
        shared.shared(name, broken, store / "a")
    assert shared.shared(name, lambda: [1.0], store / "b") == ([1.0], (store / "b").resolve())


def test_a_missing_source_fails(store):
    print("a source pattern that matches no file fails rather than hashing nothing")
    with pytest.raises(FileNotFoundError):
        shared.key("nominal", decks(store, "a"), ("mdll/nothing_here_*.py",))
