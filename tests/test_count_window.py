"""Count window measurements"""

import json
import math

import numpy
import pytest

from benches import count_window
from mdll.measure import MeasurementFailed

VDD = 0.7
WINDOW = 256e-9


def levels(value, vdd=VDD):
    return [vdd if value >> bit & 1 else 0.0 for bit in range(10)]


def waves_holding(value, vdd=VDD, stop=10e-9):
    time = numpy.linspace(0.0, stop, 11)
    waves = {"time": time}
    for bit, level in enumerate(levels(value, vdd)):
        waves[f"v(count{bit})"] = numpy.full_like(time, level)
    return waves


def test_count_against_the_ring_known_answer():
    print("4.0105 GHz over 256 ns is 1026.688 counts, 2.688 after the wrap")
    expected = count_window.expected_count(4.0105e9, WINDOW)
    assert expected == pytest.approx(2.688)
    assert count_window.difference(3, expected) == pytest.approx(0.312)
    assert count_window.difference(2, expected) == pytest.approx(-0.688)
    assert count_window.difference(4, expected) == pytest.approx(1.312)
    print("3.71 GHz over 256 ns is 949.76 counts, no wrap")
    assert count_window.expected_count(3.71e9, WINDOW) == pytest.approx(949.76)


def test_count_wraps_at_1024():
    print("counts on either side of the wrap are a small difference apart, not 1023")
    assert count_window.difference(0, 1023.6) == pytest.approx(0.4)
    assert count_window.difference(1023, 0.3) == pytest.approx(-1.3)
    assert count_window.difference(1, 1023.9) == pytest.approx(1.1)
    assert count_window.difference(512, 0.0) == pytest.approx(-512.0)
    assert count_window.expected_count(4e9, WINDOW) == pytest.approx(0.0, abs=1e-6)


def test_judge_passes_within_one_count_only():
    print("a count within one passes, one beyond fails, across the wrap as well")
    found = {"count": 0, "count_at_end": 0, "expected": 1023.6, "msel_max_mv": 1.0}
    assert count_window.judge(found | {"difference": count_window.difference(0, 1023.6)}, VDD) == []
    assert count_window.judge(found | {"count": 1023, "count_at_end": 1023,
                                       "difference": count_window.difference(1023, 1023.6)}, VDD) == []
    assert count_window.judge(found | {"count": 1022, "count_at_end": 1022,
                                       "difference": count_window.difference(1022, 1023.6)}, VDD)
    missed = count_window.judge(found | {"count": 2, "count_at_end": 2, "difference": count_window.difference(2, 1023.6)}, VDD)
    assert len(missed) == 1 and "off by +2.400" in missed[0]


def test_judge_fails_on_msel_and_a_moving_count():
    print("msel above vdd/2 in the window, or a count that moves after the read, fails")
    found = {"count": 5, "count_at_end": 5, "expected": 5.2, "difference": -0.2, "msel_max_mv": 1.0}
    assert count_window.judge(found | {"msel_max_mv": 420.0}, VDD)
    assert count_window.judge(found | {"count_at_end": 6}, VDD)


@pytest.mark.parametrize("missing", ["count", "difference", "msel_max_mv"])
def test_judge_fails_on_a_missing_figure(missing):
    print(f"no {missing}: must fail")
    found = {"count": 5, "count_at_end": 5, "expected": 5.2, "difference": -0.2, "msel_max_mv": 1.0}
    del found[missing]
    assert count_window.judge(found, VDD) == [f"no figure {missing}"]
    assert count_window.judge(found | {missing: math.nan}, VDD)
    assert count_window.judge(found | {missing: "5"}, VDD)


def test_count_from_the_bits():
    print("bits at the rails, least significant first")
    assert count_window.count_value(levels(0), VDD) == 0
    assert count_window.count_value(levels(1020), VDD) == 1020
    assert count_window.count_value(levels(1023), VDD) == 1023
    assert count_window.read_count(waves_holding(517), 5e-9, VDD) == 517


@pytest.mark.parametrize("bits", [
    levels(5)[:9],
    levels(5) + [0.0],
    [0.35] + levels(5)[1:],
    levels(5)[:3] + [math.nan] + levels(5)[4:],
    [],
])
def test_garbled_count_fails(bits):
    print(f"bits {bits}: must fail")
    with pytest.raises(MeasurementFailed):
        count_window.count_value(bits, VDD)


def test_missing_count_fails():
    print("a run without count7, or a read past its end, must fail")
    waves = waves_holding(300)
    del waves["v(count7)"]
    with pytest.raises(MeasurementFailed):
        count_window.read_count(waves, 5e-9, VDD)
    with pytest.raises(MeasurementFailed):
        count_window.read_count(waves_holding(300), 11e-9, VDD)


@pytest.mark.parametrize("count", [1024, -1, 3.0, True, None])
def test_difference_takes_only_a_ten_bit_count(count):
    print(f"count {count!r}: must fail")
    with pytest.raises(MeasurementFailed):
        count_window.difference(count, 3.0)


@pytest.mark.parametrize("frequency", [0.0, -4e9, math.nan, math.inf])
def test_expected_count_needs_a_frequency(frequency):
    print(f"frequency {frequency}: must fail")
    with pytest.raises(MeasurementFailed):
        count_window.expected_count(frequency, WINDOW)


def test_table_marks_a_missing_or_unread_result_failed(tmp_path):
    print("tt met, ss unreadable, ff never written: the table holds all three and the check fails")
    page = tmp_path / "page.md"
    page.write_text("# Page\n\nText.\n\n## Results\n\nold table\n\n## Next\n\nKept.\n")
    met = {"corner": "tt", "vdd": VDD, "band": 14, "ring_ghz": 3.9865, "expected": 1020.54, "count": 1021, "count_at_end": 1021,
           "difference": 0.46, "msel_max_mv": 2.0, "cpu_min": 25.0, "deck": "build/count_window/tt/window/run.sp", "commit": "abc1234",
           "step_ps": 5.0, "gated_edges": 1021, "run_ghz": 3.988}
    (tmp_path / "tt").mkdir()
    (tmp_path / "tt" / "result.json").write_text(json.dumps(met))
    (tmp_path / "ss").mkdir()
    (tmp_path / "ss" / "result.json").write_text("{\"corner\": ")
    assert count_window.tabulate(page, [tmp_path / "tt", tmp_path / "ss", tmp_path / "ff"]) == 1
    text = page.read_text()
    assert "old table" not in text and "## Next\n\nKept.\n" in text
    rows = [line for line in text.splitlines() if line.startswith("| tt") or line.startswith("| ss") or line.startswith("| ff")]
    assert len(rows) == 3
    assert "| met |" in rows[0] and "tt, schematic, 5.0 ps step limit, commit abc1234" in rows[0]
    assert "failed: no result read" in rows[1] and "failed: no result read" in rows[2]


def test_table_passes_only_when_every_corner_met(tmp_path):
    print("one corner met: the check passes")
    page = tmp_path / "page.md"
    page.write_text("## Results\n")
    (tmp_path / "tt").mkdir()
    (tmp_path / "tt" / "result.json").write_text(json.dumps(
        {"corner": "tt", "vdd": VDD, "count": 3, "count_at_end": 3, "expected": 2.7, "difference": 0.3, "msel_max_mv": 1.0}))
    assert count_window.tabulate(page, [tmp_path / "tt"]) == 0
    (tmp_path / "tt" / "result.json").write_text(json.dumps({"corner": "tt", "failed": "timestep too small"}))
    assert count_window.tabulate(page, [tmp_path / "tt"]) == 1
    assert "failed: timestep too small" in page.read_text()
