"""Static phase error of the detector and pump"""

import argparse
import resource
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy

from mdll import kit, loop, shared, spice
from mdll.measure import MeasurementFailed
from mdll.netlist import source_netlist
from mdll.pfdcp import (BLOCKS, CELLS, LEVELS, SKEWS_PS, CoreNodes, Mismatch, comparison, inputs_skew, nominal_cells, skews_at_crossings,
                         timing)

SEEDS = range(1, 21)
# seeds run at once, one ngspice thread each
PARALLEL = 2
ENDS = (-40.0, 125.0)
RECENTRES = 2
# The banks sit on the band that the loop bench's preset search finds for N = 16 at the run's temperature, at
# each vctrl level: there the ring runs at N times the reference, as in a loop locked at that level.
LOCK_N = 16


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


def temperature_tag(temperature):
    """Figure-name tag of a temperature: m40c, 25c, 125c."""
    return f"{'m' if temperature < 0 else ''}{abs(round(temperature))}c"


def bands_at(header, netlist, vdd, folder, levels):
    """Lock band for N = LOCK_N at each vctrl level at the header's temperature, by the loop bench's own preset
    search at vdd/2 and from that band at the other levels."""
    Path(folder).mkdir(parents=True, exist_ok=True)
    kit.spiceinit(folder)
    ring = Path(loop.ROOT, "spice", "ring.spice")
    target = LOCK_N / loop.REF_PERIOD
    middle, frequency = loop.lock_band(target, header, netlist, ring, vdd, folder)
    bands = {}
    for vctrl in levels:
        if vctrl == vdd / 2:
            bands[vctrl] = middle
            print(f"lock band for N = {LOCK_N} at {vctrl:.3f} V: {middle}, {frequency * 1e-9:.4f} GHz", flush=True)
            continue
        bands[vctrl], found = loop.lock_band(target, header, netlist, ring, vdd, folder, vctrl, middle)
        print(f"lock band for N = {LOCK_N} at {vctrl:.3f} V: {bands[vctrl]}, {found * 1e-9:.4f} GHz", flush=True)
    spent = sum(seconds for log, seconds in spice.CPU_SECONDS.items() if Path(log).parent == Path(folder))
    print(f"lock bands: {spent:.1f} s of ngspice CPU", flush=True)
    return bands


# Files that decide a nominal run besides its header and cell netlist
SOURCES = ("mdll/*.py", "benches/pfdcp.py", "spice/*.spice")


def nominal_at(header, netlist, folder, parts, vdd, cscale, suffix):
    """Nominal zero at each level at the header's temperature, with the core's nodes on each level's lock band; prints the
    figures with suffix and returns the zeros, the centres that the seeds start from, the delays and the nodes.

    The detector-pump bench and the nominal-zero bench take the same nominal runs at each temperature end of a
    corner, so the first of them makes the runs and the other reads their figures (mdll.shared).
    """
    name = shared.key("nominal", (header, netlist), SOURCES, vdd, cscale, LEVELS, LOCK_N)
    found, made = shared.shared(name, lambda: measured_nominal(header, netlist, folder, parts, vdd, cscale), folder)
    if made != Path(folder).resolve():
        print(f"nominal: taken from the runs in {made} with the same decks and code ({name}), no ngspice CPU here", flush=True)
    nominal, centre, nodes = {}, {}, {}
    for level, figures in found["levels"].items():
        print(f"static_nominal_{level}{suffix}_ps = {figures['zero']:.3f}")
        print(f"leak_nominal_{level}{suffix}_pa = {figures['leak_pa']:.2f}")
        print(f"pump_nominal_{level}{suffix}_ua = {figures['pump_ua']:.3f}")
        print(f"crossing_nominal_{level}{suffix}_ps = {figures['crossing']:.3f}")
        print(f"cell1_nominal_{level}{suffix}_ps = {figures['cell1']:.3f}", flush=True)
        nominal[level] = figures["zero"]
        centre[level] = (figures["vctrl"], figures["zero"] - figures["shift"])
        nodes[level] = CoreNodes(str(Path(netlist).resolve()), found["bands"][level])
    return nominal, centre, found["delays"], nodes


def measured_nominal(header, netlist, folder, parts, vdd, cscale):
    """The nominal runs at each level in folder: lock bands, stimulus delays and each level's zero with its figures."""
    names, cells = nominal_cells(parts, CELLS, Path(folder) / "cells_nominal.spice")
    levels = {level: vdd / 2 if offset is None else (offset if offset > 0 else vdd + offset) for level, offset in LEVELS}
    bands = bands_at(header, netlist, vdd, Path(folder) / "band", levels.values())
    nodes = {level: CoreNodes(str(Path(netlist).resolve()), bands[vctrl]) for level, vctrl in levels.items()}
    delays = timing(header, folder, cells.name, names, vdd / 2, vdd, nodes=nodes["mid"])
    print(f"stimulus leads: ring {delays['ring'] * 1e12:.1f} ps, reference {delays['ref'] * 1e12:.1f} ps, window {delays['window'] * 1e12:.1f} ps", flush=True)
    found = {"bands": {level: int(node.band) for level, node in nodes.items()},
             "delays": {key: float(value) for key, value in delays.items()}, "levels": {}}
    for level, vctrl in levels.items():
        taken = []

        def run(programmed):
            result = comparison(header, folder, cells.name, names, vctrl, programmed, delays, f"nominal_{level}", cscale, vdd,
                                nodes=nodes[level])
            taken.append(skews_at_crossings(folder, vdd, len(programmed)))
            return result

        # Start where the replicas' outputs cross together. The select counter's sel closes about 20 ps after fb_d
        # at the zero at tt, so a first pair much later than that gave no down pulse.
        start = -inputs_skew(header, folder, cells.name, names, vctrl, delays, vdd, nodes[level], f"start_{level}") * 1e12
        print(f"nominal at {vctrl:.3f} V: fb_d {-start:+.2f} ps from ref_d at zero programmed skew", flush=True)
        zero, charges, skews, idle, shift = centred(run, start, f"nominal at {vctrl:.3f} V")
        slope = (charges[-1] - charges[0]) / (skews[-1] - skews[0])
        # zero where a delay cell sees the edges, from the same pair
        found["levels"][level] = {"vctrl": float(vctrl), "zero": float(zero), "shift": float(shift), "leak_pa": float(idle * 1e12),
                                  "pump_ua": float(slope * 1e18), "crossing": float(extrapolated(charges, taken[-1]["mux"])),
                                  "cell1": float(extrapolated(charges, taken[-1]["cell1"]))}
        print(f"nominal at vctrl {vctrl:.3f} V: zero charge at {zero:+.3f} ps, stimulus offset {shift:+.2f} ps", flush=True)
    return found


def centred(run, centre, name):
    """fitted, taken again around the zero while the zero lies outside the pair, at most RECENTRES times.

    Beyond the pulse reach the charge follows the far gain, so a line through two comparisons there misses the zero.
    """
    found = fitted(run, centre)
    for tries in range(RECENTRES + 1):
        zero, _, skews, _, offset = found
        if min(skews) <= zero <= max(skews):
            break
        if tries == RECENTRES:
            print(f"{name}: zero at {zero:+.2f} ps, still outside the comparisons at {skews[0]:+.2f} and {skews[1]:+.2f} ps, "
                  f"kept", flush=True)
            break
        print(f"{name}: zero at {zero:+.2f} ps, outside the comparisons at {skews[0]:+.2f} and {skews[1]:+.2f} ps, taken again around it", flush=True)
        found = fitted(run, zero - offset)
    return found


def main(seeds, ends=False):
    started = cpu_seconds()
    header, netlist, folder = spice.signoff_files()
    vdd = spice.corner_value("vdd")
    cscale = spice.corner_value("cscale")
    temperature = spice.corner_value("temp")
    kit.spiceinit(folder)
    parts = source_netlist(netlist, BLOCKS)
    others = [other for other in ENDS if ends and other != temperature]
    print(f"pfdcp: {len(seeds)} seeds at vctrl 0.2 V, vdd/2 and vdd - 0.2 V, code 0, nominal at "
          + ", ".join(f"{value:g} C" for value in [temperature, *others]), flush=True)

    # nominal run at each level: the stimulus offset and the zero that the seeds centre on
    nominal, centre, delays, nodes = nominal_at(header, netlist, folder, parts, vdd, cscale, "")
    zeros = {temperature: max(abs(value) for value in nominal.values())}

    # nominal again at each temperature end, in a folder of its own
    for other in others:
        work = Path(folder) / f"end_{temperature_tag(other)}"
        print(f"nominal at {other:g} C, in {work.name}", flush=True)
        found, *_ = nominal_at(kit.header_at(header, work, other), netlist, work, parts, vdd, cscale, f"_{temperature_tag(other)}")
        zeros[other] = max(abs(value) for value in found.values())
    for value, zero in zeros.items():
        print(f"nominal_zero_{temperature_tag(value)}_ps = {zero:.3f}")
    print(f"nominal_zero_ps = {max(zeros.values()):.3f}", flush=True)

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
            run = lambda programmed: comparison(header, work, cells.name, names, vctrl, programmed, delays, level, cscale, vdd, nodes=nodes[level])
            # A seed's zero can lie 10 ps or more from the nominal one, where a line through the pair around the
            # nominal zero reaches it only by extrapolation, so the pair is taken again around it as for the nominal.
            zeros[level] = centred(run, guess, f"seed {seed:2d}, vctrl {vctrl:.3f} V")[0]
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
    parser.add_argument("--ends", action="store_true", help="take the nominal runs at -40 and 125 C as well as at the corner's temperature")
    arguments = parser.parse_args()
    try:
        sys.exit(main(list(SEEDS)[: arguments.seeds], arguments.ends))
    except (spice.SimulationFailed, MeasurementFailed, ValueError) as failure:
        print(f"pfdcp bench error: {failure}", file=sys.stderr)
        sys.exit(1)
