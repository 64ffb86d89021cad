"""Ring bench figures"""

import importlib.util
from pathlib import Path

import numpy
import pytest

from mdll.measure import MeasurementFailed

SPEC = importlib.util.spec_from_file_location("ring_bench", Path(__file__).resolve().parent.parent / "benches" / "ring.py")
ring = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(ring)

GHZ = 1e9


def test_overlap_of_known_bands():
    print("overlap of three bands, 20 % and 50 % shared")
    ranges = [(4.0 * GHZ, 5.0 * GHZ), (3.8 * GHZ, 4.2 * GHZ), (3.0 * GHZ, 4.0 * GHZ)]
    assert ring.band_overlap(ranges) == pytest.approx(50.0)
    ranges = [(4.0 * GHZ, 5.0 * GHZ), (3.2 * GHZ, 4.2 * GHZ), (3.0 * GHZ, 3.5 * GHZ)]
    assert ring.band_overlap(ranges) == pytest.approx(20.0)


def test_overlap_takes_the_least_in_either_order():
    print("least overlap, worst pair first and last")
    ranges = [(4.0 * GHZ, 5.0 * GHZ), (3.5 * GHZ, 4.5 * GHZ), (3.0 * GHZ, 4.0 * GHZ), (2.5 * GHZ, 3.1 * GHZ)]
    assert ring.band_overlap(ranges) == pytest.approx(100 * 0.1 / 0.6)
    assert ring.band_overlap(ranges[::-1]) == pytest.approx(100 * 0.1 / 0.6)
    ranges = [(3.9 * GHZ, 5.0 * GHZ), (3.0 * GHZ, 4.0 * GHZ), (2.5 * GHZ, 3.5 * GHZ)]
    assert ring.band_overlap(ranges) == pytest.approx(100 * 0.1 / 1.0)
    assert ring.band_overlap(ranges[::-1]) == pytest.approx(100 * 0.1 / 1.0)


def test_overlap_gap_is_negative_and_far_bands_are_left_out():
    print("gap between bands, and a pair outside 3.0 to 4.5 GHz")
    ranges = [(4.0 * GHZ, 5.0 * GHZ), (3.0 * GHZ, 3.5 * GHZ)]
    assert ring.band_overlap(ranges) == pytest.approx(-100.0)
    ranges = [(6.0 * GHZ, 7.0 * GHZ), (5.0 * GHZ, 5.5 * GHZ), (4.0 * GHZ, 5.2 * GHZ)]
    assert ring.band_overlap(ranges) == pytest.approx(100 * 0.2 / 0.5)


def test_overlap_fails_without_bands():
    print("overlap with no usable bands")
    with pytest.raises(MeasurementFailed):
        ring.band_overlap([(4.0 * GHZ, 5.0 * GHZ)])
    with pytest.raises(MeasurementFailed):
        ring.band_overlap([(6.0 * GHZ, 7.0 * GHZ), (5.0 * GHZ, 6.5 * GHZ)])
    with pytest.raises(MeasurementFailed):
        ring.band_overlap([(4.0 * GHZ, 4.0 * GHZ), (3.0 * GHZ, 4.2 * GHZ)])


def test_fine_range_takes_each_side_least():
    print("fine range below and above, worst band in either order")
    below = [3.6 * GHZ, 3.0 * GHZ]
    centre = [4.0 * GHZ, 3.5 * GHZ]
    above = [4.4 * GHZ, 3.8 * GHZ]
    assert ring.fine_range(below, centre, above) == pytest.approx((10.0, 100 * 0.3 / 3.5))
    assert ring.fine_range(below[::-1], centre[::-1], above[::-1]) == pytest.approx((10.0, 100 * 0.3 / 3.5))
    low, high = ring.fine_range([3.2 * GHZ], [4.0 * GHZ], [4.2 * GHZ])
    assert (low, high) == pytest.approx((20.0, 5.0))
    with pytest.raises(MeasurementFailed):
        ring.fine_range([], [], [])
    with pytest.raises(MeasurementFailed):
        ring.fine_range([3.0 * GHZ], [4.0 * GHZ, 4.1 * GHZ], [4.5 * GHZ])


def test_relative_gain_of_known_curves():
    print("relative gain of f = f0 exp(2 v), of a parabola, and of a curve with a kink")
    vctrl = numpy.array([0.15, 0.2, 0.3, 0.35, 0.4, 0.5, 0.55])
    gains = ring.relative_gains(vctrl, 4 * GHZ * numpy.exp(2 * vctrl), (0.2, 0.35, 0.5))
    assert gains == pytest.approx([2.0, 2.0, 2.0], rel=1e-2)
    assert ring.gain_ratio(gains) == pytest.approx(1.0, abs=2e-2)
    gains = ring.relative_gains(vctrl, 4 * GHZ * (1 + vctrl + 2 * vctrl ** 2), (0.2, 0.5))
    expected = [(1 + 4 * v) / (1 + v + 2 * v ** 2) for v in (0.2, 0.5)]
    assert gains == pytest.approx(expected, rel=1e-9)
    assert ring.gain_ratio(gains) == pytest.approx(max(expected) / min(expected))
    assert ring.gain_ratio(gains[::-1]) == pytest.approx(max(expected) / min(expected))
    # slope 1 GHz/V below 0.3 V and 8 GHz/V above, so the gain at 0.2 V stays that of the straight part
    kinked = numpy.where(vctrl < 0.3, 3 + (vctrl - 0.3), 3 + 8 * (vctrl - 0.3)) * GHZ
    gains = ring.relative_gains(vctrl, kinked, (0.2, 0.5))
    assert gains == pytest.approx([1 / 2.9, 8 / 4.6])


def test_relative_gain_fails_on_bad_samples():
    print("relative gain with too few samples, a falling curve, or no sample at the point")
    with pytest.raises(MeasurementFailed):
        ring.relative_gains([0.2, 0.3], [1.0, 2.0], (0.2,))
    with pytest.raises(MeasurementFailed):
        ring.relative_gains([0.2, 0.3, 0.4], [1.0, 2.0, 3.0], (0.25,))
    with pytest.raises(MeasurementFailed):
        ring.gain_ratio([1.0, -0.5])


def test_drift_margin_inside_and_beyond():
    print("drift margin on a straight tuning line")
    vctrl = numpy.linspace(0.2, 0.5, 5)
    frequency = (3.5 + 2.0 * (vctrl - 0.2)) * GHZ
    # 4 GHz at 0.45 V, 0.05 V inside the upper end of a 0.3 V span
    assert ring.drift_margin(vctrl, frequency, 4.0 * GHZ, 0.2, 0.5) == pytest.approx(100 * 0.05 / 0.3)
    # 3.6 GHz at 0.25 V, near the lower end
    assert ring.drift_margin(vctrl, frequency, 3.6 * GHZ, 0.2, 0.5) == pytest.approx(100 * 0.05 / 0.3)
    # 4.3 GHz needs 0.6 V, 0.1 V beyond the range
    assert ring.drift_margin(vctrl, frequency, 4.3 * GHZ, 0.2, 0.5) == pytest.approx(-100 * 0.1 / 0.3)
    # 3.3 GHz needs 0.1 V, 0.1 V below it
    assert ring.drift_margin(vctrl, frequency, 3.3 * GHZ, 0.2, 0.5) == pytest.approx(-100 * 0.1 / 0.3)


def test_drift_margin_fails_on_a_falling_curve():
    print("drift margin with frequency falling with vctrl")
    with pytest.raises(MeasurementFailed):
        ring.drift_margin([0.2, 0.3, 0.4], [4.2 * GHZ, 4.0 * GHZ, 3.8 * GHZ], 4.0 * GHZ, 0.2, 0.4)
    with pytest.raises(MeasurementFailed):
        ring.drift_margin([0.2], [4.0 * GHZ], 4.0 * GHZ, 0.2, 0.4)


def test_meets_target_range():
    print("bands meeting 3.0 to 4.5 GHz")
    assert ring.meets(2.5 * GHZ, 3.1 * GHZ)
    assert ring.meets(4.6 * GHZ, 4.4 * GHZ)
    assert not ring.meets(4.6 * GHZ, 5.0 * GHZ)
    assert not ring.meets(2.0 * GHZ, 2.9 * GHZ)


def test_deck_holds_every_run():
    print("bench deck with two runs at the other temperature")
    text = ring.deck("header.spice", "netlist.spice", 0.7, [(5, 0.35, 2e-9, 2e-12), (63, 0.15, 3e-9, 3e-12)], "sweep", temp=-40)
    assert text.startswith("* ")
    assert "option temp=-40" in text
    assert text.count("tran ") == 2 and text.count("wrdata sweep") == 2
    # band 5 closes b0 and b2
    first = text.split("tran ")[0]
    assert "alter vb0 dc = 0.7" in first and "alter vb1 dc = 0\n" in first and "alter vb2 dc = 0.7" in first
    assert "alter vb5 dc = 0.7" in text.split("tran ")[1]
