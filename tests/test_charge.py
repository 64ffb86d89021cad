"""Comparison charge bench measurements"""

import numpy
import pytest

from benches import charge
from mdll.measure import MeasurementFailed

VDD = 0.7


def pulse_wave(starts, widths, edge=10e-12, high=True, step=0.1e-12, stop=1e-9):
    """A sampled pulse train from the bench's own trapezoid points."""
    points = charge.trapezoid(starts, widths, edge, VDD, high)
    time = numpy.arange(0.0, stop, step)
    return time, numpy.interp(time, [t for t, _ in points], [v for _, v in points])


def test_widths_known_answer():
    print("pulses of 17 and 40 ps from 0.1 and 0.5 ns")
    time, wave = pulse_wave([0.1e-9, 0.5e-9], [17e-12, 40e-12])
    opens, found = charge.widths(time, wave, VDD / 2, True, [0.0, 0.4e-9], [0.4e-9, 0.8e-9], "test")
    assert found == pytest.approx([17e-12, 40e-12], abs=0.05e-12)
    assert opens == pytest.approx([0.1e-9, 0.5e-9], abs=0.05e-12)


def test_widths_of_a_low_going_pulse():
    print("a complement pulse of 25 ps, taken from its fall")
    time, wave = pulse_wave([0.2e-9], [25e-12], high=False)
    _, found = charge.widths(time, wave, VDD / 2, False, [0.0], [0.5e-9], "test")
    assert found == pytest.approx([25e-12], abs=0.05e-12)
    print("the same pulse read as a rising one must fail")
    with pytest.raises(MeasurementFailed):
        charge.widths(time, wave, VDD / 2, True, [0.0], [0.5e-9], "test")


def test_widths_fail_on_a_missing_or_second_pulse():
    print("a span without its pulse, and a span holding two pulses")
    time, wave = pulse_wave([0.1e-9, 0.2e-9], [20e-12, 20e-12])
    with pytest.raises(MeasurementFailed):
        charge.widths(time, wave, VDD / 2, True, [0.0, 0.5e-9], [0.4e-9, 0.9e-9], "test")
    with pytest.raises(MeasurementFailed):
        charge.widths(time, wave, VDD / 2, True, [0.0], [0.4e-9], "test")


def test_slope_in_both_orders_and_its_sign():
    print("charge rising by 6 aC a ps, from either end of the pair")
    values, skews = numpy.array([-30e-18, 30e-18]), numpy.array([-5.0, 5.0])
    assert charge.slope(values, skews, (0, 1)) == pytest.approx(6e-18)
    assert charge.slope(values, skews, (1, 0)) == pytest.approx(6e-18)
    assert charge.slope(values[::-1], skews, (0, 1)) == pytest.approx(-6e-18)
    with pytest.raises(MeasurementFailed):
        charge.slope(values, numpy.array([5.0, 5.0]), (0, 1))


def test_edge_time_known_answer():
    print("a 10 ps rail-to-rail edge reads 10 ps, a 20 ps edge 20 ps")
    for edge in (10e-12, 20e-12):
        time, wave = pulse_wave([0.1e-9, 0.5e-9], [40e-12, 40e-12], edge=edge)
        assert charge.edge_time(time, wave, VDD, [0.0, 0.4e-9], [0.4e-9, 0.8e-9], "test") == pytest.approx(edge, rel=0.01)


def test_trapezoid_refuses_a_pulse_shorter_than_its_edge():
    print("a 4 ps pulse with a 10 ps edge")
    with pytest.raises(MeasurementFailed):
        charge.trapezoid([0.1e-9], [4e-12], 10e-12, VDD, True)


def test_recorded_drives_hold_idle_levels_between_spans():
    print("a recorded up pulse is kept inside its span and idle outside")
    time, wave = pulse_wave([0.1e-9], [20e-12])
    drives = charge.recorded_drives(time, [wave, VDD - wave, wave * 0, VDD - wave * 0], [0.05e-9], [0.3e-9], VDD)
    up = dict(drives["up"])
    assert max(value for moment, value in drives["up"] if 0.05e-9 < moment < 0.3e-9) == pytest.approx(VDD)
    assert up[0.05e-9] == 0.0 and up[0.3e-9] == 0.0
    assert all(value == pytest.approx(VDD) for _, value in drives["dnb"])


def test_charges_from_levels():
    print("vctrl steps of +1 mV and -2 mV on 1 pF")
    assert charge.charges_of(numpy.array([0.35, 0.351, 0.349]), 1e-12) == pytest.approx([1e-15, -2e-15])
