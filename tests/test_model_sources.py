"""Noise terms of the jitter estimate"""

import math

import numpy
import pytest

from model import sources
from model.parameters import REF_PERIOD, FitError

PERIOD = 250e-12
CHARGE = 0.2e-15
KICKS = 20
# .noise points of the fit's decks, dec 10 1k 10g
NOISE_GRID = 1e3 * 10 ** (numpy.arange(71) / 10)


def isf(phase):
    """A known ISF in s/C: 1.5 ps/fC of sine on 0.3 ps/fC of mean."""
    return 1.5e3 * numpy.sin(2 * math.pi * phase) + 0.3e3


def kicked_ring(sensitivity=isf, scatter=0.0, seed=0, cycles=4):
    """Rising edges of a ring kicked as the ISF deck kicks it, each kick moving every later edge by h(phase) q,
    the kick times and the phase of each kick."""
    kicks = 2e-9 + (numpy.arange(KICKS) * cycles + (numpy.arange(KICKS) + 0.5) / KICKS) * PERIOD
    edges, phases, time, index = [], [], 0.0, 0
    while time < kicks[-1] + (cycles + 1) * PERIOD:
        if index < KICKS and time + PERIOD > kicks[index]:
            phase = (kicks[index] - time) / PERIOD
            phases.append(phase)
            edges.append(time)
            time += PERIOD + sensitivity(phase) * CHARGE
            index += 1
            continue
        edges.append(time)
        time += PERIOD
    edges = numpy.array(edges) + numpy.random.default_rng(seed).normal(0.0, scatter, len(edges)) if scatter else numpy.array(edges)
    return edges, kicks, numpy.array(phases)


def nodes(sensitivity, white, count=8, flicker=None):
    """count ring nodes alike, at evenly spread phases."""
    phases = (numpy.arange(len(sensitivity)) + 0.5) / len(sensitivity)
    flicker = numpy.zeros(len(sensitivity)) if flicker is None else flicker
    return {f"node{index}": {"phase": phases, "isf_s_per_c": sensitivity, "white": white, "flicker": flicker} for index in range(count)}


def test_isf_of_known_kicks():
    print("edges moved by h(phase) x 0.2 fC at each kick give back h, 1.5 ps/fC of sine on 0.3 ps/fC, at each phase")
    edges, kicks, kicked = kicked_ring()
    phases, sensitivity, period = sources.impulse_sensitivity(edges, kicks, CHARGE, PERIOD, 1.2e-9 + PERIOD)
    assert period == pytest.approx(PERIOD, rel=1e-9, abs=0)
    assert phases == pytest.approx(kicked, abs=1e-9)
    assert sensitivity == pytest.approx(isf(phases), rel=1e-6, abs=0)
    assert math.sqrt(numpy.mean(sensitivity ** 2)) == pytest.approx(math.sqrt(1.5e3 ** 2 / 2 + 0.3e3 ** 2), rel=0.01, abs=0)


def test_isf_of_kicks_every_other_period():
    print("kicks every other period leave one edge a span; with one edge allowed h comes back, with two asked for it fails")
    edges, kicks, kicked = kicked_ring(cycles=2)
    phases, sensitivity, _ = sources.impulse_sensitivity(edges, kicks, CHARGE, PERIOD, 1.2e-9 + PERIOD, least=1)
    assert phases == pytest.approx(kicked, abs=1e-9)
    assert sensitivity == pytest.approx(isf(phases), rel=1e-6, abs=0)
    with pytest.raises(FitError, match="fewer than 2"):
        sources.impulse_sensitivity(edges, kicks, CHARGE, PERIOD, 1.2e-9 + PERIOD)


def test_isf_through_edge_scatter():
    print("5 fs of scatter on every edge still gives h within 0.1 ps/fC")
    edges, kicks, _ = kicked_ring(scatter=5e-15)
    phases, sensitivity, _ = sources.impulse_sensitivity(edges, kicks, CHARGE, PERIOD, 1.2e-9 + PERIOD)
    assert numpy.abs(sensitivity - isf(phases)).max() < 0.1e3


def test_kicks_that_miss_the_ring_fail():
    print("kicks that do not move the edges fail, with or without scatter, and do not give an ISF of zero")
    for scatter in (0.0, 5e-15):
        edges, kicks, _ = kicked_ring(lambda phase: 0.0 * phase, scatter)
        with pytest.raises(FitError, match="do not move"):
            sources.impulse_sensitivity(edges, kicks, CHARGE, PERIOD, 1.2e-9 + PERIOD)
    with pytest.raises(FitError):
        sources.ring_kappa(nodes(numpy.zeros(KICKS), numpy.full(KICKS, 1e-24)))


def test_isf_fails_on_missing_or_garbled_input():
    print("no edges, NaN, kicks out of order, no charge, a span without edges, a kick before the first edge")
    edges, kicks, _ = kicked_ring()
    settle = 1.2e-9 + PERIOD
    for bad_edges, bad_kicks, charge in ((None, kicks, CHARGE), (edges, None, CHARGE), (numpy.where(edges > 3e-9, numpy.nan, edges), kicks, CHARGE),
                                         (edges, kicks[::-1], CHARGE), (edges, kicks, 0.0), (edges, kicks, "fC"),
                                         (edges, numpy.append(kicks, kicks[-1] + 0.5 * PERIOD), CHARGE),
                                         (edges[edges > 2.1e-9], kicks, CHARGE)):
        with pytest.raises(FitError):
            sources.impulse_sensitivity(bad_edges, bad_kicks, charge, PERIOD, settle)
    with pytest.raises(FitError):
        sources.impulse_sensitivity(edges, numpy.append(edges[0] - 1e-12, kicks), CHARGE, PERIOD, edges[0] - 2e-12)


def test_kappa_of_a_flat_spectrum():
    print("a flat 4e-24 A^2/Hz at every bias point and h of 1 ps/fC: kappa^2 = 8 h^2 S / 2, and a sine ISF gives half of it")
    white, flicker = sources.white_and_flicker(NOISE_GRID, numpy.full(len(NOISE_GRID), 4e-24))
    assert white == pytest.approx(4e-24, rel=1e-9, abs=0)
    assert flicker == pytest.approx(0.0, abs=1e-30)
    flat = numpy.full(KICKS, 1e3)
    assert sources.ring_kappa(nodes(flat, numpy.full(KICKS, white))) == pytest.approx(math.sqrt(8 * 1e6 * 4e-24 / 2), rel=1e-9, abs=0)
    phases = (numpy.arange(KICKS) + 0.5) / KICKS
    sine = 1e3 * numpy.sin(2 * math.pi * phases)
    assert sources.ring_kappa(nodes(sine, numpy.full(KICKS, white))) == pytest.approx(math.sqrt(8 * 1e6 * 4e-24 / 4), rel=1e-9, abs=0)


def test_kappa_sums_each_node_with_its_own_noise():
    print("two nodes, one with twice the ISF and the other with four times the noise: each adds its own h^2 S, "
          "and swapping which node is loud changes nothing")
    flat = numpy.full(KICKS, 1e3)
    quiet, loud = numpy.full(KICKS, 1e-24), numpy.full(KICKS, 4e-24)
    first = nodes(flat, quiet, count=2)
    first["node0"]["isf_s_per_c"] = 2 * flat
    first["node1"]["white"] = loud
    expected = math.sqrt(0.5 * (4e6 * 1e-24 + 1e6 * 4e-24))
    assert sources.ring_kappa(first) == pytest.approx(expected, rel=1e-9, abs=0)
    second = nodes(flat, quiet, count=2)
    second["node1"]["isf_s_per_c"] = 2 * flat
    second["node0"]["white"] = loud
    assert sources.ring_kappa(second) == pytest.approx(expected, rel=1e-9, abs=0)
    print("noise only where the ISF is zero gives no kappa from that node")
    phases = (numpy.arange(KICKS) + 0.5) / KICKS
    half = numpy.where(phases < 0.5, 1e3, 0.0)
    apart = nodes(half, numpy.where(phases < 0.5, 0.0, 1e-24), count=1)
    with pytest.raises(FitError):
        sources.ring_kappa(apart)


def test_cycle_mean_weighs_uneven_phases():
    print("a peak sampled densely on one side and sparsely elsewhere still averages to its cycle mean within 1 %")
    phases = numpy.sort(numpy.concatenate([numpy.linspace(0.02, 0.98, 9), numpy.linspace(0.41, 0.59, 12)]))
    values = 1 + numpy.cos(2 * math.pi * phases)
    assert sources.cycle_mean(phases, values) == pytest.approx(1.0, rel=0.01)
    assert abs(numpy.mean(values) - 1.0) > 0.2
    for bad in (phases[::-1], numpy.append(phases[:-1], 1.2), [0.5]):
        with pytest.raises(FitError):
            sources.cycle_mean(bad, values[:len(bad)] if len(bad) <= len(values) else values)


def test_node_terms_fail_on_missing_or_garbled_input():
    print("no nodes, a node without its white noise, a NaN, a negative noise and unequal lengths all fail")
    good = nodes(numpy.full(KICKS, 1e3), numpy.full(KICKS, 1e-24), count=1)
    with pytest.raises(FitError):
        sources.ring_kappa({})
    for key, value in (("white", None), ("white", numpy.full(KICKS, numpy.nan)), ("white", numpy.full(KICKS, -1e-24)),
                       ("isf_s_per_c", numpy.full(KICKS - 1, 1e3)), ("phase", "early")):
        bad = {"node0": dict(good["node0"], **{key: value})}
        with pytest.raises(FitError):
            sources.ring_kappa(bad)
    bad = {"node0": {key: value for key, value in good["node0"].items() if key != "white"}}
    with pytest.raises(FitError):
        sources.ring_kappa(bad)


def test_kappa_against_white_current_in_time():
    print("white current of one-sided 4e-24 A^2/Hz into eight nodes, weighted by a sine ISF, 20000 cycles: "
          "the edge's variance per cycle is kappa^2 T within 4 %")
    samples, cycles = 64, 20000
    phases = (numpy.arange(samples) + 0.5) / samples
    sensitivity = 1e3 * (numpy.sin(2 * math.pi * phases) + 0.5)
    density, step = 4e-24, PERIOD / samples
    random = numpy.random.default_rng(2)
    shifts = numpy.zeros(cycles)
    for _ in range(8):
        current = random.normal(0.0, math.sqrt(density / 2 / step), (cycles, samples))
        shifts += (current * sensitivity).sum(axis=1) * step
    kappa = sources.ring_kappa(nodes(sensitivity, numpy.full(samples, density)))
    assert numpy.var(shifts) == pytest.approx(kappa ** 2 * PERIOD, rel=0.04, abs=0)


def test_flicker_takes_the_mean_of_the_isf():
    print("flicker of 1e-15 A^2 at every node: 8 (mean h)^2 F, so a sine on 0.3 ps/fC gives 8 x 0.09e6 x F and a bare sine none")
    phases = (numpy.arange(KICKS) + 0.5) / KICKS
    flicker = numpy.full(KICKS, 1e-15)
    assert sources.ring_flicker(nodes(isf(phases), flicker, flicker=flicker)) == pytest.approx(8 * 0.3e3 ** 2 * 1e-15, rel=1e-9, abs=0)
    assert sources.ring_flicker(nodes(1.5e3 * numpy.sin(2 * math.pi * phases), flicker, flicker=flicker)) == pytest.approx(0.0, abs=1e-25)
    with pytest.raises(FitError):
        sources.ring_flicker(nodes(isf(phases), flicker, flicker=-flicker))
    with pytest.raises(FitError):
        sources.ring_flicker(nodes(isf(phases)[:-1], flicker[:-1], flicker=flicker))


def test_flicker_level_holds_the_variance_of_its_band():
    print("S_y = c / f one-sided holds c ln(f2 / f1) between f1 and f2; the per-period density integrates to the same")
    coefficient = 3e-14
    frequency = numpy.geomspace(1e4, 1e7, 20001)
    variance = 2 * numpy.trapezoid(sources.flicker_level(coefficient, frequency), frequency) * REF_PERIOD
    assert variance == pytest.approx(coefficient * math.log(1e3), rel=1e-4, abs=0)


def test_pump_white_charge_against_current_in_time():
    print("white current of one-sided 1e-22 A^2/Hz on for 18 ps: the charge varies by S t / 2 each period, within 3 %")
    density, on, samples = 1e-22, 18e-12, 36
    step = on / samples
    charges = numpy.random.default_rng(3).normal(0.0, math.sqrt(density / 2 / step), (40000, samples)).sum(axis=1) * step
    level = sources.pump_level(density, 0.0, on, numpy.array([1e6]))
    assert numpy.var(charges) == pytest.approx(float(level[0]), rel=0.03, abs=0)


def test_pump_flicker_holds_the_variance_of_its_band():
    print("flicker current F / f held over the on time: the charge holds t^2 F ln(f2 / f1) between f1 and f2")
    flicker, on = 2e-16, 18e-12
    frequency = numpy.geomspace(1e4, 1e7, 20001)
    variance = 2 * numpy.trapezoid(sources.pump_level(0.0, flicker, on, frequency), frequency) * REF_PERIOD
    assert variance == pytest.approx(on ** 2 * flicker * math.log(1e3), rel=1e-4, abs=0)


def test_white_and_flicker_split():
    print("S = 2e-23 + 5e-17 / f on the .noise grid gives both parts back; points outside 1 kHz to 1 GHz are left out")
    density = 2e-23 + 5e-17 / NOISE_GRID
    density[NOISE_GRID > 1.01e9] *= 100
    white, flicker = sources.white_and_flicker(NOISE_GRID, density)
    assert white == pytest.approx(2e-23, rel=1e-6, abs=0)
    assert flicker == pytest.approx(5e-17, rel=1e-6, abs=0)
    for frequency, values in ((NOISE_GRID, density[:-1]), (NOISE_GRID, numpy.where(NOISE_GRID > 1e6, 0.0, density)),
                              (NOISE_GRID, numpy.where(NOISE_GRID > 1e6, numpy.nan, density)), (NOISE_GRID[:2], density[:2]),
                              (None, density)):
        with pytest.raises(FitError):
            sources.white_and_flicker(frequency, values)


def test_reference_jitter_from_a_flat_voltage():
    print("a flat 1e-17 V^2/Hz from 10 kHz to 10 GHz over a slew of 5e9 V/s: sqrt(1e-17 x (1e10 - 1e4)) / 5e9")
    density = numpy.full(len(NOISE_GRID), 1e-17)
    density[NOISE_GRID < 0.99e4] = 1e-10
    expected = math.sqrt(1e-17 * (1e10 - 1e4)) / 5e9
    assert sources.reference_jitter(NOISE_GRID, density, 5e9) == pytest.approx(expected, rel=1e-9, abs=0)
    assert sources.reference_jitter(NOISE_GRID, density, -5e9) == pytest.approx(expected, rel=1e-9, abs=0)
    with pytest.raises(FitError):
        sources.reference_jitter(NOISE_GRID, density, 0.0)
    with pytest.raises(FitError):
        sources.reference_jitter(NOISE_GRID, density, math.nan)
    with pytest.raises(FitError):
        sources.reference_jitter(NOISE_GRID, -density, 5e9)
    with pytest.raises(FitError):
        sources.reference_jitter(NOISE_GRID[::-1], density, 5e9)
    with pytest.raises(FitError):
        sources.reference_jitter(NOISE_GRID[:5], density[:5], 5e9)


def test_kicks_carry_their_charge():
    print("each triangular kick of the ISF deck integrates to the kick charge, not to half of it")
    from model import fit
    times = [1e-9, 1.5e-9]
    points = numpy.array(fit.kick_points(times))
    total = numpy.trapezoid(points[:, 1], points[:, 0])
    assert total == pytest.approx(2 * fit.KICK_CHARGE, rel=1e-9)
    assert points[:, 1].max() == pytest.approx(2 * fit.KICK_CHARGE / fit.KICK_WIDTH, rel=1e-12)


def test_isf_deck_kicks_every_node_over_a_cycle():
    print("ten nodes, ten kicks each, two periods or more apart, each node's phases one tenth apart within 2 % of a cycle")
    from model import fit
    period = 250e-12
    deck, kicks = fit.isf_deck("header.spice", "cells.spice", 0.7, 14, 0.35, period)
    times = numpy.array([time for time, _ in kicks])
    assert numpy.diff(times).min() >= 2 * period - 1e-18
    nodes = [node for stage in fit.RING_STAGES for node in stage[2]]
    assert sorted(set(node for _, node in kicks)) == sorted(nodes) and len(nodes) == 10
    for number, node in enumerate(nodes):
        mine = times[[kicked == node for _, kicked in kicks]]
        assert len(mine) == fit.KICK_PHASES
        phases = numpy.sort(((mine - fit.KICK_START) / period) % 1.0)
        assert numpy.diff(phases) == pytest.approx(numpy.full(fit.KICK_PHASES - 1, 1 / fit.KICK_PHASES), abs=0.02)
        assert f"Ikick{number} 0 {node} pwl(" in deck
    print("the same schedule with the ring 0.1 % slower than guessed drifts each node's phases by under 0.03 of a cycle")
    drift = max(numpy.ptp((times[[kicked == node for _, kicked in kicks]] - times[[kicked == node for _, kicked in kicks]][0]) / period * 0.001)
                for node in nodes)
    assert drift < 0.03


def test_isf_of_a_ring_whose_period_drifts():
    print("a ring whose period lengthens by 0.2 ps over 90 periods, with 2 fs of edge scatter, still gives back each kick's h within 2 % or 5 fs")
    edges, kicks, kicked = kicked_ring(scatter=2e-15, seed=3)
    index = numpy.arange(len(edges))
    phases, sensitivity, period = sources.impulse_sensitivity(edges + 0.1e-12 * index ** 2 / len(edges), kicks, CHARGE, PERIOD, 1.2e-9 + PERIOD)
    assert period == pytest.approx(PERIOD + 0.1e-12, abs=0.01e-12)
    assert sensitivity == pytest.approx(isf(kicked), rel=0.02, abs=25)
