"""Loop model bench"""

import math
import os
import sys
from pathlib import Path

# This folder comes first on sys.path when a bench runs as a script, and its model.py would hide the model package
sys.path[:] = [entry for entry in sys.path if Path(entry or ".").resolve() != Path(__file__).resolve().parent]

from mdll import measure, spice
from model import cache, noise, transfer
from model.parameters import FitError
from model.transfer import lock_vctrl

COLD_STARTS = {12: "cold_12", 14: "cold_14", 16: "cold_16", 18: "cold_18"}
# The bandwidth's points next to the trips lie this far inside them, so the gain step of the probe stays inside too
TRIP_INSET = 0.005
JITTER_N = 16


def logic_runner():
    """The logic's cocotb runner; without it no lock time or chosen trim exists, so the bench fails."""
    try:
        from logic.tb import runner
    except ImportError as missing:
        raise FitError(f"the logic's runner cannot be imported ({missing}), so lock_time_us and the bandwidth "
                       "with the trim the logic chose cannot be measured") from None
    return runner


def main():
    header, netlist, folder = spice.signoff_files()
    corner = os.environ.get("SIGNOFF_CORNER", "this corner")
    folder = Path(folder)
    runner = logic_runner()

    # Fit the model to the block runs of this corner
    parameters = cache.fit_corner(corner, folder, header, netlist, temperatures=cache.ENDS)
    path = folder / "parameters.json"
    parameters.save(path)
    print(f"model parameters of {corner} written to {path}", flush=True)

    # Cold starts of the logic against the model
    results = runner.run(list(COLD_STARTS.values()), path, folder / "logic")
    figures, chosen = [], {}
    for n, case in COLD_STARTS.items():
        result = results.get(case, {})
        if result.get("lock_time_s") is not None:
            band, trim = int(result["band"]), int(result["trim"])
            print(f"cold start at N {n}: locked after {result['lock_time_s'] * 1e6:.3f} us with band {band}, trim {trim}", flush=True)
            figures.append(("lock_time_us", f"{result['lock_time_s'] * 1e6:.4f}"))
        elif result.get("unlocked_s") is not None:
            # A start that never locks prints the time it ran unlocked, a lower bound of its lock time
            band, trim = int(result["band"]), int(result["trim"])
            print(f"cold start at N {n}: no lock in {result['unlocked_s'] * 1e6:.3f} us"
                  f"{' (cal_fail set)' if result.get('cal_fail') else ''}, band {band}, trim {trim}; "
                  "its lock time is printed as that span, a lower bound", flush=True)
            figures.append(("lock_time_us", f"{result['unlocked_s'] * 1e6:.4f}"))
        else:
            raise FitError(f"cold start at N {n} gave neither a lock time nor an unlocked span: "
                           f"{result.get('failures', 'no result')}")
        if not result.get("passed"):
            print(f"cold start at N {n} failed: {'; '.join(result.get('failures', []))}", flush=True)
        chosen[n] = band, trim
    for name, value in figures:
        print(f"{name} = {value}")

    # Bandwidth with the trim chosen at this corner, at each temperature where the drift can take it
    temperatures = [parameters.temperature, *(other for other in cache.ENDS if other != parameters.temperature)]
    for n, (band, trim) in chosen.items():
        for temperature in temperatures:
            blocks = parameters.at(temperature)
            lock = lock_vctrl(parameters, band, n, temperature, required=temperature == parameters.temperature)
            points, inside = bandwidth_points(lock, blocks.vlow_trip, blocks.vhigh_trip)
            if not inside:
                where = "no vctrl from 0.15 V to vdd - 0.15 V" if lock is None else f"{lock:.3f} V"
                print(f"N {n}, band {band} at {temperature:g} C: the lock vctrl ({where}) lies outside the trips "
                      f"{blocks.vlow_trip:.3f} and {blocks.vhigh_trip:.3f} V, so the logic would relock there; "
                      "the points inside the trips are taken", flush=True)
            for label, vctrl in points:
                g = transfer.model_gain(parameters, band, trim, n, vctrl, temperature)
                width = transfer.bandwidth(g)
                print(f"bandwidth at N {n}, {temperature:g} C, {label} {vctrl:.3f} V, band {band}, trim {trim} chosen at "
                      f"{parameters.temperature:g} C: g {g:.4f}, {width / 1e6:.3f} MHz", flush=True)
                print(f"bandwidth_mhz = {width / 1e6:.4f}", flush=True)

    # Estimate the random jitter at N = 16 with the band and trim of its cold start
    result = results.get(COLD_STARTS[JITTER_N], {})
    if result.get("lock_time_s") is None:
        # Leave jitter_ps unprinted, so its row fails for want of a figure while lock_time_us keeps its own
        print(f"no jitter estimate: the cold start at N {JITTER_N} did not lock, so the logic chose no trim for it, "
              "and jitter_ps has no figure", flush=True)
        return 0
    band, trim = int(result["band"]), int(result["trim"])
    vctrl = lock_vctrl(parameters, band, JITTER_N)
    estimate = noise.Estimate(parameters, n=JITTER_N, trim=trim, band=band, vctrl=vctrl)
    jitter = estimate.jitter()
    print(f"random jitter at N = {JITTER_N}, 10 kHz to 125 MHz, band {band} and trim {trim} of the cold start, vctrl {vctrl:.3f} V, "
          f"g {estimate.g:.3f}: " + ", ".join(f"{name} {value * 1e12:.3f} ps" for name, value in jitter.items()), flush=True)
    print("jitter_ps is an estimate from the ISF and .noise through the model's transfers, not a noise simulation", flush=True)
    noise.plot(estimate, folder / "phase_noise.png", f"Phase noise at {corner}, N = {JITTER_N} (model, estimate from ISF and .noise)")
    print(f"jitter_ps = {jitter['total'] * 1e12:.4f}", flush=True)
    return 0


def bandwidth_points(lock, low_trip, high_trip, inset=TRIP_INSET):
    """(label, vctrl) of the bandwidth's points, rising, and whether the lock vctrl lies within the trips.

    The points are just inside each trip and the lock vctrl where it lies within them; a lock vctrl of None
    lies outside.
    """
    if not all(isinstance(value, (int, float)) and math.isfinite(value) for value in (low_trip, high_trip, inset)):
        raise FitError(f"trips {low_trip!r} and {high_trip!r} with an inset of {inset!r}")
    if not (0 < inset and low_trip + inset < high_trip - inset):
        raise FitError(f"no vctrl lies {inset * 1e3:g} mV inside both trips {low_trip:.3f} and {high_trip:.3f} V")
    inside = lock is not None and math.isfinite(lock) and low_trip <= lock <= high_trip
    points = [(f"vlow trip + {inset * 1e3:g} mV", low_trip + inset)]
    if inside:
        points.append(("lock vctrl", float(lock)))
    points.append((f"vhigh trip - {inset * 1e3:g} mV", high_trip - inset))
    return points, inside


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationFailed, measure.MeasurementFailed, FitError) as failure:
        print(f"model bench failed: {failure}", flush=True)
        sys.exit(1)
