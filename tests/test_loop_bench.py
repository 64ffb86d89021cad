"""Loop bench: spur and settled error from one node's edges"""

import numpy
import pytest

from benches import loop as bench
from mdll import loop
from mdll.measure import MeasurementFailed

VDD = 0.7
N = 16
PERIODS = 24


def square(edges, step=0.5e-12, rise=10e-12):
    """Waveform dict of a node whose rising edges lie at edges (50 % duty), sampled every step."""
    period = loop.REF_PERIOD / N
    time = numpy.arange(edges[0] - period, edges[-1] + period, step)
    value = numpy.zeros_like(time)
    for edge in edges:
        value += VDD * (numpy.clip((time - edge) / rise + 0.5, 0, 1) - numpy.clip((time - edge - period / 2) / rise + 0.5, 0, 1))
    return time, value


def waves_with(error, node, mid=0.0):
    """Reference edges and a node whose injected period is short by error (s) and whose period at mid reference
    period is long by mid (s), the ring running at N times the reference."""
    period = loop.REF_PERIOD / N
    reference = numpy.arange(1, PERIODS + 1) * loop.REF_PERIOD
    # the injected period error shorter than the mean of the others, each reference period N ring periods long
    spans = numpy.full(N, period + error / N)
    spans[-1] = period - error * (N - 1) / N
    spans[N // 2 - 1] += mid
    spans -= mid / N
    start = reference[0] - loop.REF_PERIOD + 100e-12
    steps = numpy.tile(spans, PERIODS + 1)
    edges = start + numpy.concatenate([[0.0], numpy.cumsum(steps)])
    time, value = square(edges)
    return {"time": time, f"v({node})": value}, reference


def test_output_figures_read_the_injected_period_and_its_spur():
    print("a node whose injected period is 1.5 ps short gives -1.5 ps and a spur within 0.5 dB of 20 log10(f_out x 1.5 ps)")
    waves, reference = waves_with(1.5e-12, bench.OUTPUT)
    spur, error, formula = bench.output_figures(waves, bench.OUTPUT, VDD, reference, N, reference[2], reference[-1])
    assert error == pytest.approx(-1.5e-12, abs=0.05e-12)
    assert formula == pytest.approx(20 * numpy.log10(N / loop.REF_PERIOD * 1.5e-12), abs=0.01)
    assert abs(spur - formula) < 1.0


def test_output_figures_show_a_mid_period_step_against_the_formula():
    print("a 0.9 ps long period at mid reference period moves the spur away from the formula; doubled error doubles it")
    waves, reference = waves_with(0.7e-12, "clk_out", mid=0.9e-12)
    spur, error, formula = bench.output_figures(waves, "clk_out", VDD, reference, N, reference[2], reference[-1])
    assert abs(spur - formula) > 3.0
    clean, _ = waves_with(0.7e-12, "clk_out")
    doubled, _ = waves_with(1.4e-12, "clk_out")
    one = bench.output_figures(clean, "clk_out", VDD, reference, N, reference[2], reference[-1])
    two = bench.output_figures(doubled, "clk_out", VDD, reference, N, reference[2], reference[-1])
    assert two[1] == pytest.approx(2 * one[1], rel=0.05)
    assert two[0] - one[0] == pytest.approx(20 * numpy.log10(2), abs=0.5)


def test_output_figures_fail_on_a_missing_node():
    print("a node that the run did not save fails")
    waves, reference = waves_with(1.5e-12, bench.OUTPUT)
    with pytest.raises(KeyError):
        bench.output_figures(waves, "clk_out", VDD, reference, N, reference[2], reference[-1])


def test_output_figures_fail_on_too_few_periods():
    print("a window shorter than the settled periods fails")
    waves, reference = waves_with(1.5e-12, bench.OUTPUT)
    with pytest.raises(MeasurementFailed):
        bench.output_figures(waves, bench.OUTPUT, VDD, reference, N, reference[-6], reference[-1])
