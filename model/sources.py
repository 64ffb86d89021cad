"""Noise terms of the ring, pump and reference buffer"""

import math

import numpy

from mdll import measure
from model.parameters import REF_PERIOD, FitError

# A kick must move the edges by more than this many standard errors of the span fit to count as resolved
RESOLVED = 5.0
SPLIT_BAND = (1e3, 1e9)
REFERENCE_BAND = (1e4, 1e10)


def series(values, name, least=1):
    """A finite 1-D float array of at least least values, or FitError."""
    try:
        return measure._series(values, name, least)
    except measure.MeasurementFailed as failure:
        raise FitError(str(failure)) from None


def number(value, name):
    try:
        value = float(value)
    except (TypeError, ValueError):
        raise FitError(f"{name} is not a number: {value!r}") from None
    if not math.isfinite(value):
        raise FitError(f"{name} is {value}")
    return value


def paired(first, second, names):
    first, second = series(first, names[0]), series(second, names[1])
    if len(first) != len(second):
        raise FitError(f"{len(first)} values of {names[0]} against {len(second)} of {names[1]}")
    return first, second


def impulse_sensitivity(edges, kicks, charge, period, settle, least=2):
    """Phase and edge shift per charge (s/C) of each kick, in the kicks' order, and the ring period, from a kicked run.

    The rising edges between kicks are fitted with one intercept for each span and a ring period that may drift
    straight in time over the run (at ss the band bank's nodes still settle, 0.2 ps a period over 200 periods),
    and a kick's shift is the step between the intercepts on either side of it. A span starts a ring period
    after its kick, because the edge in that period is only partly moved, and the first span starts at
    settle. The phase is taken from the last edge before the kick. Every span must hold least edges; with
    one, the period and the scatter come from the first span.
    """
    edges = series(edges, "ring edges", least=2)
    kicks = series(kicks, "kick times", least=1)
    charge, period, settle = number(charge, "kick charge"), number(period, "ring period"), number(settle, "settle time")
    if numpy.any(numpy.diff(edges) <= 0) or numpy.any(numpy.diff(kicks) <= 0):
        raise FitError("the ring edges and the kick times must each rise")
    if charge == 0 or period <= 0:
        raise FitError(f"a kick charge of {charge!r} C and a ring period of {period!r} s give no sensitivity")

    # Edges of each span between kicks
    starts = numpy.concatenate([[settle], kicks + period])
    stops = numpy.concatenate([kicks, [math.inf]])
    spans = [numpy.nonzero((edges > start) & (edges < stop))[0] for start, stop in zip(starts, stops)]
    if any(len(span) < max(least, 1) for span in spans) or len(spans[0]) < 3:
        raise FitError(f"a span between kicks holds fewer than {max(least, 1)} ring edges, or the first fewer than three")

    # Fit one intercept for each span, and a period that may drift straight in time
    rows = sum(len(span) for span in spans)
    design = numpy.zeros((rows, len(spans) + 2))
    times = numpy.zeros(rows)
    middle = (len(edges) - 1) / 2
    row = 0
    for index, span in enumerate(spans):
        design[row:row + len(span), index] = 1.0
        design[row:row + len(span), -2] = span - middle
        design[row:row + len(span), -1] = (span - middle) ** 2
        times[row:row + len(span)] = edges[span]
        row += len(span)
    freedom = rows - design.shape[1]
    if freedom < 1:
        raise FitError(f"{rows} ring edges leave no scatter to judge a fit of {design.shape[1]} terms")
    solution, *_ = numpy.linalg.lstsq(design, times, rcond=None)
    shifts = numpy.diff(solution[:-2])
    fitted = float(solution[-2])
    if not 0.5 * period < fitted < 2 * period:
        raise FitError(f"the kicked ring runs at a period of {fitted * 1e12:.2f} ps, not near {period * 1e12:.2f} ps")

    # Compare the shifts with the scatter of the fit
    scatter = float(numpy.sum((design @ solution - times) ** 2)) / freedom
    covariance = scatter * numpy.linalg.pinv(design.T @ design)
    count = len(spans)
    variances = [covariance[i, i] + covariance[i + 1, i + 1] - 2 * covariance[i, i + 1] for i in range(count - 1)]
    error = math.sqrt(float(numpy.mean(variances)))
    size = math.sqrt(float(numpy.mean(shifts ** 2)))
    if not size > RESOLVED * error:
        raise FitError(f"the kicks do not move the ring's edges: shifts of {size * 1e15:.3g} fs rms against a standard "
                       f"error of {error * 1e15:.3g} fs from the scatter of the edges")

    # Phase of each kick from the edge before it
    before = numpy.searchsorted(edges, kicks, side="right") - 1
    if numpy.any(before < 0):
        raise FitError("a kick comes before the first ring edge")
    return ((kicks - edges[before]) / fitted) % 1.0, shifts / charge, fitted


def cycle_mean(phases, values):
    """Mean over one cycle of a periodic function sampled at rising phases in [0, 1), by the trapezoid rule."""
    phases, values = paired(phases, values, ("phases", "sampled values"))
    if len(phases) < 2 or numpy.any(numpy.diff(phases) <= 0) or phases[0] < 0 or phases[-1] >= 1:
        raise FitError("the phases must rise within one cycle, two or more of them")
    widths = numpy.diff(numpy.concatenate([phases, [phases[0] + 1]]))
    weights = 0.5 * (widths + numpy.roll(widths, 1))
    return float(numpy.sum(weights * values))


def node_terms(nodes, name):
    """Phases, ISF and the named noise term of each node, checked."""
    if not nodes:
        raise FitError("no ring nodes given")
    found = {}
    for node, value in nodes.items():
        try:
            phases, sensitivity, noise = value["phase"], value["isf_s_per_c"], value[name]
        except (KeyError, TypeError):
            raise FitError(f"ring node {node} has no phase, ISF or {name}") from None
        sensitivity, noise = paired(sensitivity, noise, (f"ISF of {node}", f"{name} of {node}"))
        if numpy.any(noise < 0):
            raise FitError(f"a {name} noise term of {node} is negative")
        found[node] = (series(phases, f"phases of {node}"), sensitivity, noise)
    return found


def ring_kappa(nodes):
    """kappa (s/sqrt(s)) of the ring's accumulated jitter, sigma^2 = kappa^2 tau, from each node's ISF and its own
    one-sided white noise current (A^2/Hz) at the same phases, the nodes counted as independent."""
    total = sum(0.5 * cycle_mean(phases, sensitivity ** 2 * white) for phases, sensitivity, white in node_terms(nodes, "white").values())
    kappa = math.sqrt(total)
    if not kappa > 0:
        raise FitError("the ring's white noise gives no accumulated jitter, so its ISF or its noise is missing")
    return kappa


def ring_flicker(nodes):
    """Coefficient of the ring's relative frequency noise, S_y(f) = value / f one-sided, from each node's ISF and its
    own flicker coefficient (A^2, one-sided S_i = flicker / f)."""

    # A slow current moves every edge of a cycle by its ISF-weighted mean, so the ISF enters to the first power
    return sum(cycle_mean(phases, sensitivity * numpy.sqrt(flicker)) ** 2 for phases, sensitivity, flicker in node_terms(nodes, "flicker").values())


def white_and_flicker(frequency, density, band=SPLIT_BAND):
    """white (A^2/Hz or V^2/Hz) and flicker of S(f) = white + flicker / f, by least squares relative to S itself
    on the points inside band; a part that comes out negative is taken as zero."""
    frequency, density = paired(frequency, density, ("frequencies", "noise densities"))
    chosen = (frequency >= band[0]) & (frequency <= band[1])
    if chosen.sum() < 3:
        raise FitError(f"{chosen.sum()} noise points between {band[0]:g} and {band[1]:g} Hz, fewer than three")
    if numpy.any(density[chosen] <= 0):
        raise FitError("a noise density is not positive")
    design = numpy.stack([numpy.ones(chosen.sum()), 1 / frequency[chosen]], axis=1) / density[chosen][:, None]
    (white, flicker), *_ = numpy.linalg.lstsq(design, numpy.ones(chosen.sum()), rcond=None)
    return max(float(white), 0.0), max(float(flicker), 0.0)


def reference_jitter(frequency, density, slew, band=REFERENCE_BAND):
    """rms jitter (s) of a reference edge: the voltage noise (one-sided V^2/Hz) integrated over band, over the slew (V/s)."""
    frequency, density = paired(frequency, density, ("frequencies", "noise densities"))
    slew = number(slew, "reference slew")
    if slew == 0:
        raise FitError("the reference buffer has no slew")
    if numpy.any(density < 0) or numpy.any(numpy.diff(frequency) <= 0):
        raise FitError("the reference noise is negative or its frequencies do not rise")
    chosen = (frequency >= band[0]) & (frequency <= band[1])
    if chosen.sum() < 2:
        raise FitError(f"{chosen.sum()} reference noise points between {band[0]:g} and {band[1]:g} Hz")
    variance = float(numpy.trapezoid(density[chosen], frequency[chosen]))
    return math.sqrt(variance) / abs(slew)


def flicker_level(coefficient, frequency):
    """Per-period density of a relative frequency noise S_y = coefficient / f (one-sided) sampled once a period."""
    frequency = numpy.asarray(frequency, float)
    return coefficient / frequency / 2 / REF_PERIOD


def pump_level(white, flicker, on_time, frequency):
    """Per-period density (C^2) of the pump's noise charge: a one-sided current white + flicker / f on for on_time.

    White noise gives a charge variance of white on_time / 2 each period, independent from period to period.
    The flicker part changes little within the on time, so it is taken as a current held over it and sampled once
    a period.
    """
    frequency = numpy.asarray(frequency, float)
    return white * on_time / 2 + flicker / frequency / 2 * on_time ** 2 / REF_PERIOD
