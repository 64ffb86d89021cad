"""Loop model bench"""

import os
import sys
from pathlib import Path

# This folder comes first on sys.path when a bench runs as a script, and its model.py would hide the model package
sys.path[:] = [entry for entry in sys.path if Path(entry or ".").resolve() != Path(__file__).resolve().parent]

import numpy

from mdll import measure, spice
from model import fit, noise, transfer
from model.loop import Loop
from model.parameters import REF_PERIOD, FitError

COLD_STARTS = {12: "cold_12", 14: "cold_14", 16: "cold_16", 18: "cold_18"}
TRIP = 0.2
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
    parameters = fit.fit_corner(corner, folder, header, netlist)
    path = folder / "parameters.json"
    parameters.save(path)
    print(f"model parameters of {corner} written to {path}", flush=True)

    # Cold starts of the logic against the model
    results = runner.run(list(COLD_STARTS.values()), path, folder / "logic")
    figures = []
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

        # Bandwidth with that trim where the drift can take vctrl
        for vctrl in (TRIP, parameters.vdd / 2, parameters.vdd - TRIP):
            g = transfer.model_gain(parameters, band, trim, n, vctrl)
            width = transfer.bandwidth(g)
            print(f"bandwidth at N {n}, band {band}, trim {trim}, vctrl {vctrl:.3f} V: g {g:.4f}, bandwidth {width / 1e6:.3f} MHz", flush=True)
            figures.append(("bandwidth_mhz", f"{width / 1e6:.4f}"))

    for name, value in figures:
        print(f"{name} = {value}")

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


def lock_vctrl(parameters, band, n):
    """vctrl at which the model locks in the band given: N ring periods last the reference period plus the
    injection lead and the detector's offset."""
    loop = Loop(parameters)
    grid = numpy.linspace(0.15, parameters.vdd - 0.15, 561)
    frequencies = numpy.array([loop.frequency(band, vctrl) for vctrl in grid])
    target = n / (REF_PERIOD + parameters.injection_lead + parameters.offset)
    best = int(numpy.argmin(numpy.abs(frequencies - target)))
    if abs(frequencies[best] / target - 1) > 0.005:
        raise FitError(f"band {band} does not reach {target / 1e9:.3f} GHz between 0.15 V and vdd - 0.15 V")
    return float(grid[best])


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationFailed, measure.MeasurementFailed, FitError) as failure:
        print(f"model bench failed: {failure}", flush=True)
        sys.exit(1)
