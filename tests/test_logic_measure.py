"""Logic bench measurement tests"""

import math

import pytest

from logic.tb import measure
from logic.tb.measure import MeasurementFailed

PS = 1e-12


def settling(start, periods, gain=0.09, final=0.0):
    return [final + start * (1 - gain) ** k for k in range(periods)]


def test_lock_time_known_answer():
    lock = [False] * 10 + [True] * 5
    assert measure.lock_time(lock, release=2) == pytest.approx(8 * 4e-9)


def test_lock_time_counts_from_the_release():
    lock = [False] * 30 + [True]
    assert measure.lock_time(lock, release=0) == pytest.approx(30 * 4e-9)
    assert measure.lock_time(lock, release=10) == pytest.approx(20 * 4e-9)


def test_lock_time_never_locked_fails():
    with pytest.raises(MeasurementFailed):
        measure.lock_time([False] * 20, release=2)


@pytest.mark.parametrize("lock, release", [([0, 1, 2], 0), ([False, True], 5), ([False, "x", True], 0)])
def test_lock_time_garbled_fails(lock, release):
    with pytest.raises(MeasurementFailed):
        measure.lock_time(lock, release)


def test_settled_rise_is_not_early():
    error = settling(25 * PS, 300)
    lock = [False] * 150 + [True] * 150
    count, worst = measure.early_locks(lock, error)
    assert count == 0
    assert worst < 0.01 * PS


def test_rise_before_settling_is_early():
    error = settling(25 * PS, 300)
    lock = [False] * 5 + [True] * 295
    count, worst = measure.early_locks(lock, error)
    assert count == 1
    assert worst == pytest.approx(25 * PS * sum(0.91 ** k for k in range(2, 6)) / 4)


def test_jitter_at_a_settled_rise_is_not_early():
    error = [(3 * PS if k % 2 else -3 * PS) for k in range(200)]
    lock = [False] * 101 + [True] * 99
    assert measure.early_locks(lock, error)[0] == 0


def test_final_value_is_the_settled_error_not_zero():
    error = settling(-30 * PS, 300, final=3 * PS)
    lock = [False] * 200 + [True] * 100
    assert measure.early_locks(lock, error) == (0, pytest.approx(0, abs=1e-15))


def test_early_lock_limit_is_2_ps():
    error = [2.5 * PS] * 5 + [0.0] * 100
    assert measure.early_locks([False] * 4 + [True] * 101, error)[0] == 1
    error = [1.5 * PS] * 5 + [0.0] * 100
    assert measure.early_locks([False] * 4 + [True] * 101, error)[0] == 0


def test_worst_early_lock_in_both_orders():
    stretch = [False] * 3 + [True] * 60 + [False]
    small = [12 * PS] * 4 + [0.0] * 60
    large = [36 * PS] * 4 + [0.0] * 60
    lock = stretch + stretch
    assert measure.early_locks(lock, small + large) == (2, pytest.approx(36 * PS))
    assert measure.early_locks(lock, large + small) == (2, pytest.approx(36 * PS))


def test_stretch_ends_at_the_given_period():
    error = settling(25 * PS, 200) + [40 * PS] * 100
    lock = [False] * 150 + [True] * 150
    assert measure.early_locks(lock, error, end=200)[0] == 0
    assert measure.early_locks(lock, error)[0] == 1


def test_periods_without_comparison_are_skipped():
    error = [math.nan] * 10 + settling(10 * PS, 200)
    lock = [False] * 150 + [True] * 60
    assert measure.early_locks(lock, error)[0] == 0


@pytest.mark.parametrize("lock, error", [
    ([False, True], [0.0]),
    ([False, 3], [0.0, 0.0]),
    ([False, True], [0.0, "1e-12"]),
    ([False, True, True], [0.0, math.nan, math.nan]),
])
def test_early_locks_garbled_fails(lock, error):
    with pytest.raises(MeasurementFailed):
        measure.early_locks(lock, error)


def test_gain_from_counts_known_answer():
    assert measure.gain_from_counts(1024.0, 1070.08) == pytest.approx(0.09)
    assert measure.gain_from_counts(100.0, 123.04, periods=32) == pytest.approx(0.09)
    assert measure.gain_from_counts(100.0, 123.04, pulses=8) == pytest.approx(0.09)


def test_gain_from_counts_sign():
    assert measure.gain_from_counts(1070.08, 1024.0) == pytest.approx(-0.09)


def test_gain_from_counts_unwraps():
    assert measure.gain_from_counts(1000, 22, wrap=1024) == pytest.approx(2 * 46 / 1024)
    assert measure.gain_from_counts(22, 1000, wrap=1024) == pytest.approx(-2 * 46 / 1024)


@pytest.mark.parametrize("first, second, periods, pulses", [
    (math.nan, 10.0, 64, 16), (1.0, math.inf, 64, 16), ("12", 40.0, 64, 16), (1.0, 40.0, 0, 16), (1.0, 40.0, 64, 0),
])
def test_gain_from_counts_garbled_fails(first, second, periods, pulses):
    with pytest.raises(MeasurementFailed):
        measure.gain_from_counts(first, second, periods=periods, pulses=pulses)


def test_worst_gain_in_both_orders():
    assert measure.worst_gain_error([0.09, 0.1, 0.07]) == (pytest.approx(2 / 9), 0.07)
    assert measure.worst_gain_error([0.07, 0.1, 0.09]) == (pytest.approx(2 / 9), 0.07)
    assert measure.worst_gain_error([0.11, 0.08]) == (pytest.approx(2 / 9), 0.11)
    assert measure.worst_gain_error([0.08, 0.11]) == (pytest.approx(2 / 9), 0.11)


@pytest.mark.parametrize("gains", [[], [0.09, math.nan], [0.09, None]])
def test_worst_gain_garbled_fails(gains):
    with pytest.raises(MeasurementFailed):
        measure.worst_gain_error(gains)


def test_stale_n_known_answer():
    nsel = [2, 2, 3, 3, 3, 3]
    on = [True, True, True, True, False, True]
    assert measure.stale_n_periods(nsel, on) == [2, 3]


def test_stale_n_change_while_off_is_allowed():
    nsel = [2, 2, 3, 3, 3]
    on = [True, False, False, True, True]
    assert measure.stale_n_periods(nsel, on) == []


def test_stale_n_change_on_the_edge_that_turns_injection_on():
    assert measure.stale_n_periods([2, 2, 0, 0], [False, False, True, True]) == [2, 3]
    assert measure.stale_n_periods([2, 0, 0, 0], [False, False, True, True]) == []


@pytest.mark.parametrize("nsel, on", [([2, 4], [False, False]), ([2, True], [False, False]), ([2, 2], [False]),
                                      ([2, 2], [False, "on"])])
def test_stale_n_garbled_fails(nsel, on):
    with pytest.raises(MeasurementFailed):
        measure.stale_n_periods(nsel, on)


def test_trip_followed_by_a_drop():
    lock = [True] * 10 + [False] * 5
    beyond = [False] * 7 + [True] * 8
    assert measure.trips_while_locked(lock, beyond, limit=4) == [(7, 10)]
    assert measure.trips_while_locked(lock, beyond, limit=2) == [(7, None)]


def test_trip_that_never_drops_lock():
    lock = [True] * 20
    beyond = [False] * 5 + [True] * 15
    assert measure.trips_while_locked(lock, beyond, limit=4) == [(5, None)]


def test_trip_while_unlocked_does_not_count():
    lock = [False] * 10 + [True] * 10
    beyond = [False] * 2 + [True] * 4 + [False] * 14
    assert measure.trips_while_locked(lock, beyond, limit=4) == []


def test_lock_rising_beyond_a_trip_level_is_timed_from_the_rise():
    lock = [False] * 6 + [True] * 3 + [False] * 6
    beyond = [False] * 2 + [True] * 13
    assert measure.trips_while_locked(lock, beyond, limit=4) == [(2, 9)]


def test_two_trips_in_both_orders():
    lock = [True] * 6 + [False] * 4 + [True] * 10
    beyond = [False] * 3 + [True] * 4 + [False] * 6 + [True] * 7
    assert measure.trips_while_locked(lock, beyond, limit=4) == [(3, 6), (13, None)]
    lock = [True] * 10 + [False] * 2 + [True] * 5 + [False] * 3
    beyond = [False] * 3 + [True] * 7 + [False] * 3 + [True] * 7
    assert measure.trips_while_locked(lock, beyond, limit=4) == [(3, None), (13, 17)]


@pytest.mark.parametrize("lock, beyond, limit", [([True], [True, False], 4), ([True, 2], [False, True], 4),
                                                 ([True, True], [False, None], 4), ([True], [True], 0)])
def test_trips_garbled_fails(lock, beyond, limit):
    with pytest.raises(MeasurementFailed):
        measure.trips_while_locked(lock, beyond, limit)
