"""Counter bench measurements"""

import importlib.util
import math
from pathlib import Path

import numpy
import pytest

from mdll.measure import MeasurementFailed
from mdll.netlist import instance_model, subcircuits

SPEC = importlib.util.spec_from_file_location("counter_bench", Path(__file__).resolve().parent.parent / "benches" / "counters" / "run.py")
counters = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(counters)


def test_margin_to_the_nearest_transition():
    print("select edges 2 and 3 units from the nearest input transition, period 10")
    inputs = [0.0, 5.0, 10.0, 15.0]
    assert counters.edge_margins([2.0, 12.0], inputs, 10.0) == pytest.approx([0.2, 0.2])
    assert counters.edge_margins([7.0, 13.0], inputs, 10.0) == pytest.approx([0.2, 0.2])
    assert counters.edge_margins([2.5], inputs, 10.0) == pytest.approx([0.25])
    assert counters.edge_margins([2.5], inputs, 5.0) == pytest.approx([0.5])


def test_margin_keeps_the_order_of_unequal_edges():
    print("unequal margins, select edges and inputs in both orders")
    inputs = [0.0, 10.0, 20.0]
    forward = counters.edge_margins([2.4, 13.1], inputs, 10.0)
    backward = counters.edge_margins([13.1, 2.4], inputs[::-1], 10.0)
    assert forward == pytest.approx([0.24, 0.31])
    assert backward == pytest.approx([0.31, 0.24])
    assert min(forward) == min(backward) == pytest.approx(0.24)


def test_margin_before_the_first_and_after_the_last_transition():
    print("select edges outside the span of the inputs")
    assert counters.edge_margins([-3.0, 26.0], [0.0, 10.0, 20.0], 10.0) == pytest.approx([0.3, 0.6])


@pytest.mark.parametrize("select, inputs, period", [
    ([], [0.0, 10.0], 10.0),
    ([5.0], [0.0], 10.0),
    ([5.0], [0.0, 10.0], 0.0),
    ([5.0], [0.0, 10.0], -10.0),
    ([math.nan], [0.0, 10.0], 10.0),
    ([5.0], [0.0, math.inf], 10.0),
])
def test_margin_rejects_missing_or_garbled_edges(select, inputs, period):
    print(f"select {select}, inputs {inputs}, period {period}: must fail")
    with pytest.raises(MeasurementFailed):
        counters.edge_margins(select, inputs, period)


def test_periods_between_windows():
    print("windows 12, 12 and 18 periods apart, and the same at half the period")
    periods = numpy.arange(0.0, 100.0)
    assert counters.windows_per_period(periods, [0.0, 12.0, 24.0, 42.0]) == [12, 12, 18]
    assert counters.windows_per_period(numpy.arange(0.0, 100.0, 0.5), [0.0, 12.0, 24.0, 42.0]) == [24, 24, 36]
    assert counters.windows_per_period(periods, [3.5, 17.5]) == [14]


@pytest.mark.parametrize("windows", [[3.0], [], [24.0, 12.0], [0.0, math.nan]])
def test_periods_between_windows_rejects_bad_windows(windows):
    print(f"windows {windows}: must fail")
    with pytest.raises(MeasurementFailed):
        counters.windows_per_period(numpy.arange(0.0, 100.0), windows)


def test_offset_from_the_middle_of_the_gap():
    print("select edges in gaps of 5 units, period 10: early negative, late positive")
    inputs = [0.0, 5.0, 10.0, 15.0]
    assert counters.edge_offsets([2.5, 7.0, 11.0], inputs, 10.0) == pytest.approx([0.0, -0.05, -0.15])
    assert counters.edge_offsets([13.0], inputs[::-1], 10.0) == pytest.approx([0.05])


@pytest.mark.parametrize("select", [[], [-1.0], [16.0]])
def test_offset_rejects_an_edge_outside_the_transitions(select):
    print(f"select edges {select}: must fail")
    with pytest.raises(MeasurementFailed):
        counters.edge_offsets(select, [0.0, 5.0, 10.0, 15.0], 10.0)


def test_count_value_least_significant_bit_first():
    print("bit voltages against a 0.35 V threshold")
    assert counters.count_value([0.7, 0.0, 0.7, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.7], 0.35) == 517
    assert counters.count_value([0.0, 0.7], 0.35) == 2
    assert counters.count_value([0.7, 0.0], 0.35) == 1
    assert counters.count_value([0.3, 0.4, 0.36], 0.35) == 6
    assert counters.count_value([0.7] * 10, 0.35) == 1023


@pytest.mark.parametrize("bits", [[], [0.7, math.nan], [math.inf]])
def test_count_value_rejects_missing_bits(bits):
    print(f"bits {bits}: must fail")
    with pytest.raises(MeasurementFailed):
        counters.count_value(bits, 0.35)


def test_judge_flags_each_select_failure():
    print("select figures, passing and with one fault at a time")
    good = {"periods_per_reference": [16, 16], "periods_per_window": [16, 16], "periods_to_next_window": 16,
            "msel_margin_pct": 23.0, "release_periods": 0.62, "periods_after_release": 12}
    assert counters.judge("select16", good) == []
    faults = [("periods_per_reference", [16, 15]), ("periods_per_window", [17, 16]), ("periods_to_next_window", 15),
              ("msel_margin_pct", 19.9), ("release_periods", 0.5), ("release_periods", 0.8), ("periods_after_release", 1)]
    for name, value in faults:
        assert len(counters.judge("select16", good | {name: value})) == 1, name


def test_judge_flags_count_errors():
    print("count figures within one count, off by two, and not held")
    assert counters.judge("cycle", {"error_counts": 1.0, "count": 949, "count_later": 949}) == []
    assert len(counters.judge("cycle", {"error_counts": -2.0, "count": 949, "count_later": 949})) == 1
    assert len(counters.judge("cycle", {"error_counts": 0.2, "count": 949, "count_later": 948})) == 1


def test_self_test_cases_pass():
    print("the bench's own known-answer cases")
    assert counters.selftest() == 0


def select_cells():
    return subcircuits(counters.SELECT.read_text().splitlines())


def test_sel_delay_keeps_the_polarity_and_loads_no_tap():
    print("sc_sel: an even inverter chain from the ws gate's output sg to the driver's input sb, with no tap on a chain gate")
    _, body = select_cells()["sc_sel"]
    chain = {line.split()[3]: line.split()[4] for line in body if line.startswith("Xsd") and instance_model(line).startswith("sc_inv1")}
    node, stages = "sg", 0
    while node in chain and stages <= len(chain):
        node, stages = chain[node], stages + 1
    assert node == "sb" and stages == len(chain) == 6 and stages % 2 == 0
    assert not any(word in ("tap1", "tap1b") for line in body if line.startswith("Xsd") for word in line.split())
    drivers = {line.split()[0]: line.split()[1:3] for line in body if line.split()[0] in ("Nsp", "Nsn")}
    assert drivers == {"Nsp": ["sel", "sb"], "Nsn": ["sel", "sb"]}
    gate = [line.split()[1] for line in body if line.split()[0] in ("Ns1p", "Ns2p", "Ns1n")]
    assert gate == ["sg", "sg", "sg"]


def test_select_cell_takes_sel_from_sc_sel_on_both_taps():
    print("sc_select instantiates sc_sel once, on tap1, tap1b and ws, and keeps no sel device of its own")
    _, body = select_cells()["sc_select"]
    windows = [line.split() for line in body if line.split()[:1] and instance_model(line) == "sc_sel" and line.startswith("X")]
    assert windows == [["Xwin", "vdd", "vss", "tap1", "tap1b", "ws", "t1b", "a", "rd3", "rd4", "sel", "sb", "sc_sel"]]
    assert not any(line.split()[0] in ("Nsp", "Nsn", "Nbp", "Nap", "Ns1p") for line in body if line.split())
