"""Logic bench measurements"""

import math

from mdll.measure import MeasurementFailed
from model.parameters import REF_PERIOD as REFERENCE_PERIOD

SETTLE_LIMIT = 2e-12
FINAL_PERIODS = 32
RISE_PERIODS = 4


def _flags(values, name):
    flags = []
    for value in values:
        if value not in (0, 1, True, False):
            raise MeasurementFailed(f"{name} holds {value!r}, not a flag")
        flags.append(bool(value))
    return flags


def _numbers(values, name):
    numbers = []
    for value in values:
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise MeasurementFailed(f"{name} holds {value!r}, not a number")
        numbers.append(float(value))
    return numbers


def rises(lock):
    """Periods in which the lock flag is high after a low period."""
    flags = _flags(lock, "lock")
    return [k for k in range(1, len(flags)) if flags[k] and not flags[k - 1]]


def falls(lock):
    flags = _flags(lock, "lock")
    return [k for k in range(1, len(flags)) if flags[k - 1] and not flags[k]]


def lock_time(lock, release, period=REFERENCE_PERIOD):
    """Time from the reset release (a period index) to the first lock rise, in seconds."""
    flags = _flags(lock, "lock")
    if not 0 <= release < len(flags):
        raise MeasurementFailed(f"reset release at period {release} lies outside the {len(flags)} periods recorded")
    if not period > 0:
        raise MeasurementFailed(f"reference period {period!r} is not positive")
    if flags[release]:
        raise MeasurementFailed("the lock flag is already high at the reset release")
    for k in range(release, len(flags)):
        if flags[k]:
            return (k - release) * period
    raise MeasurementFailed("the lock flag never rose after the reset release")


def final_error(error, start, end):
    """Median of the last settled errors of a locked stretch, skipping periods without a comparison."""
    values = [value for value in _numbers(error[start:end], "error")[-FINAL_PERIODS:] if not math.isnan(value)]
    if not values:
        raise MeasurementFailed(f"no comparison between periods {start} and {end}")
    values.sort()
    middle = len(values) // 2
    return values[middle] if len(values) % 2 else 0.5 * (values[middle - 1] + values[middle])


def early_locks(lock, error, end=None, limit=SETTLE_LIMIT):
    """Lock rises while the error lies more than limit from the final error of the stretch that the rise starts.

    A stretch ends where lock falls or at end (a period index), so a disturbance after that point does not move
    the final value. The error at a rise is the mean of the last four compared periods up to it, because the
    model's error carries a random jitter of its own that says nothing about settling. Returns the count and the
    largest distance found.
    """
    flags = _flags(lock, "lock")
    errors = _numbers(error, "error")
    if len(flags) != len(errors):
        raise MeasurementFailed(f"{len(flags)} lock flags against {len(errors)} errors")
    end = len(flags) if end is None else end
    if not 0 < end <= len(flags):
        raise MeasurementFailed(f"end {end} lies outside the {len(flags)} periods recorded")
    count = 0
    worst = 0.0
    for k in rises(flags[:end]):
        stop = k
        while stop < end and flags[stop]:
            stop += 1
        final = final_error(errors, k, stop)
        recent = [value for value in errors[max(k - RISE_PERIODS + 1, 0):k + 1] if not math.isnan(value)]
        if not recent:
            raise MeasurementFailed(f"no comparison at the lock rise in period {k}")
        distance = abs(sum(recent) / len(recent) - final)
        worst = max(worst, distance)
        if distance > limit:
            count += 1
    return count, worst


def gain_from_counts(first, second, periods=64, pulses=16, wrap=None):
    """Loop gain g from two counts of ring periods around a train of cal_up pulses half a ring period wide.

    Each pulse moves the frequency by g / (2 N), so a window of K reference periods moves by K pulses g / 2 counts,
    512 g for 64 periods and 16 pulses. With wrap, the counts are taken modulo wrap.
    """
    first, second = _numbers([first, second], "count")
    if not all(math.isfinite(value) for value in (first, second)):
        raise MeasurementFailed(f"counts {first!r} and {second!r} are not finite")
    if periods <= 0 or pulses <= 0:
        raise MeasurementFailed(f"{periods} periods and {pulses} pulses cannot give a gain")
    change = second - first
    if wrap is not None:
        change = (change + wrap / 2) % wrap - wrap / 2
    return 2 * change / (periods * pulses)


def worst_gain_error(gains, target=0.09):
    """Largest relative distance of a set of gains from the target, and the gain that gave it."""
    values = _numbers(gains, "gain")
    if not values:
        raise MeasurementFailed("no gain to judge")
    if any(math.isnan(value) for value in values):
        raise MeasurementFailed("a gain is not a number")
    worst = max(values, key=lambda value: abs(value / target - 1))
    return abs(worst / target - 1), worst


def stale_n_periods(nsel, on):
    """Periods in which injection, the detector or lock is on while nsel differs from its value in the last period
    with all three off. The first period counts as off, so a change there is not judged."""
    codes = []
    for value in nsel:
        if isinstance(value, bool) or value not in (0, 1, 2, 3):
            raise MeasurementFailed(f"nsel holds {value!r}, not a 2-bit code")
        codes.append(int(value))
    flags = _flags(on, "on")
    if len(codes) != len(flags):
        raise MeasurementFailed(f"{len(codes)} nsel codes against {len(flags)} enable flags")
    stale = []
    settled = codes[0] if codes else None
    for k, (code, active) in enumerate(zip(codes, flags)):
        if not active:
            settled = code
        elif code != settled:
            stale.append(k)
    return stale


def trips_while_locked(lock, beyond, limit):
    """Crossings of a vmon trip level met with lock high, each with the period in which lock fell.

    A crossing is the first period of a run in which the model's vctrl lies beyond a trip level, and it counts when
    lock is high somewhere in that run. The fall is None when lock is still high limit periods after the first locked
    period of the run.
    """
    flags = _flags(lock, "lock")
    outside = _flags(beyond, "beyond")
    if len(flags) != len(outside):
        raise MeasurementFailed(f"{len(flags)} lock flags against {len(outside)} vmon flags")
    if limit < 1:
        raise MeasurementFailed(f"a limit of {limit} periods cannot be met")
    crossings = []
    k = 0
    while k < len(outside):
        if not outside[k]:
            k += 1
            continue
        stop = k
        while stop < len(outside) and outside[stop]:
            stop += 1
        locked = [j for j in range(k, stop) if flags[j]]
        if locked:
            fall = next((j for j in range(locked[0], len(flags)) if not flags[j]), None)
            crossings.append((k, None if fall is None or fall - locked[0] > limit else fall))
        k = stop
    return crossings
