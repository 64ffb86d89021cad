"""Two fits of one corner, figure by figure"""

import argparse
import math
import re
import sys

from model import transfer
from model.parameters import REF_PERIOD, BANDS, FitError, Parameters, Ring

LOCK_NS = (12, 14, 16, 18)
TRIP = 0.2
BENCH_FIGURES = ("lock_time_us", "bandwidth_mhz", "jitter_ps")


def relative(share):
    return lambda before, after: abs(after - before) <= share * abs(before), f"{100 * share:g} %"


def absolute(limit, unit, scale):
    return lambda before, after: abs(after - before) <= limit, f"{limit * scale:g} {unit}"


def leakage_rule(before, after):
    return abs(after - before) <= 5e-12 or abs(after - before) <= 0.2 * abs(before)


def lock_bands(ring, vdd):
    return {n: min(range(BANDS), key=lambda band: abs(ring.frequency(band, vdd / 2) - n / REF_PERIOD)) for n in LOCK_NS}


def row(name, before, after, rule, scale=1.0, unit=""):
    """One figure: (name, before, after, tolerance, passed), with values in the unit shown."""
    check, tolerance = rule
    if before is None or after is None:
        passed = before is None and after is None
    else:
        passed = bool(check(before, after))
    shown = [value if value is None or isinstance(value, str) else value * scale for value in (before, after)]
    return name + (f" ({unit})" if unit else ""), *shown, tolerance, passed


def parameter_rows(before, after):
    """Rows of every figure that the two parameter sets share."""
    if (before.corner, before.vdd) != (after.corner, after.vdd):
        raise FitError(f"fits of {before.corner} at {before.vdd} V and {after.corner} at {after.vdd} V are not of one corner")
    rows = []
    vdd = before.vdd
    picoseconds = absolute(1.5e-12, "ps", 1e12)

    # Ring at the lock bands
    rings = Ring(before.rings[0]), Ring(after.rings[0])
    bands = lock_bands(rings[0], vdd), lock_bands(rings[1], vdd)
    for n in LOCK_NS:
        band = bands[0][n]
        rows.append(row(f"lock band, N = {n}", band, bands[1][n], (lambda old, new: old == new, "same")))
        rows.append(row(f"ring frequency, band {band}, vdd/2", *(ring.frequency(band, vdd / 2) for ring in rings),
                        relative(0.003), 1e-9, "GHz"))
        rows.append(row(f"relative gain, band {band}, vdd/2", *(ring.relative_gain(band, vdd / 2) for ring in rings),
                        relative(0.05), 1.0, "1/V"))

    # Pump, capacitor and leakage
    for direction in ("up", "down"):
        for trim in before.pump_trims:
            for level in before.pump_vctrl:
                rows.append(row(f"pump {direction}, trim {trim}, {level:.3f} V", before.pump(trim, level, direction),
                                after.pump(trim, level, direction), relative(0.02), 1e6, "uA"))
    rows.append(row("C_ctrl", before.c_ctrl, after.c_ctrl, relative(0.01), 1e12, "pF"))
    for level in before.leakage_vctrl:
        rows.append(row(f"leakage, {level:.3f} V", before.leak(level), after.leak(level),
                        (leakage_rule, "5 pA or 20 %"), 1e12, "pA"))

    # Detector
    rows.append(row("overlap", before.overlap, after.overlap, picoseconds, 1e12, "ps"))
    rows.append(row("offset", before.offset, after.offset, picoseconds, 1e12, "ps"))
    for name, window in (("near", "near_window"), ("far", "far_window")):
        for side, index in (("early", 0), ("late", 1)):
            rows.append(row(f"{name} window, {side}", getattr(before, window)[index], getattr(after, window)[index],
                            picoseconds, 1e12, "ps"))
    for name in ("pulse_gain", "far_gain"):
        for index, level in enumerate(before.pump_vctrl):
            values = [None if getattr(fit, name) is None else getattr(fit, name)[index] for fit in (before, after)]
            rows.append(row(f"{name.replace('_', ' ')}, {level:.3f} V", *values, relative(0.03)))

    # Bias and monitor
    rows.append(row("vpre", before.vpre, after.vpre, absolute(2e-3, "mV", 1e3), 1e3, "mV"))
    rows.append(row("vlow trip", before.vlow_trip, after.vlow_trip, absolute(3e-3, "mV", 1e3), 1e3, "mV"))
    rows.append(row("vhigh trip", before.vhigh_trip, after.vhigh_trip, absolute(3e-3, "mV", 1e3), 1e3, "mV"))

    # Select window, in ring periods and in time
    rows.append(row("select skew", before.select_skew, after.select_skew, absolute(0.02, "ring periods", 1.0), 1.0, "ring periods"))
    rows.append(row("release", before.release, after.release, absolute(0.02, "ring periods", 1.0), 1.0, "ring periods"))
    rows.append(row("injection lead", before.injection_lead, after.injection_lead, absolute(1e-12, "ps", 1e12), 1e12, "ps"))
    rows.append(row("release lead", before.release_lead, after.release_lead, absolute(1e-12, "ps", 1e12), 1e12, "ps"))

    # Noise
    rows.append(row("ring_kappa", before.ring_kappa, after.ring_kappa, relative(0.1), 1e9, "ns/sqrt(s)"))
    rows.append(row("reference jitter", before.reference_jitter, after.reference_jitter, relative(0.1), 1e15, "fs"))
    return rows


def printed(text, name):
    """Values of the 'name = value' lines that a bench printed, in order."""
    return [float(value) for value in re.findall(rf"(?m)^{name} = ([-+0-9.eE]+)\s*$", text)]


def choices(text):
    """{N: "band, trim"} of the cold starts that a model bench printed."""
    return {int(n): f"{band}, {trim}" for n, band, trim in re.findall(r"(?m)^cold start at N (\d+): .*?band (\d+), trim (\d+)", text)}


def bench_rows(before_text, after_text):
    """Rows of the model bench's printed figures, matched in the order printed, after the band and trim that
    each cold start chose, on which its bandwidths depend."""
    rules = {"lock_time_us": absolute(0.1, "us", 1.0), "bandwidth_mhz": relative(0.05), "jitter_ps": relative(0.1)}
    chosen = choices(before_text), choices(after_text)
    if not chosen[0] or chosen[0].keys() != chosen[1].keys():
        raise FitError(f"cold starts at N = {sorted(chosen[0])} before and {sorted(chosen[1])} after")
    rows = [row(f"band, trim at N = {n}", chosen[0][n], chosen[1][n], (lambda old, new: old == new, "same")) for n in sorted(chosen[0])]
    for name in BENCH_FIGURES:
        values = printed(before_text, name), printed(after_text, name)
        if not values[0] or len(values[0]) != len(values[1]):
            raise FitError(f"{name}: {len(values[0])} values before and {len(values[1])} after")
        for index, (old, new) in enumerate(zip(*values)):
            rows.append(row(f"{name} [{index}]", old, new, rules[name]))
    return rows


def held_choice_rows(before, after, before_text):
    """Bandwidth of both fits at the band and trim that each cold start of the first chose, at 0.2 V, vdd/2 and
    vdd - 0.2 V, which holds the model apart from the logic's choice of trim."""
    rows = []
    for n, choice in sorted(choices(before_text).items()):
        band, trim = map(int, choice.split(", "))
        for vctrl in (TRIP, before.vdd / 2, before.vdd - TRIP):
            widths = [transfer.bandwidth(transfer.model_gain(fit, band, trim, n, vctrl)) for fit in (before, after)]
            rows.append(row(f"bandwidth at N = {n}, band {band}, trim {trim}, {vctrl:.3f} V", *widths, relative(0.05), 1e-6, "MHz"))
    return rows


def shown(value):
    if value is None:
        return "none"
    return value if isinstance(value, str) else f"{value:.4g}"


def table(rows):
    lines = ["| Figure | Before | After | Tolerance | Result |", "|---|---|---|---|---|"]
    lines += [f"| {name} | {shown(old)} | {shown(new)} | {tolerance} | {'pass' if passed else 'FAIL'} |"
              for name, old, new, tolerance, passed in rows]
    return "\n".join(lines)


def main(arguments):
    parser = argparse.ArgumentParser(description="figures of two fits of one corner against the fit's tolerances")
    parser.add_argument("before")
    parser.add_argument("after")
    parser.add_argument("--logs", nargs=2, metavar=("BEFORE", "AFTER"), help="model bench logs with the printed figures")
    options = parser.parse_args(arguments)
    print(f"comparing {options.after} with {options.before}", flush=True)
    try:
        before, after = Parameters.load(options.before), Parameters.load(options.after)
        rows = parameter_rows(before, after)
        if options.logs:
            texts = [open(path, encoding="utf-8").read() for path in options.logs]
            rows += bench_rows(*texts)
            rows += held_choice_rows(before, after, texts[0])
    except (OSError, FitError) as failure:
        print(f"comparison failed: {failure}")
        return 1
    print(table(rows))
    cpu = [fit.runs.get("cpu_s") for fit in (before, after)]
    if all(isinstance(value, (int, float)) and math.isfinite(value) for value in cpu):
        print(f"ngspice CPU of the fit: {cpu[0] / 60:.2f} minutes before, {cpu[1] / 60:.2f} after")
    failed = [name for name, *_, passed in rows if not passed]
    print(f"{len(rows) - len(failed)} of {len(rows)} figures within tolerance" + (f"; outside: {', '.join(failed)}" if failed else ""))
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
