"""Waveform measurements"""

import numpy


class MeasurementFailed(ValueError):
    pass


def _series(values, name, least=1, increasing=None):
    """A finite 1-D float array of at least least values; increasing is None, "strict" or "loose"."""
    if values is None:
        raise MeasurementFailed(f"{name} is missing")
    try:
        values = numpy.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise MeasurementFailed(f"{name} is not a sequence of numbers") from None
    if values.ndim != 1:
        raise MeasurementFailed(f"{name} must be one sequence of numbers")
    if len(values) < least:
        raise MeasurementFailed(f"{name} holds {len(values)} values, fewer than {least}")
    if not numpy.all(numpy.isfinite(values)):
        raise MeasurementFailed(f"{name} holds a value that is not finite")
    step = numpy.diff(values)
    if increasing == "strict" and numpy.any(step <= 0):
        raise MeasurementFailed(f"{name} does not increase strictly")
    if increasing == "loose" and numpy.any(step < 0):
        raise MeasurementFailed(f"{name} runs backwards")
    return values


def _number(value, name, positive=True):
    try:
        value = float(value)
    except (TypeError, ValueError):
        raise MeasurementFailed(f"{name} is not a number: {value!r}") from None
    if not numpy.isfinite(value) or (positive and value <= 0):
        raise MeasurementFailed(f"{name} must be a finite{' positive' if positive else ''} number, not {value}")
    return value


def _whole(value, name):
    if isinstance(value, bool) or not isinstance(value, (int, numpy.integer)) or value < 1:
        raise MeasurementFailed(f"{name} must be a whole number of at least 1, not {value!r}")
    return int(value)


def crossings(time, value, level, edge="rise"):
    """Times at which value crosses level, by linear interpolation; edge is rise, fall or both."""
    time = numpy.asarray(time, dtype=float)
    value = numpy.asarray(value, dtype=float)
    if time.shape != value.shape or time.ndim != 1 or len(time) < 2:
        raise MeasurementFailed("time and value need one equal length of two or more samples")
    if not (numpy.all(numpy.isfinite(time)) and numpy.all(numpy.isfinite(value))):
        raise MeasurementFailed("the waveform holds a value that is not finite")
    if numpy.any(numpy.diff(time) < 0):
        raise MeasurementFailed("time runs backwards")
    above = value >= level
    rising = ~above[:-1] & above[1:]
    falling = above[:-1] & ~above[1:]
    chosen = {"rise": rising, "fall": falling, "both": rising | falling}.get(edge)
    if chosen is None:
        raise MeasurementFailed(f"edge is rise, fall or both, not {edge!r}")
    index = numpy.nonzero(chosen)[0]
    share = (level - value[index]) / (value[index + 1] - value[index])
    return time[index] + share * (time[index + 1] - time[index])


def frequency(time, value, level, skip=2, least=4):
    """Mean frequency from rising crossings after the first skip edges, over at least least periods."""
    edges = crossings(time, value, level, "rise")[skip:]
    if len(edges) < least + 1:
        raise MeasurementFailed(f"{len(edges)} rising edges after the first {skip}, fewer than {least + 1}")
    return (len(edges) - 1) / (edges[-1] - edges[0])


def skew_at_zero(skews, charges):
    """Skew at which the net charge per period crosses zero, interpolated between the bracketing points.

    skews must increase strictly; the result is in the unit of skews. Exactly one sign change is
    allowed, and a charge of exactly zero at one point between the two signs is taken as the answer.
    """
    skews = _series(skews, "skews", least=2, increasing="strict")
    charges = _series(charges, "charges", least=2)
    if len(skews) != len(charges):
        raise MeasurementFailed(f"{len(skews)} skews against {len(charges)} charges")

    # find the sign changes among the nonzero points
    signed = numpy.nonzero(charges)[0]
    changes = [(first, second) for first, second in zip(signed[:-1], signed[1:])
               if numpy.sign(charges[first]) != numpy.sign(charges[second])]
    if not changes:
        raise MeasurementFailed("the net charge does not change sign over the sweep")
    if len(changes) > 1:
        raise MeasurementFailed(f"the net charge changes sign {len(changes)} times over the sweep")
    first, second = changes[0]

    # take an exact zero, else interpolate
    if second - first == 2:
        return float(skews[first + 1])
    if second - first > 2:
        raise MeasurementFailed("the net charge is zero over more than one point")
    share = -charges[first] / (charges[second] - charges[first])
    return float(skews[first] + share * (skews[second] - skews[first]))


def sidebands(edges, f_ref, f_out=None):
    """Reference sidebands of a clock from its rising-edge times, in dBc, for k = 1 up to f_out/(2 f_ref).

    The edges are compared with an ideal clock at their mean frequency over the longest whole number
    of reference periods (at least two) from the first edge. The timing error e of each edge holds a
    component of amplitude a at k f_ref, which phase-modulates the carrier f_out by 2 pi f_out a
    radians and so gives a sideband of 20 log10(pi f_out a) dBc on each side. f_out, where given,
    sets the edges per reference period and must agree with the edges' mean frequency within 1 %.
    The edges sample the error at f_out, so a tone at exactly f_out/2 shows only its part in phase
    with the edges, and the small-angle form holds while pi f_out a is well under 1.
    """
    edges = _series(edges, "edges", least=3, increasing="strict")
    f_ref = _number(f_ref, "f_ref")
    mean = (len(edges) - 1) / (edges[-1] - edges[0])
    if f_out is None:
        f_out = mean
    f_out = _number(f_out, "f_out")
    if abs(mean / f_out - 1) > 0.01:
        raise MeasurementFailed(f"the edges run at {mean:.6g} Hz, not at f_out = {f_out:.6g} Hz")

    # cut a whole number of reference periods
    ratio = f_out / f_ref
    if ratio < 2:
        raise MeasurementFailed(f"f_out / f_ref is {ratio:.3g}, under 2, so there is no sideband to measure")
    periods = int((len(edges) - 0.75) // ratio)
    if periods < 2:
        raise MeasurementFailed(f"{len(edges)} edges cover fewer than two reference periods")
    count = int(round(periods * ratio))
    window = edges[:count + 1]

    # error against the ideal clock through both ends
    ideal = window[0] + numpy.arange(count + 1) * (window[-1] - window[0]) / count
    error = (window - ideal)[:-1]
    spectrum = numpy.fft.rfft(error) / count
    orders = numpy.arange(1, count // 2 // periods + 1)
    amplitude = 2 * numpy.abs(spectrum[orders * periods])

    # A tone at exactly half the edge rate appears at its full amplitude in one bin, not at half.
    amplitude[2 * orders * periods == count] /= 2

    # The rounding of the edge times sets the floor, so a perfect clock gives a finite figure.
    floor = numpy.finfo(float).eps * numpy.abs(window).max()
    carrier = count / (window[-1] - window[0])
    return 20 * numpy.log10(numpy.pi * carrier * numpy.maximum(amplitude, floor))


def spur_dbc(edges, f_ref, f_out=None):
    """Largest reference sideband of a clock from its rising-edge times, in dBc (see sidebands)."""
    return float(numpy.max(sidebands(edges, f_ref, f_out)))


def injected_error(edges, reference_edges, n, periods):
    """Settled error of an MDLL from its output edges: the injected period less the ring's own period.

    The injected period is the output period that holds a reference edge, so it ends on the first output
    edge after it. This holds for an output taken up to one output period behind the multiplexer (clk_out
    follows ref_p by about half a ring period plus its buffer). Reference edges outside the span of the
    output edges are passed over. Over the last periods reference periods, the result is the mean injected
    period less the mean of the n - 1 ring periods before each, in the unit of the edges (negative: the
    injected period is short).
    """
    edges = _series(edges, "edges", least=2, increasing="strict")
    reference = _series(reference_edges, "reference_edges", least=1, increasing="strict")
    n = _whole(n, "n")
    periods = _whole(periods, "periods")
    if n < 2:
        raise MeasurementFailed(f"n must be at least 2 to have a ring period beside the injected one, not {n}")

    # output edge that ends the period holding each reference edge
    inside = reference[(reference > edges[0]) & (reference < edges[-1])]
    ends = numpy.searchsorted(edges, inside, side="right")
    if numpy.any(numpy.diff(ends) != n):
        raise MeasurementFailed(f"the reference periods hold {sorted(set(numpy.diff(ends).tolist()))} output periods, not {n}")

    # injected period and the ring periods before it
    ends = ends[ends >= n]
    if len(ends) < periods:
        raise MeasurementFailed(f"{len(ends)} reference periods with {n} output periods before their edge, fewer than {periods}")
    spans = numpy.diff(edges)
    ends = ends[-periods:]
    injected = spans[ends - 1]
    own = numpy.concatenate([spans[end - n:end - 1] for end in ends])
    return float(injected.mean() - own.mean())


def phase_errors(ref_edges, out_edges, n):
    """Error of the output edge n edges on in each reference period, against the next reference edge.

    The output edge nearest the first reference edge is the aligned one, and it must lie within half
    an output period of it. Counting on from there, value k is output edge (k + 1) n minus reference
    edge k + 1, in the unit of the edges, for every reference edge that the output edges reach. A
    period with a wrong edge count shifts every later value by whole output periods. In an MDLL
    pass the ring's own edge at the mux input (ring_p), because at clk_out the nth edge has been
    replaced by the injected one and carries no error.
    """
    ref = _series(ref_edges, "ref_edges", least=2, increasing="strict")
    out = _series(out_edges, "out_edges", least=2, increasing="strict")
    n = _whole(n, "n")

    # align on the first reference edge
    period = numpy.median(numpy.diff(out))
    anchor = int(numpy.argmin(numpy.abs(out - ref[0])))
    if abs(out[anchor] - ref[0]) > period / 2:
        raise MeasurementFailed("no output edge lies within half a period of the first reference edge")

    # count n edges a period
    index = anchor + n * numpy.arange(1, len(ref))
    reached = index < len(out)
    if not reached.any():
        raise MeasurementFailed(f"the output edges end before {n} edges past the first reference edge")
    return out[index[reached]] - ref[1:][reached]


def window_errors(ref_edges, out_edges, window_rises, window_falls):
    """Error of the output edge inside each select window against the nearest reference edge.

    The select window is timed from the ring itself, so it always holds the ring's own edge, even
    where the error is larger than half a ring period and phase_errors() has no edge to anchor on.
    Each window must hold exactly one output edge. A window that is still open at the end is dropped.
    """
    ref = _series(ref_edges, "ref_edges", least=1, increasing="strict")
    out = _series(out_edges, "out_edges", least=1, increasing="strict")
    rises = _series(window_rises, "window_rises", least=1, increasing="strict")
    falls = _series(window_falls, "window_falls", least=1, increasing="strict")

    # pair each rise with the next fall
    errors = []
    for rise in rises:
        after = falls[falls > rise]
        if not len(after):
            break
        inside = out[(out > rise) & (out < after[0])]
        if len(inside) != 1:
            raise MeasurementFailed(f"the window at {rise:.6g} holds {len(inside)} output edges, not one")
        errors.append(inside[0] - ref[numpy.argmin(numpy.abs(ref - inside[0]))])
    if not errors:
        raise MeasurementFailed("no select window closes inside the run")
    return numpy.asarray(errors)


def count_errors(ref_edges, out_edges, n):
    """Reference periods that do not hold exactly n output rising edges.

    A period runs from one reference rising edge up to, but not including, the next, so an output
    edge at exactly a reference edge belongs to the period that it starts.
    """
    ref = _series(ref_edges, "ref_edges", least=2, increasing="strict")
    out = _series(out_edges, "out_edges", least=1, increasing="strict")
    n = _whole(n, "n")
    held = numpy.diff(numpy.searchsorted(out, ref, side="left"))
    return int(numpy.count_nonzero(held != n))


def sel_margin(select_edges, input_edges, period):
    """Least time from a select edge to a transition at either mux input, in percent of period.

    select_edges holds the select's rising and falling edges in time order. input_edges holds the
    transitions at the mux inputs, either as several sequences (one for each input, each in time
    order) or as one merged sequence in any order.
    """
    select = _series(select_edges, "select_edges", least=1, increasing="strict")
    period = _number(period, "period")

    # merge the input transitions
    if isinstance(input_edges, (list, tuple)) and input_edges and all(numpy.ndim(part) == 1 for part in input_edges):
        parts = [_series(part, f"input_edges[{index}]", increasing="strict") for index, part in enumerate(input_edges)]
        inputs = numpy.sort(numpy.concatenate(parts))
    else:
        inputs = numpy.sort(_series(input_edges, "input_edges"))

    # nearest input transition on either side
    place = numpy.searchsorted(inputs, select)
    before = inputs[numpy.clip(place - 1, 0, len(inputs) - 1)]
    after = inputs[numpy.clip(place, 0, len(inputs) - 1)]
    gap = numpy.minimum(numpy.abs(select - before), numpy.abs(after - select))
    return float(100 * gap.min() / period)


def settled(errors, tolerance, count):
    """Whether the last count errors lie within tolerance of their mean, and that mean (the final error)."""
    errors = _series(errors, "errors", least=1)
    tolerance = _number(tolerance, "tolerance", positive=False)
    if tolerance < 0:
        raise MeasurementFailed(f"tolerance is negative: {tolerance}")
    count = _whole(count, "count")
    if len(errors) < count:
        raise MeasurementFailed(f"{len(errors)} errors, fewer than the {count} to judge")
    tail = errors[-count:]
    final = float(tail.mean())
    return bool(numpy.all(numpy.abs(tail - final) <= tolerance)), final


def stall(edges, period, limit=2.0, start=None, stop=None):
    """True if the clock holds still for over limit periods between two edges.

    Where start or stop is given, only the edges inside that window count and the gaps from start to
    the first edge and from the last edge to stop count too. Give stop (the end of the run) to catch
    a clock that stops for good, which leaves no long gap between its own edges.
    """
    edges = _series(edges, "edges", least=1 if start is not None or stop is not None else 2, increasing="strict")
    period = _number(period, "period")
    limit = _number(limit, "limit")

    # bound the window
    points = edges
    if start is not None:
        start = _number(start, "start", positive=False)
        points = numpy.concatenate([[start], points[points >= start]])
    if stop is not None:
        stop = _number(stop, "stop", positive=False)
        points = numpy.concatenate([points[points <= stop], [stop]])
    if len(points) < 2 or numpy.any(numpy.diff(points) < 0):
        raise MeasurementFailed("the window from start to stop is empty or reversed")
    return bool(numpy.any(numpy.diff(points) > limit * period))


def held_pulses(time, value, level, longest, start=None):
    """High pulses of value, by its crossings of level, that last longer than longest.

    Only pulses that rise at or after start count (default: all). A pulse still high at the end of
    the run lasts to the last sample, and one high from the first sample is taken from there, so a
    latch that never clears is counted however the run ends.
    """
    time = _series(time, "time", least=2, increasing="loose")
    value = _series(value, "value", least=2)
    if len(value) != len(time):
        raise MeasurementFailed(f"{len(value)} samples against {len(time)} time points")
    level = _number(level, "level")
    longest = _number(longest, "longest")

    # pair each rise with the next fall
    rises = crossings(time, value, level, "rise")
    falls = crossings(time, value, level, "fall")
    if value[0] >= level:
        rises = numpy.concatenate([[time[0]], rises])
    if start is not None:
        rises = rises[rises >= _number(start, "start", positive=False)]
    widths = []
    for rise in rises:
        after = falls[falls > rise]
        widths.append((after[0] if len(after) else time[-1]) - rise)
    return int(numpy.count_nonzero(numpy.asarray(widths) > longest))


def mean_power(time, current, volts, start, stop):
    """Mean power that a supply delivers from start to stop, in watts for seconds, amperes and volts.

    current is the current through the supply source as ngspice gives it (i(vdd)), which is positive
    into the source's positive node, so it is negative while the circuit draws. The power is the
    mean of -volts * current over the window, not of its magnitude, because charge that the circuit
    returns to the supply during an edge must be taken off. volts is one value or a waveform on time.
    A window with no net power drawn fails, because that means a swapped sign or a floating supply.
    """
    time = _series(time, "time", least=2, increasing="loose")
    current = _series(current, "current", least=2)
    if len(current) != len(time):
        raise MeasurementFailed(f"{len(current)} current samples against {len(time)} time points")
    if numpy.ndim(volts) == 0:
        volts = _number(volts, "volts")
    else:
        volts = _series(volts, "volts", least=2)
        if len(volts) != len(time):
            raise MeasurementFailed(f"{len(volts)} voltage samples against {len(time)} time points")
    start = _number(start, "start", positive=False)
    stop = _number(stop, "stop", positive=False)
    if not time[0] <= start < stop <= time[-1]:
        raise MeasurementFailed(f"the window {start:g} to {stop:g} is not inside the run {time[0]:g} to {time[-1]:g}")

    # integrate the window, ends interpolated
    power = -volts * current
    inside = (time > start) & (time < stop)
    points = numpy.concatenate([[start], time[inside], [stop]])
    values = numpy.concatenate([[numpy.interp(start, time, power)], power[inside], [numpy.interp(stop, time, power)]])
    mean = float(numpy.sum(0.5 * (values[1:] + values[:-1]) * numpy.diff(points)) / (stop - start))
    if mean <= 0:
        raise MeasurementFailed(f"the supply takes in {-mean:.4g} W net; pass i(vdd) as ngspice gives it")
    return mean
