"""Static phase error of the detector and pump"""

import argparse
import resource
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy

from mdll import kit, spice
from mdll.measure import MeasurementFailed
from mdll.netlist import source_netlist
from mdll.pfdcp import BLOCKS, CELLS, LEVELS, SKEWS_PS, Mismatch, comparison, nominal_cells, timing

SEEDS = range(1, 21)
# seeds run at once, one ngspice thread each
PARALLEL = 2


def spread(values):
    """abs(mean) + 3 sigma."""
    values = numpy.asarray(values, dtype=float)
    if len(values) < 2 or not numpy.all(numpy.isfinite(values)):
        raise MeasurementFailed("need two or more finite values")
    return abs(values.mean()) + 3 * values.std(ddof=1)


def cpu_seconds():
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return time.process_time() + children.ru_utime + children.ru_stime


def extrapolated(charges, skews):
    """Skew at which the straight line through two comparisons reaches zero charge."""
    slope = (charges[1] - charges[0]) / (skews[1] - skews[0])
    if not slope > 0:
        raise MeasurementFailed(f"the net charge does not rise with the ring delay (slope {slope:.3g} C/ps)")
    return skews[0] - charges[0] / slope


def fitted(run, centre):
    """Zero-charge skew from one run of two comparisons placed around centre, by a straight line through them."""
    programmed = [centre + skew for skew in SKEWS_PS]
    charges, skews, idle = run(programmed)
    offset = numpy.mean(skews) - numpy.mean(programmed)
    return extrapolated(charges, skews), charges, skews, idle, offset


def main(seeds):
    started = cpu_seconds()
    header, netlist, folder = spice.signoff_files()
    vdd = spice.corner_value("vdd")
    cscale = spice.corner_value("cscale")
    kit.spiceinit(folder)
    parts = source_netlist(netlist, BLOCKS)
    print(f"pfdcp: {len(seeds)} seeds at vctrl 0.2 V, vdd/2 and vdd - 0.2 V, code 0", flush=True)

    # nominal run at each level: the stimulus offset and the zero that the seeds centre on
    names, cells = nominal_cells(parts, CELLS, Path(folder) / "cells_nominal.spice")
    delays = timing(header, folder, cells.name, names, vdd / 2, vdd)
    print(f"stimulus leads: ring {delays['ring'] * 1e12:.1f} ps, reference {delays['ref'] * 1e12:.1f} ps, window {delays['window'] * 1e12:.1f} ps", flush=True)
    centre, nominal = {}, {}
    for level, offset in LEVELS:
        vctrl = vdd / 2 if offset is None else (offset if offset > 0 else vdd + offset)
        run = lambda programmed: comparison(header, folder, cells.name, names, vctrl, programmed, delays,
                                                     f"nominal_{level}", cscale, vdd)
        zero, charges, skews, idle, shift = fitted(run, 0.0)
        centre[level] = (vctrl, zero - shift)
        nominal[level] = zero
        slope = (charges[-1] - charges[0]) / (skews[-1] - skews[0])
        print(f"static_nominal_{level}_ps = {zero:.3f}")
        print(f"leak_nominal_{level}_pa = {idle * 1e12:.2f}")
        print(f"pump_nominal_{level}_ua = {slope * 1e18:.3f}")
        print(f"nominal at vctrl {vctrl:.3f} V: zero charge at {zero:+.3f} ps, stimulus offset {shift:+.2f} ps", flush=True)

    print(f"nominal_zero_ps = {max(abs(value) for value in nominal.values()):.3f}", flush=True)

    def seed_zeros(seed):
        """Zero-charge skew at each level for one seed, in a folder of its own."""
        work = Path(folder) / f"seed{seed}"
        work.mkdir(exist_ok=True)
        kit.spiceinit(work)

        # draw this seed's mismatch into a private copy of the cells
        mismatch = Mismatch(parts, seed)
        names = {key: mismatch.copy(cell) for key, cell in CELLS}
        cells = work / "cells.spice"
        cells.write_text(mismatch.library() + "\n" + "\n".join(mismatch.written) + "\n")

        zeros = {}
        for level, _ in LEVELS:
            vctrl, guess = centre[level]
            run = lambda programmed: comparison(header, work, cells.name, names, vctrl, programmed, delays, level, cscale, vdd)
            zeros[level] = fitted(run, guess)[0]
            print(f"seed {seed:2d}, vctrl {vctrl:.3f} V: zero charge at {zeros[level]:+.3f} ps", flush=True)
        return zeros

    with ThreadPoolExecutor(PARALLEL) as pool:
        drawn = list(pool.map(seed_zeros, seeds))
    found = {level: [zeros[level] for zeros in drawn] for level, _ in LEVELS}

    if not seeds:
        print(f"bench_cpu_s = {cpu_seconds() - started:.1f}")
        return 0
    results = {level: spread(values) for level, values in found.items()}
    for level, values in found.items():
        print(f"static_mean_{level}_ps = {numpy.mean(values):.3f}")
        print(f"static_sigma_{level}_ps = {numpy.std(values, ddof=1):.3f}")
    for level, value in results.items():
        print(f"static_error_{level}_ps = {value:.3f}")
    print(f"static_error_ps = {max(results.values()):.3f}")
    print(f"bench_cpu_s = {cpu_seconds() - started:.1f}")
    return 0


if __name__ == "__main__":
    parser = argparse.ArgumentParser(description="static phase error of the detector and pump")
    parser.add_argument("--seeds", type=int, default=len(SEEDS), help="number of mismatch seeds, 20 for the row and 0 for the nominal runs alone")
    arguments = parser.parse_args()
    try:
        sys.exit(main(list(SEEDS)[: arguments.seeds]))
    except (spice.SimulationFailed, MeasurementFailed) as failure:
        print(f"pfdcp bench error: {failure}", file=sys.stderr)
        sys.exit(1)
