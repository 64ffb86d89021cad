"""Loop model bench"""

import os
import sys
from pathlib import Path

from mdll import measure, spice
from model import fit, noise, transfer
from model.parameters import FitError

COLD_STARTS = {12: "cold_12", 14: "cold_14", 16: "cold_16", 18: "cold_18"}
TRIP = 0.2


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

    # Fit the model to the block runs of this corner
    parameters = fit.fit_corner(corner, folder, header, netlist)
    path = folder / "parameters.json"
    parameters.save(path)
    print(f"model parameters of {corner} written to {path}", flush=True)

    # Estimate the random jitter at N = 16
    estimate = noise.Estimate(parameters, n=16)
    jitter = estimate.jitter()
    print(f"random jitter at N = 16, 10 kHz to 125 MHz, band {estimate.band}, trim {estimate.trim}, g {estimate.g:.3f}: "
          + ", ".join(f"{name} {value * 1e12:.3f} ps" for name, value in jitter.items()), flush=True)
    print("jitter_ps is an estimate from the ISF and .noise through the model's transfers, not a noise simulation", flush=True)
    noise.plot(estimate, folder / "phase_noise.png", f"Phase noise at {corner}, N = 16 (model, estimate from ISF and .noise)")
    print(f"jitter_ps = {jitter['total'] * 1e12:.4f}", flush=True)

    # Cold starts of the logic against the model
    runner = logic_runner()
    results = runner.run(list(COLD_STARTS.values()), path, folder / "logic")
    figures = []
    for n, case in COLD_STARTS.items():
        result = results.get(case, {})
        missing = [key for key in ("passed", "lock_time_s", "band", "trim") if result.get(key) is None]
        if missing or not result["passed"]:
            raise FitError(f"cold start at N = {n} did not pass or gave no {', '.join(missing) or 'lock'}: "
                           f"{result.get('failures', 'no result')}")
        band, trim = int(result["band"]), int(result["trim"])
        print(f"cold start N = {n}: locked after {result['lock_time_s'] * 1e6:.3f} us with band {band}, trim {trim}", flush=True)
        figures.append(("lock_time_us", f"{result['lock_time_s'] * 1e6:.4f}"))

        # Bandwidth with that trim where the drift can take vctrl
        for vctrl in (TRIP, parameters.vdd / 2, parameters.vdd - TRIP):
            g = transfer.model_gain(parameters, band, trim, n, vctrl)
            width = transfer.bandwidth(g)
            print(f"N = {n}, band {band}, trim {trim}, vctrl {vctrl:.3f} V: g {g:.4f}, bandwidth {width / 1e6:.3f} MHz", flush=True)
            figures.append(("bandwidth_mhz", f"{width / 1e6:.4f}"))

    for name, value in figures:
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationFailed, measure.MeasurementFailed, FitError) as failure:
        print(f"model bench failed: {failure}", flush=True)
        sys.exit(1)
