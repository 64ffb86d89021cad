"""Model against the transistor loop"""

import copy
import re
import sys
from pathlib import Path

import numpy

from model import transfer
from model.parameters import REF_PERIOD, FitError

PERIODS = 40
# Periods within the pulse reach that a small-signal g is fitted over, at least
NEAR_LEAST = 8


def agreement(transistor, model, reach, periods=PERIODS):
    """Model error in percent, with g of each, from two settling responses e[k] that start at the same state.

    g is fitted to each over its periods within the detector's pulse reach of its own final value, so that it is
    the small-signal gain that sets the bandwidth; the first errors lie several reaches out, where the far gain
    rules. The error is the larger of the difference in g as a share of the model's g and the largest difference
    of e[k] over the first periods, each relative to that final value, as a share of the transistor's first error.
    """
    transistor = numpy.asarray(transistor, float)
    model = numpy.asarray(model, float)
    if len(transistor) < periods or len(model) < periods:
        raise FitError(f"agreement needs {periods} periods of each response, not {len(transistor)} and {len(model)}")
    if not reach > 0:
        raise FitError(f"the pulse reach {reach!r} is not a positive time")
    g_transistor, final_transistor, start_transistor = near_gain(transistor, reach, "transistor")
    g_model, final_model, start_model = near_gain(model, reach, "model")
    relative_transistor = transistor[:periods] - final_transistor
    relative_model = model[:periods] - final_model
    first = abs(relative_transistor[0])
    if first == 0:
        raise FitError("the transistor response starts at its final value")
    gain_error = abs(g_transistor - g_model) / g_model
    shape_error = float(numpy.max(numpy.abs(relative_transistor - relative_model))) / first
    return {"model_error_pct": 100 * max(gain_error, shape_error), "gain_error_pct": 100 * gain_error,
            "shape_error_pct": 100 * shape_error, "g_transistor": g_transistor, "g_model": g_model,
            "final_transistor": final_transistor, "final_model": final_model, "reach": reach,
            "near_from": (start_transistor, start_model)}


def near_gain(errors, reach, name):
    """(g, final value, first period) of a decay fitted over the periods from which e[k] stays within reach of its
    final value; the final value is refitted over those periods until the first period holds."""
    _, final, _ = transfer.fit_decay(errors)
    start = None
    for _ in range(5):
        outside = numpy.nonzero(numpy.abs(errors - final) > reach)[0]
        first = int(outside[-1]) + 1 if len(outside) else 0
        if len(errors) - first < NEAR_LEAST:
            raise FitError(f"the {name} response stays within {reach * 1e12:.2f} ps of its final value for "
                           f"{len(errors) - first} periods, fewer than {NEAR_LEAST}")
        g, final, _ = transfer.fit_decay(errors[first:])
        if first == start:
            break
        start = first
    return g, final, first


def model_response(parameters, n, band, trim, vctrl, periods, step=None):
    """e[k] of the model from the transistor run's preset state: align step, then detector one period later.

    With the loop run's step limit given, the ring runs as ngspice runs it at that step.
    """
    if step is not None:
        parameters = at_step(parameters, step, n)
    return transfer.settle(parameters, band, trim, n, vctrl, periods)


def at_step(parameters, step, n):
    """A copy of the parameters whose ring is moved from the step of its own runs to a loop run's step limit."""
    share = step * n / REF_PERIOD
    scale = 1 + parameters.step_slowing * (share ** 2 - parameters.ring_step ** 2)
    moved = copy.deepcopy(parameters)
    for table in moved.rings:
        table.frequency = (numpy.asarray(table.frequency) * scale).tolist()
    return moved


def run_step(waves):
    """Step limit of a loop run: its longest time step."""
    time = numpy.asarray(waves["time"], float)
    if len(time) < 2 or not numpy.all(numpy.diff(time) >= 0):
        raise FitError("the loop run's time points do not run forward")
    return float(numpy.max(numpy.diff(time)))


def start_vctrl(waves):
    """vctrl of a loop run at its first reference edge, after the supply's rise has moved it from its preset.

    The supply ramps from zero with vctrl set, and the pump's coupling lifts vctrl by 0.3 to 1.0 mV (ss to ff)
    in the first 0.25 ns, about 10 ps of the first error; the run holds that level up to the align step.
    """
    from mdll import loop

    time, vctrl = numpy.asarray(waves["time"], float), numpy.asarray(waves["v(xcore.vctrl)"], float)
    if not len(time) or time[-1] < loop.FIRST_EDGE or not numpy.all(numpy.isfinite(vctrl)):
        raise FitError("the loop run ends before its first reference edge or holds no finite vctrl")
    return float(numpy.interp(loop.FIRST_EDGE, time, vctrl))


def settled_reach(parameters, waves):
    """The detector's fitted pulse reach at the loop run's last vctrl."""
    vctrl = numpy.asarray(waves["v(xcore.vctrl)"], float)
    if not len(vctrl) or not numpy.isfinite(vctrl[-1]):
        raise FitError("the loop run holds no finite vctrl at its end")
    return parameters.reach(float(vctrl[-1]))


def presets(log_text):
    """(N, band, trim, vctrl) of the main run from a loop bench's log."""
    found = re.search(r"running main: N (\d+), band (\d+), trim (\d+), vctrl ([\d.]+) V", log_text)
    if not found:
        raise FitError("no main run in the log")
    return int(found[1]), int(found[2]), int(found[3]), float(found[4])


def report(result, prefix=""):
    (start_transistor, start_model), reach = result["near_from"], result["reach"] * 1e12
    print(f"{prefix}g within {reach:.2f} ps of the final error, from period {start_transistor} of the transistor settling "
          f"{result['g_transistor']:.4f} and from period {start_model} of the model's {result['g_model']:.4f} "
          f"({result['gain_error_pct']:.1f} %); largest e[k] difference over {PERIODS} periods "
          f"{result['shape_error_pct']:.1f} % of the first error; final error {result['final_transistor'] * 1e12:+.2f} ps "
          f"on transistors, {result['final_model'] * 1e12:+.2f} ps in the model", flush=True)


def offline(corner, saved, fit_folder, parameters_path=None):
    """Agreement from a saved main run: its raw file and the log that names its presets.

    The model is fitted at the corner in fit_folder, or taken from a parameters file that such a fit wrote.
    """
    from mdll import loop, spice
    from model import fit
    from model.parameters import Parameters

    saved = Path(saved)
    n, band, trim, vctrl = presets((saved / "command.log").read_text())
    if parameters_path:
        parameters = Parameters.load(parameters_path)
        print(f"{corner}: parameters from {parameters_path} ({parameters.source})", flush=True)
    else:
        parameters = fit.fit_corner(corner, fit_folder)
    raw = saved / "main" / ("run_fine.raw" if (saved / "main" / "run_fine.raw").exists() else "run.raw")
    run = loop.Run("main", n, band, trim, vctrl, 58)
    waves = spice.read_raw(raw)
    _, errors = loop.ring_errors(run, waves, parameters.vdd)
    start, step = start_vctrl(waves), run_step(waves)
    model = model_response(parameters, n, band, trim, start, len(errors), step)
    print(f"{corner}: main run {raw.parent.parent.name}/{raw.name}, N {n}, band {band}, trim {trim}, vctrl preset {vctrl:.4f} V, "
          f"{start:.4f} V at the first reference edge, step limit {step * 1e12:.2f} ps, {len(errors)} compared periods", flush=True)
    print("transistor e[k] (ps): " + " ".join(f"{value * 1e12:.1f}" for value in errors[:12]))
    print("model e[k] (ps):      " + " ".join(f"{value * 1e12:.1f}" for value in model[:12]))
    result = agreement(errors, model, settled_reach(parameters, waves))
    report(result, f"{corner}: ")
    print(f"model_error_pct = {result['model_error_pct']:.2f}")
    return result


if __name__ == "__main__":
    if len(sys.argv) not in (4, 5):
        print("usage: python3 -m model.compare CORNER SAVED_BENCH_FOLDER FIT_FOLDER [PARAMETERS_JSON]")
        sys.exit(2)
    offline(*sys.argv[1:])
