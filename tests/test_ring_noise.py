"""Ring noise bench measurements"""

import math

import numpy
import pytest

from benches import ring_noise
from model import sources
from model.parameters import FitError

PERIOD = 250e-12


def random_walk(kappa, count, seed, floor=0.0):
    """Rising edges of a ring whose timing error is a random walk of the given kappa, plus a white floor (s rms)."""
    generator = numpy.random.default_rng(seed)
    edges = numpy.cumsum(generator.normal(PERIOD, kappa * math.sqrt(PERIOD), count))
    return edges + generator.normal(0.0, floor, count) if floor else edges


def test_kappa_of_a_known_random_walk():
    print("two records of 800 periods at kappa 1.5e-8 s^0.5 with a 30 fs floor give kappa within 10 %")
    records = [random_walk(1.5e-8, 800, seed, floor=30e-15) for seed in (1, 2)]
    kappa, error, floor = ring_noise.accumulated_kappa(records)
    assert kappa == pytest.approx(1.5e-8, rel=0.1, abs=0)
    assert 0 < error < 0.1 * kappa
    print(f"kappa {kappa:.4g} +- {error:.2g}, floor {math.sqrt(max(floor, 0)) * 1e15:.1f} fs")


def test_kappa_tells_a_factor_of_two():
    print("twice the kappa reads twice as large, and a floor alone is not read as a random walk")
    first = ring_noise.accumulated_kappa([random_walk(1e-8, 800, 3)])[0]
    second = ring_noise.accumulated_kappa([random_walk(2e-8, 800, 3)])[0]
    assert second / first == pytest.approx(2.0, rel=0.05)
    assert first == pytest.approx(1e-8, rel=0.15, abs=0)
    steady = PERIOD * numpy.arange(800) + numpy.random.default_rng(4).normal(0.0, 200e-15, 800)
    try:
        kappa = ring_noise.accumulated_kappa([steady])[0]
    except FitError:
        kappa = 0.0
    assert kappa < 0.2 * first


def test_spread_of_the_estimate():
    print("over 40 seeds of 1600 periods the estimate scatters by under 5 %, so 10 % holds at 2 sigma")
    values = [ring_noise.accumulated_kappa([random_walk(1.5e-8, 800, seed), random_walk(1.5e-8, 800, seed + 100)])[0]
              for seed in range(40)]
    assert numpy.mean(values) == pytest.approx(1.5e-8, rel=0.02, abs=0)
    assert numpy.std(values) / 1.5e-8 < 0.05


def test_missing_or_garbled_edges_fail():
    print("no edges, too few, a NaN, a missing edge and edges that run backwards all fail")
    good = random_walk(1e-8, 800, 5)
    for bad in (None, [], good[:20], numpy.where(numpy.arange(800) == 7, numpy.nan, good),
                numpy.delete(good, 300), good[::-1]):
        with pytest.raises(FitError):
            ring_noise.accumulated_kappa([bad])


def test_injected_density_and_prediction():
    print("samples a picosecond apart carry the density asked for, and a flat ISF of 1 ps/fC predicts sqrt(S/2) ps/fC")
    density = 1e-21
    samples = ring_noise.noise_samples(7, 200000, density)
    assert 2 * numpy.var(samples) * ring_noise.SAMPLE == pytest.approx(density, rel=0.01)
    assert numpy.array_equal(samples, ring_noise.noise_samples(7, 200000, density))
    phases = (numpy.arange(20) + 0.5) / 20
    assert ring_noise.predicted_kappa(phases, numpy.full(20, 1e3), density) == pytest.approx(math.sqrt(density / 2) * 1e3, rel=1e-9)
    with pytest.raises(FitError):
        ring_noise.noise_samples(7, 100, 0.0)
    with pytest.raises(FitError):
        ring_noise.predicted_kappa(phases[::-1], numpy.full(20, 1e3), density)


def cell_conductances(scale=1.0):
    """gm and gds (S) of each delay-cell device, unequal so that a swapped side shows."""
    values = {"np1": (1e-4, 1e-5), "nn1": (2e-4, 2e-5), "np2": (3e-4, 3e-5), "nn2": (4e-4, 4e-5), "nlp1": (0.5e-4, 1e-5),
              "nlp2": (0.7e-4, 1e-5), "nln1": (0.6e-4, 1e-5), "nln2": (0.8e-4, 1e-5), "nf": (5e-4, 2e-4), "nb": (1e-4, 1e-4)}
    return {device: (gm * scale, gds * scale) for device, (gm, gds) in values.items()}


def test_gamma_of_a_known_cell():
    print("white noise of 4kT x 2/3 x the transferred gm reads gamma 2/3; the out_n side's own pMOS add nothing")
    conductances = cell_conductances()
    _, weighted = ring_noise.implied_gamma(1.0, conductances, 27.0)
    white = 4 * ring_noise.BOLTZMANN * 300.15 * (2 / 3) * weighted
    gamma, _ = ring_noise.implied_gamma(white, conductances, 27.0)
    assert gamma == pytest.approx(2 / 3, rel=1e-9)
    louder = dict(conductances, np1=(1e-2, 1e-3), nlp1=(1e-2, 1e-3))
    assert ring_noise.implied_gamma(white, louder, 27.0)[0] == pytest.approx(2 / 3, rel=1e-9)
    print("a pMOS on out_p counts whole; swapping it with its out_n twin lowers the sum and raises gamma")
    swapped = dict(conductances, np2=conductances["np1"], np1=conductances["np2"])
    assert ring_noise.implied_gamma(white, swapped, 27.0)[0] > 1.2 * gamma
    assert ring_noise.implied_gamma(2 * white, conductances, 27.0)[0] == pytest.approx(4 / 3, rel=1e-9)


def test_gamma_fails_on_garbled_operating_points():
    print("a device's gm that is NaN, a missing device and a cell with no gm all fail")
    conductances = cell_conductances()
    with pytest.raises(FitError):
        ring_noise.implied_gamma(1e-23, dict(conductances, nn2=(math.nan, 1e-5)), 27.0)
    with pytest.raises(FitError):
        ring_noise.implied_gamma(1e-23, {key: value for key, value in conductances.items() if key != "nf"}, 27.0)
    with pytest.raises(FitError):
        ring_noise.implied_gamma(1e-23, cell_conductances(0.0), 27.0)


def test_noise_deck_carries_every_sample():
    print("the noise current's PWL holds every sample at its time into the node, after a zero up to the settle time")
    samples = numpy.random.default_rng(8).normal(0.0, 1e-5, 50)
    deck = ring_noise.noise_deck("header.spice", "cells.spice", 14, 0.347, samples, 3e-9)
    lines = deck.splitlines()
    first = next(index for index, line in enumerate(lines) if line.startswith("Inoise "))
    assert lines[first] == f"Inoise 0 {ring_noise.NODE} pwl("
    rows = []
    for line in lines[first + 1:]:
        if not line.startswith("+ ") or line == "+ )":
            break
        rows += line[2:].split()
    pairs = numpy.array(rows, float).reshape(-1, 2)
    assert pairs[0].tolist() == [0.0, 0.0] and pairs[1, 1] == 0.0 and pairs[1, 0] < ring_noise.SETTLE
    assert pairs[2:, 0] == pytest.approx(ring_noise.SETTLE + ring_noise.SAMPLE * numpy.arange(50), rel=1e-6)
    assert pairs[2:, 1] == pytest.approx(samples, rel=1e-5)
    assert "Vctrl vctrl 0 0.34700" in lines and ".save v(out_p)" in lines


def test_figure_of_merit_known_answer():
    print("kappa 6.6e-9 s^0.5 at 4 GHz: L(1 MHz) = 10 log((f0 kappa / 1 MHz)^2), and 0.17 mW takes 7.7 dB off it")
    level, merit = ring_noise.figure_of_merit(6.6e-9, 4e9, 0.17e-3)
    assert level == pytest.approx(20 * math.log10(4e9 * 6.6e-9 / 1e6), abs=0.01)
    assert merit == pytest.approx(level - 72.04 - 7.70, abs=0.01)
    assert ring_noise.figure_of_merit(13.2e-9, 4e9, 0.17e-3)[1] == pytest.approx(merit + 6.02, abs=0.01)


def test_mean_power_over_whole_periods():
    print("a 250 uA draw that is 400 uA during the first half of each 250 ps period and 100 uA after it reads 0.7 V x 250 uA")
    time = numpy.arange(0.0, 3e-9, 0.5e-12)
    out_p = numpy.where((time % PERIOD) < PERIOD / 2, 0.7, 0.0)
    current = -numpy.where((time % PERIOD) < PERIOD / 2, 400e-6, 100e-6)
    assert ring_noise.mean_power(time, out_p, current, 0.7, 0.3e-9) == pytest.approx(0.7 * 250e-6, rel=0.01)
    with pytest.raises(ring_noise.MeasurementFailed):
        ring_noise.mean_power(time, numpy.zeros(len(time)), current, 0.7, 0.3e-9)
