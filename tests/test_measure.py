"""Measurement tests"""

import math
from pathlib import Path

import numpy
import pytest

from mdll.measure import (MeasurementFailed, count_errors, crossings, frequency, held_pulses, injected_error, mean_power,
                          phase_errors, sel_margin, settled, sidebands, skew_at_zero, spur_dbc, stall, window_errors)

CASES = Path(__file__).resolve().parent / "cases"
F_OUT = 4e9
F_REF = 250e6
PS = 1e-12


def sine(freq, cycles, points, phase=0.0):
    time = numpy.arange(cycles * points + 1) / (freq * points)
    return time, numpy.sin(2 * numpy.pi * freq * time + phase)


def read_case(name):
    rows = {}
    for line in (CASES / name).read_text().splitlines():
        if line.strip() and not line.startswith("#"):
            key, *values = line.split()
            rows[key] = numpy.array([float(value) for value in values])
    return rows


def modulated_edges(tones, count, offset=0.0):
    """Edges of a clock at F_OUT whose phase lags by 2 pi F_OUT e(t), e a sum of (amplitude, frequency, phase)."""
    base = (numpy.arange(-2, count + 2) + offset) / F_OUT
    times = base.copy()
    for _ in range(10):
        times = base + sum(amplitude * numpy.sin(2 * numpy.pi * freq * times + phase) for amplitude, freq, phase in tones)
    return times


def square_spectrum(rising, falling, length, samples):
    """FFT magnitudes of a 0/1 square wave, each sample the share of its interval spent high."""
    breaks = numpy.ravel(numpy.column_stack([rising, falling]))
    high = numpy.concatenate([[0.0], numpy.cumsum(numpy.diff(breaks) * (numpy.arange(len(breaks) - 1) % 2 == 0))])
    bounds = numpy.linspace(0.0, length, samples + 1)
    wave = numpy.diff(numpy.interp(bounds, breaks, high)) / (length / samples)
    return numpy.abs(numpy.fft.rfft(wave))


# crossings and frequency

def test_frequency_of_sine():
    time, value = sine(F_OUT, 20, 50, phase=0.4)
    assert frequency(time, value, 0.0) == pytest.approx(F_OUT, rel=1e-3)


def test_frequency_halved_sine():
    time, value = sine(F_OUT / 2, 20, 50)
    assert frequency(time, value, 0.0) == pytest.approx(F_OUT / 2, rel=1e-3)


def test_rise_and_fall_half_a_period_apart():
    time, value = sine(F_OUT, 10, 50, phase=0.4)
    rise = crossings(time, value, 0.0, "rise")
    fall = crossings(time, value, 0.0, "fall")
    both = crossings(time, value, 0.0, "both")
    assert len(both) == len(rise) + len(fall)
    # sin(x + 0.4) rises through zero at x = 2 pi - 0.4 and falls at pi - 0.4
    assert rise[0] == pytest.approx((2 * math.pi - 0.4) / (2 * math.pi * F_OUT), abs=0.05 * PS)
    assert fall[0] == pytest.approx((math.pi - 0.4) / (2 * math.pi * F_OUT), abs=0.05 * PS)
    assert numpy.allclose(rise[:5] - fall[:5], 0.5 / F_OUT, atol=0.05 * PS)


def test_crossing_interpolated_at_level():
    assert crossings([0.0, 1.0, 2.0], [0.0, 0.2, 1.0], 0.6) == pytest.approx([1.5])
    assert crossings([0.0, 1.0, 2.0], [1.0, 0.2, 0.0], 0.6, "fall") == pytest.approx([0.5])
    assert len(crossings([0.0, 1.0, 2.0], [1.0, 0.2, 0.0], 0.6, "rise")) == 0


def test_frequency_needs_enough_edges():
    time, value = sine(F_OUT, 6, 50, phase=0.4)
    with pytest.raises(MeasurementFailed):
        frequency(time, value, 0.0)


@pytest.mark.parametrize("time, value, edge", [
    ([0.0, 1.0, 2.0], [0.0, 1.0], "rise"),
    ([0.0, 1.0, 2.0], [0.0, numpy.nan, 1.0], "rise"),
    ([0.0, 2.0, 1.0], [0.0, 1.0, 0.0], "rise"),
    ([0.0], [0.0], "rise"),
    ([0.0, 1.0], [0.0, 1.0], "up"),
])
def test_crossings_garbled(time, value, edge):
    with pytest.raises(MeasurementFailed):
        crossings(time, value, 0.5, edge)


# skew_at_zero

def test_skew_at_zero_interpolates():
    skews = numpy.array([-4.0, -2.0, 0.0, 2.0, 4.0]) * PS
    assert skew_at_zero(skews, [-5e-15, -3e-15, -1e-15, 1e-15, 3e-15]) == pytest.approx(1.0 * PS, abs=1e-6 * PS)
    assert skew_at_zero(skews, [-5e-15, -3e-15, -1e-15, 3e-15, 5e-15]) == pytest.approx(0.5 * PS, abs=1e-6 * PS)


def test_skew_at_zero_either_slope():
    skews = numpy.array([-4.0, -2.0, 0.0, 2.0, 4.0]) * PS
    rising = 1e-15 * (skews / PS + 1.5)
    assert skew_at_zero(skews, rising) == pytest.approx(-1.5 * PS, abs=1e-6 * PS)
    assert skew_at_zero(skews, -rising) == pytest.approx(-1.5 * PS, abs=1e-6 * PS)


def test_skew_at_zero_exact_zero_point():
    assert skew_at_zero([0.0, 1.0, 2.0, 3.0], [-2.0, 0.0, 1.0, 4.0]) == pytest.approx(1.0)


@pytest.mark.parametrize("skews, charges", [
    ([0.0, 1.0, 2.0], [1.0, 2.0, 3.0]),
    ([0.0, 1.0, 2.0], [-1.0, 1.0, -1.0]),
    ([0.0, 1.0, 2.0], [-1.0, 1.0]),
    ([0.0], [1.0]),
    ([0.0, 1.0, 2.0], [-1.0, numpy.nan, 1.0]),
    ([0.0, 2.0, 1.0], [-1.0, 1.0, 2.0]),
    ([0.0, 1.0, 2.0, 3.0], [-1.0, 0.0, 0.0, 1.0]),
    (None, [1.0, -1.0]),
    ([], []),
])
def test_skew_at_zero_garbled(skews, charges):
    with pytest.raises(MeasurementFailed):
        skew_at_zero(skews, charges)


# spur_dbc

def test_spur_matches_square_wave_spectrum():
    periods, per_cycle = 8, 512
    cycles = 16 * periods
    tones = [(2.0 * PS, F_REF, 0.3), (0.7 * PS, 3 * F_REF, 1.1)]
    rising = modulated_edges(tones, cycles)
    falling = modulated_edges(tones, cycles, offset=0.5)
    magnitude = square_spectrum(rising, falling, cycles / F_OUT, cycles * per_cycle)
    carrier = cycles
    found = sidebands(rising[2:2 + cycles + 5], F_REF)
    assert len(found) == 8
    for order in (1, 3):
        for side in (-1, 1):
            direct = 20 * numpy.log10(magnitude[carrier + side * order * periods] / magnitude[carrier])
            assert found[order - 1] == pytest.approx(direct, abs=0.05)
    assert spur_dbc(rising[2:2 + cycles + 5], F_REF) == pytest.approx(20 * math.log10(math.pi * F_OUT * 2.0 * PS), abs=0.02)
    assert found[1] < -70 and found[3] < -70


def test_spur_of_sawtooth_budget():
    # A ring 4.4 ps slow over 16 edges, reset at every reference edge
    index = numpy.arange(16 * 10 + 1)
    edges = index / F_OUT + (index % 16) * (4.4 * PS / 16)
    expected = 20 * math.log10(math.pi * F_OUT * 4.4 * PS / (16 * math.sin(math.pi / 16)))
    assert spur_dbc(edges, F_REF) == pytest.approx(expected, abs=0.01)
    assert spur_dbc(edges, F_REF) == pytest.approx(-35.1, abs=0.1)
    assert spur_dbc(edges, F_REF, F_OUT) == pytest.approx(expected, abs=0.01)


@pytest.mark.parametrize("first, last", [(2.0 * PS, 0.5 * PS), (0.5 * PS, 2.0 * PS)])
def test_spur_picks_largest_sideband(first, last):
    index = numpy.arange(16 * 4 + 1)
    edges = index / F_OUT + first * numpy.sin(2 * numpy.pi * index / 16) + last * numpy.cos(numpy.pi * index)
    found = sidebands(edges, F_REF)
    assert found[0] == pytest.approx(20 * math.log10(math.pi * F_OUT * first), abs=0.01)
    assert found[7] == pytest.approx(20 * math.log10(math.pi * F_OUT * last), abs=0.01)
    assert spur_dbc(edges, F_REF) == pytest.approx(20 * math.log10(math.pi * F_OUT * 2.0 * PS), abs=0.01)


def test_spur_from_two_reference_periods():
    index = numpy.arange(16 * 2 + 1)
    edges = index / F_OUT + 1.0 * PS * numpy.sin(2 * numpy.pi * index / 16)
    assert spur_dbc(edges, F_REF) == pytest.approx(20 * math.log10(math.pi * F_OUT * 1.0 * PS), abs=0.01)
    with pytest.raises(MeasurementFailed):
        spur_dbc(edges[:-1], F_REF)


def test_spur_of_clean_clock_is_low_and_finite():
    edges = 3e-9 + numpy.arange(16 * 3 + 1) / F_OUT
    assert -400 < spur_dbc(edges, F_REF) < -150


@pytest.mark.parametrize("edges, f_out", [
    (numpy.arange(20) / F_OUT, None),
    (numpy.arange(65)[::-1] / F_OUT, None),
    (numpy.r_[numpy.arange(40), 39, numpy.arange(41, 65)] / F_OUT, None),
    (numpy.where(numpy.arange(65) == 9, numpy.nan, numpy.arange(65) / F_OUT), None),
    (numpy.arange(65) / F_OUT, 2 * F_OUT),
    (numpy.arange(65) / F_OUT, -F_OUT),
    (numpy.arange(65) / (1.5 * F_REF), None),
    ([], None),
    (None, None),
])
def test_spur_garbled(edges, f_out):
    with pytest.raises(MeasurementFailed):
        spur_dbc(edges, F_REF, f_out)


# phase_errors and count_errors

def mdll_edges(errors, n=16, delay=40 * PS):
    """Reference edges and ring edges whose nth edge of period k lands errors[k] after reference edge k + 1."""
    ref = numpy.arange(len(errors) + 1) / F_REF
    out = [ref[0] + delay]
    for k, error in enumerate(errors):
        step = (ref[k + 1] + delay + error - out[-1]) / n
        out.extend(out[-1] + step * numpy.arange(1, n + 1))
    return ref, numpy.array(out)


def test_phase_errors_follow_the_nth_edge():
    errors = 10 * PS * 0.8 ** numpy.arange(12) + 1 * PS
    ref, out = mdll_edges(errors)
    assert phase_errors(ref, out, 16) == pytest.approx(errors + 40 * PS, abs=1e-3 * PS)
    late = phase_errors(ref, out, 16) - 40 * PS
    assert late[0] > 0 and late[0] == pytest.approx(11 * PS, abs=1e-3 * PS)


def test_phase_errors_early_ring():
    errors = numpy.full(6, -5 * PS)
    ref, out = mdll_edges(errors, delay=-5 * PS)
    assert phase_errors(ref, out, 16) == pytest.approx(errors - 5 * PS, abs=1e-3 * PS)


def test_phase_errors_wrong_count_shifts():
    ref, out = mdll_edges(numpy.zeros(6))
    assert numpy.all(numpy.abs(phase_errors(ref, out, 15) - 40 * PS) > 200 * PS)


def test_phase_errors_stop_where_output_ends():
    errors = numpy.full(8, 3 * PS)
    ref, out = mdll_edges(errors)
    assert len(phase_errors(ref, out[:16 * 5 + 1], 16)) == 5


def test_case_file_counts():
    case = read_case("count_n4.txt")
    assert count_errors(case["ref"], case["out"], 4) == 2
    assert count_errors(case["ref"], case["out"], 5) == 4
    assert phase_errors(case["ref"], case["out"], 4) == pytest.approx([10, 10, 260, 260, 10])


def test_count_errors_clean_and_boundary():
    ref, out = mdll_edges(numpy.zeros(10))
    assert count_errors(ref, out, 16) == 0
    assert count_errors(ref, out, 8) == 10
    # an edge exactly on a reference edge starts that period
    assert count_errors([0.0, 4.0, 8.0], [0.0, 1.0, 2.0, 3.0, 4.0, 5.0, 6.0, 7.0], 4) == 0
    assert count_errors([0.0, 4.0, 8.0], [1.0, 2.0, 3.0, 4.0, 5.0, 6.0, 7.0, 8.0], 4) == 1


@pytest.mark.parametrize("ref, out, n", [
    ([0.0], [0.0, 1.0], 1),
    ([0.0, 4.0], [], 4),
    ([0.0, 4.0, 2.0], [0.0, 1.0, 2.0], 1),
    ([0.0, 4.0], [0.0, numpy.nan, 2.0], 1),
    ([0.0, 4.0], [0.0, 1.0, 1.0], 1),
    ([0.0, 4.0], [0.0, 1.0, 2.0], 0),
    ([0.0, 4.0], [0.0, 1.0, 2.0], 1.5),
    (None, [0.0, 1.0], 1),
])
def test_counts_garbled(ref, out, n):
    with pytest.raises(MeasurementFailed):
        count_errors(ref, out, n)
    with pytest.raises(MeasurementFailed):
        phase_errors(ref, out, n)


def test_phase_errors_need_an_aligned_edge():
    ref, out = mdll_edges(numpy.zeros(6))
    with pytest.raises(MeasurementFailed):
        phase_errors(ref, out[20:], 16)
    with pytest.raises(MeasurementFailed):
        phase_errors(ref, out[:10], 16)


# sel_margin

def mux_inputs(periods=4, ring=250 * PS):
    """Transitions at the mux inputs: the ring input at 4d and 9d of each period, the reference at 9d."""
    step = ring / 10
    start = numpy.arange(periods) * ring
    ring_input = numpy.sort(numpy.concatenate([start + 4 * step, start + 9 * step]))
    reference = numpy.array([9 * step, 9 * step + 2e-9])
    return ring_input, reference


def test_sel_margin_quarter_period():
    ring_input, reference = mux_inputs()
    step = 25 * PS
    assert sel_margin([6.5 * step, 11.5 * step], [ring_input, reference], 250 * PS) == pytest.approx(25.0)
    merged = numpy.concatenate([reference, ring_input])
    assert sel_margin([6.5 * step, 11.5 * step], merged, 250 * PS) == pytest.approx(25.0)
    assert sel_margin([6.5 * step, 11.5 * step], numpy.sort(merged), 250 * PS) == pytest.approx(25.0)


@pytest.mark.parametrize("select, expected", [((6.0, 11.5), 20.0), ((6.5, 11.0), 20.0), ((4.5, 11.5), 5.0), ((6.5, 13.5), 5.0)])
def test_sel_margin_least_of_both_edges(select, expected):
    ring_input, reference = mux_inputs()
    edges = numpy.array(select) * 25 * PS
    assert sel_margin(edges, [ring_input, reference], 250 * PS) == pytest.approx(expected)
    assert sel_margin(edges, [reference, ring_input], 250 * PS) == pytest.approx(expected)


@pytest.mark.parametrize("closer", ["first input", "last input"])
def test_sel_margin_either_input(closer):
    ring_input, reference = mux_inputs()
    step = 25 * PS
    if closer == "first input":
        ring_input = numpy.sort(numpy.r_[ring_input, 7.0 * step])
    else:
        reference = numpy.sort(numpy.r_[reference, 12.5 * step])
    expected = 5.0 if closer == "first input" else 10.0
    assert sel_margin([6.5 * step, 11.5 * step], [ring_input, reference], 250 * PS) == pytest.approx(expected)


@pytest.mark.parametrize("select, inputs, period", [
    ([], [1.0, 2.0], 1.0),
    ([1.0], [], 1.0),
    ([1.0], [[]], 1.0),
    ([1.0, numpy.nan], [1.0, 2.0], 1.0),
    ([2.0, 1.0], [1.0, 2.0], 1.0),
    ([1.0], [[3.0, 2.0], [1.0]], 1.0),
    ([1.0], [1.5, 2.0], 0.0),
    ([1.0], [1.5, numpy.nan], 1.0),
    (None, [1.0], 1.0),
])
def test_sel_margin_garbled(select, inputs, period):
    with pytest.raises(MeasurementFailed):
        sel_margin(select, inputs, period)


# settled

def test_settled_decay():
    errors = 10 * PS * 0.8 ** numpy.arange(100) + 1 * PS
    done, final = settled(errors, 2 * PS, 20)
    assert done and final == pytest.approx(1 * PS, abs=1e-3 * PS)
    done, final = settled(-errors, 2 * PS, 20)
    assert done and final == pytest.approx(-1 * PS, abs=1e-3 * PS)
    assert not settled(errors[:20], 2 * PS, 20)[0]


@pytest.mark.parametrize("where", [0, -1])
def test_settled_outlier_either_end(where):
    errors = numpy.full(40, 1 * PS)
    errors[-20:][where] += 2.2 * PS
    done, final = settled(errors, 2 * PS, 20)
    assert not done and final == pytest.approx(1.11 * PS, abs=1e-6 * PS)
    errors[-20:][where] = 1 * PS + 2.0 * PS
    assert settled(errors, 2 * PS, 20)[0]


@pytest.mark.parametrize("errors, tolerance, count", [
    ([1.0] * 10, 0.1, 20),
    ([], 0.1, 1),
    ([1.0, numpy.nan, 1.0], 0.1, 2),
    ([1.0] * 10, -0.1, 5),
    ([1.0] * 10, 0.1, 0),
    (None, 0.1, 1),
])
def test_settled_garbled(errors, tolerance, count):
    with pytest.raises(MeasurementFailed):
        settled(errors, tolerance, count)


# stall

def test_stall_gaps():
    period = 250 * PS
    edges = numpy.arange(40) * period
    assert not stall(edges, period)
    assert stall(numpy.r_[edges[:10], edges[13:]], period)
    assert not stall(numpy.r_[edges[:10], edges[11:]], period)
    assert stall(numpy.r_[edges[:10], edges[11:]], period, limit=1.5)
    assert stall(edges, period / 1.99) is False
    assert stall(edges, period / 2.01) is True


@pytest.mark.parametrize("cut", ["first", "last"])
def test_stall_gap_at_either_end(cut):
    period = 250 * PS
    edges = numpy.arange(40) * period
    edges = numpy.r_[edges[0], edges[4:]] if cut == "first" else numpy.r_[edges[:-4], edges[-1]]
    assert stall(edges, period)


def test_stall_clock_stopped_for_good():
    period = 250 * PS
    edges = numpy.arange(20) * period
    assert not stall(edges, period)
    assert stall(edges, period, stop=30 * period)
    assert not stall(edges, period, stop=20 * period)
    assert stall(edges, period, start=-3 * period)
    assert stall(edges, period, start=25 * period, stop=30 * period)


@pytest.mark.parametrize("edges, period, keywords", [
    ([1.0], 1.0, {}),
    ([], 1.0, {"stop": 2.0}),
    ([1.0, 2.0, 2.0], 1.0, {}),
    ([1.0, numpy.nan, 3.0], 1.0, {}),
    ([1.0, 2.0], 0.0, {}),
    ([1.0, 2.0], 1.0, {"start": 3.0, "stop": 2.0}),
    (None, 1.0, {}),
])
def test_stall_garbled(edges, period, keywords):
    with pytest.raises(MeasurementFailed):
        stall(edges, period, **keywords)


# mean_power

def test_mean_power_of_drawn_current():
    time = numpy.linspace(0, 10e-9, 4001)
    current = -2e-3 + 1e-3 * numpy.sin(2 * numpy.pi * F_OUT * time)
    assert mean_power(time, current, 0.7, 1e-9, 9e-9) == pytest.approx(1.4e-3, rel=1e-4)


def test_mean_power_takes_returned_charge_off():
    # the current reverses for part of each cycle, so the mean of its magnitude would read about 2.5 times high
    time = numpy.linspace(0, 10e-9, 4001)
    current = -1e-3 + 3e-3 * numpy.sin(2 * numpy.pi * F_OUT * time)
    assert mean_power(time, current, 0.7, 1e-9, 9e-9) == pytest.approx(0.7e-3, rel=1e-3)


def test_mean_power_window_between_samples():
    time = numpy.linspace(0, 10e-9, 11)
    current = -1e-3 * time / 1e-9
    assert mean_power(time, current, 0.5, 2.5e-9, 4.5e-9) == pytest.approx(0.5 * 3.5e-3)
    assert mean_power(time, current, 0.5, 6.5e-9, 8.5e-9) == pytest.approx(0.5 * 7.5e-3)


def test_mean_power_uneven_steps():
    # fine steps where the current is high, as a simulator takes them on edges
    time = numpy.r_[numpy.linspace(0, 1e-9, 101), numpy.linspace(1.1e-9, 4e-9, 30)]
    current = numpy.where(time <= 1e-9, -4e-3, -1e-3)
    expected = 0.7 * (4e-3 * 1e-9 + 2.5e-3 * 0.1e-9 + 1e-3 * 2.9e-9) / 4e-9
    assert mean_power(time, current, 0.7, 0.0, 4e-9) == pytest.approx(expected, rel=1e-9)


def test_mean_power_supply_waveform():
    time = numpy.linspace(0, 4e-9, 401)
    volts = numpy.where(time < 2e-9, 0.7, 0.6)
    assert mean_power(time, numpy.full(401, -1e-3), volts, 0.0, 4e-9) == pytest.approx(0.65e-3, rel=2e-3)


@pytest.mark.parametrize("time, current, volts, start, stop", [
    (numpy.linspace(0, 1e-9, 11), numpy.full(11, 1e-3), 0.7, 0.0, 1e-9),
    (numpy.linspace(0, 1e-9, 11), numpy.zeros(11), 0.7, 0.0, 1e-9),
    (numpy.linspace(0, 1e-9, 11), numpy.full(10, -1e-3), 0.7, 0.0, 1e-9),
    (numpy.linspace(0, 1e-9, 11)[::-1], numpy.full(11, -1e-3), 0.7, 0.0, 1e-9),
    (numpy.linspace(0, 1e-9, 11), numpy.r_[numpy.full(10, -1e-3), numpy.nan], 0.7, 0.0, 1e-9),
    (numpy.linspace(0, 1e-9, 11), numpy.full(11, -1e-3), 0.7, 0.5e-9, 2e-9),
    (numpy.linspace(0, 1e-9, 11), numpy.full(11, -1e-3), 0.7, 0.6e-9, 0.4e-9),
    (numpy.linspace(0, 1e-9, 11), numpy.full(11, -1e-3), numpy.full(5, 0.7), 0.0, 1e-9),
    (numpy.linspace(0, 1e-9, 11), numpy.full(11, -1e-3), numpy.nan, 0.0, 1e-9),
    ([], [], 0.7, 0.0, 1e-9),
    (None, numpy.full(11, -1e-3), 0.7, 0.0, 1e-9),
])
def test_mean_power_garbled(time, current, volts, start, stop):
    with pytest.raises(MeasurementFailed):
        mean_power(time, current, volts, start, stop)


# window_errors

def test_window_errors_known_offsets_both_signs():
    ref = numpy.arange(5) * 4e-9
    offsets = numpy.array([150e-12, -140e-12, 20e-12, -3e-12, 0.5e-12])
    ring = ref + offsets
    rises, falls = ring - 60e-12, ring + 60e-12
    errors = window_errors(ref, ring, rises, falls)
    assert errors == pytest.approx(offsets, abs=1e-15)


def test_window_errors_beyond_half_a_ring_period():
    ring_period = 250e-12
    ref = numpy.arange(3) * 4e-9
    ring = ref - 0.58 * ring_period
    extra = numpy.concatenate([ring - ring_period, ring + ring_period])
    edges = numpy.sort(numpy.concatenate([ring, extra]))
    errors = window_errors(ref, edges, ring - 0.25 * ring_period, ring + 0.25 * ring_period)
    assert errors == pytest.approx(numpy.full(3, -0.58 * ring_period), abs=1e-15)


def test_window_errors_drops_an_open_window():
    ref = numpy.arange(3) * 4e-9
    ring = ref + 5e-12
    errors = window_errors(ref, ring, ring - 60e-12, (ring + 60e-12)[:2])
    assert len(errors) == 2


def test_window_errors_two_edges_in_a_window_fail():
    ref = numpy.arange(2) * 4e-9
    ring = numpy.sort(numpy.concatenate([ref, ref + 10e-12]))
    with pytest.raises(MeasurementFailed):
        window_errors(ref, ring, ref - 60e-12, ref + 60e-12)


def test_window_errors_garbled_input_fails():
    ref = numpy.arange(3) * 4e-9
    with pytest.raises(MeasurementFailed):
        window_errors(ref, [numpy.nan, 1e-9], ref - 1e-12, ref + 1e-12)
    with pytest.raises(MeasurementFailed):
        window_errors(ref, ref, [], ref)
    with pytest.raises(MeasurementFailed):
        window_errors(ref, ref, ref + 1e-9, ref - 1e-9 + 1e-15)


def sawtooth(n, ring, injected, periods, start=0.0, shift=0, other=None):
    """Output edges of an MDLL whose injected period at place shift differs from the ring's own, and the reference
    edges, each 0.6 of a ring period before the injected period ends. other = (place, period) moves one more place."""
    spans = [ring] * n
    spans[shift] = injected
    if other is not None:
        spans[other[0]] = other[1]
    edges = start + numpy.concatenate([[0.0], numpy.cumsum(spans * periods)])
    reference = edges[shift + 1::n] - 0.6 * ring
    return edges, reference


def test_injected_error_of_a_known_sawtooth():
    print("N = 16, 250 ps ring periods, injected period 1.8 ps short, then 5 ps long at another place")
    edges, reference = sawtooth(16, 250e-12, 248.2e-12, 21, start=3e-9, shift=5)
    assert injected_error(edges, reference, 16, 20) == pytest.approx(-1.8e-12, abs=1e-15)
    edges, reference = sawtooth(12, 333e-12, 338e-12, 21, shift=11)
    assert injected_error(edges, reference, 12, 20) == pytest.approx(5e-12, abs=1e-15)


def test_injected_error_follows_the_reference_not_the_largest_deviation():
    print("two places off the ring period: the injected one is taken in either order, the smaller deviation in one")
    edges, reference = sawtooth(16, 250e-12, 249e-12, 21, shift=5, other=(9, 253e-12))
    assert injected_error(edges, reference, 16, 20) == pytest.approx(-1e-12 - 3e-12 / 15, abs=1e-15)
    edges, reference = sawtooth(16, 250e-12, 253e-12, 21, shift=9, other=(5, 249e-12))
    assert injected_error(edges, reference, 16, 20) == pytest.approx(3e-12 + 1e-12 / 15, abs=1e-15)


def test_injected_error_holds_for_any_delay_within_the_period():
    print("reference edges just after the injected period starts and just before it ends give the same error")
    edges, reference = sawtooth(16, 250e-12, 247e-12, 21, shift=3)
    for moved in (reference - 0.35 * 250e-12, reference + 0.59 * 250e-12):
        assert injected_error(edges, moved, 16, 20) == pytest.approx(-3e-12, abs=1e-15)


def test_injected_error_takes_the_last_periods():
    print("an early transient before the settled periods is left out")
    early, _ = sawtooth(16, 240e-12, 300e-12, 5, shift=15)
    late, reference = sawtooth(16, 250e-12, 247e-12, 21, start=early[-1], shift=15)
    edges = numpy.concatenate([early, late[1:]])
    reference = numpy.concatenate([early[16::16] - 150e-12, reference])
    assert injected_error(edges, reference, 16, 20) == pytest.approx(-3e-12, abs=1e-15)


def test_injected_error_fails_on_short_or_garbled_edges():
    print("too few periods, edges out of order, no edges, no or garbled reference edges, a missing output edge")
    edges, reference = sawtooth(16, 250e-12, 248e-12, 4)
    with pytest.raises(MeasurementFailed):
        injected_error(edges, reference, 16, 20)
    with pytest.raises(MeasurementFailed):
        injected_error(edges[::-1], reference, 16, 2)
    with pytest.raises(MeasurementFailed):
        injected_error(None, reference, 16, 2)
    with pytest.raises(MeasurementFailed):
        injected_error(edges, None, 16, 2)
    with pytest.raises(MeasurementFailed):
        injected_error(edges, [reference[0], numpy.nan], 16, 2)
    with pytest.raises(MeasurementFailed):
        injected_error(edges, reference[::-1], 16, 2)
    with pytest.raises(MeasurementFailed):
        injected_error(numpy.delete(edges, 40), reference, 16, 2)
    with pytest.raises(MeasurementFailed):
        injected_error(edges, reference, 1, 2)


def pulses(spans, stop=5000 * PS, step=PS, edge=10 * PS, high=0.7):
    """A waveform that is high over each (start, end) span, with linear edges, sampled every step."""
    time = numpy.arange(0.0, stop, step)
    value = numpy.zeros_like(time)
    for start, end in spans:
        value += high * (numpy.clip((time - start) / edge + 0.5, 0, 1) - numpy.clip((time - end) / edge + 0.5, 0, 1))
    return time, value


def test_held_pulses_count_only_the_long_ones():
    print("pulses of 20, 200 and 3900 ps against 250 ps: one held; against 100 ps: two; against 4 ns: none")
    time, value = pulses([(100 * PS, 120 * PS), (500 * PS, 700 * PS), (1000 * PS, 4900 * PS)])
    assert held_pulses(time, value, 0.35, 250 * PS) == 1
    assert held_pulses(time, value, 0.35, 100 * PS) == 2
    assert held_pulses(time, value, 0.35, 4000 * PS) == 0
    print("a 200 ps pulse is held against 199 ps and not against 201 ps")
    assert held_pulses(time, value, 0.35, 199 * PS, start=400 * PS) == 2
    assert held_pulses(time, value, 0.35, 201 * PS, start=400 * PS) == 1


def test_held_pulses_count_a_latch_that_never_clears():
    print("a pulse still high at the end and one high from the first sample both count")
    time, value = pulses([(3000 * PS, 6000 * PS)])
    assert held_pulses(time, value, 0.35, 1000 * PS) == 1
    time, value = pulses([(-1000 * PS, 1500 * PS)])
    assert held_pulses(time, value, 0.35, 1000 * PS) == 1
    assert held_pulses(time, value, 0.35, 1000 * PS, start=100 * PS) == 0


def test_held_pulses_start_leaves_out_earlier_rises():
    print("a long pulse before start is left out, one after it counts")
    time, value = pulses([(100 * PS, 2000 * PS), (2500 * PS, 4800 * PS)])
    assert held_pulses(time, value, 0.35, 1000 * PS) == 2
    assert held_pulses(time, value, 0.35, 1000 * PS, start=2000 * PS) == 1


@pytest.mark.parametrize("case", ["short", "nan", "backwards", "length", "level", "longest"])
def test_held_pulses_fail_on_garbled_input(case):
    time, value = pulses([(100 * PS, 400 * PS)])
    arguments = {"short": (time[:1], value[:1], 0.35, PS), "nan": (time, numpy.r_[value[:-1], numpy.nan], 0.35, PS),
                 "backwards": (time[::-1], value, 0.35, PS), "length": (time, value[:-1], 0.35, PS),
                 "level": (time, value, "half", PS), "longest": (time, value, 0.35, 0.0)}[case]
    with pytest.raises(MeasurementFailed):
        held_pulses(*arguments)
