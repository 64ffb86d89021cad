"""Up and down current match of the pump"""

import re
import resource
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

# This folder comes first on sys.path when a bench runs as a script, and its model.py would hide the model package
sys.path[:] = [entry for entry in sys.path if Path(entry or ".").resolve() != Path(__file__).resolve().parent]

import numpy

from mdll import kit, spice
from mdll.measure import MeasurementFailed
from mdll.netlist import source_netlist
from mdll.pfdcp import Mismatch, nominal_cells
from model import fit
from model.parameters import FitError

SEEDS = range(1, 21)
CODES = (0, 15)
# Current taken from 0.1 to 0.38 ns after the switch, at a 10 ps step limit
WINDOW = (0.1e-9, 0.38e-9)
STEP = 10e-12
# seeds run at once, one ngspice thread each
PARALLEL = 2


def difference(up, down):
    """(up - down) over their mean, in percent."""
    up, down = numpy.asarray(up, dtype=float), numpy.asarray(down, dtype=float)
    if up.shape != down.shape:
        raise MeasurementFailed(f"unequal numbers of up and down currents: {up.shape} and {down.shape}")
    if not (numpy.all(numpy.isfinite(up)) and numpy.all(numpy.isfinite(down))) or up.min() <= 0 or down.min() <= 0:
        raise MeasurementFailed("every current must be finite and positive")
    return 200 * (up - down) / (up + down)


def match(up, down):
    """abs(mean) + 3 sigma of the up/down difference over the seeds of one case, in percent."""
    values = difference(up, down)
    if values.ndim != 1 or len(values) < 2:
        raise MeasurementFailed(f"need two or more seeds with an up and a down current each, not {values.shape}")
    return abs(values.mean()) + 3 * values.std(ddof=1)


def worst(figures):
    """The case with the largest figure, from {case: figure}."""
    if not figures:
        raise MeasurementFailed("no case to judge")
    case = max(figures, key=figures.get)
    return case, figures[case]


def held_deck(header, cells, vdd, direction, cases):
    """Up or down switched on into vctrl held at its level by a source, whose current is the pump's.

    The fit's slope runs let vctrl move by up to 60 mV at code 15, which takes the headroom that the match near
    the rails depends on, so here vctrl stays put. The current is taken over the first 0.4 ns, as the leaf deck
    takes it, because a comparison's pulses last tens of ps.
    """
    # A 100 pS shunt on every node lets the operating point converge at ss, -40 C, where the cascoded sources leave
    # vdum and the balance loop nearly without a DC conductance; it moves a held current by under 0.1 nA
    lines = [f"* pump {direction} current held", f".include {header}", f".include {cells}", fit.pump_drive(direction, cases[0][1]),
             "Vpre pre 0 0", "Ehold hold 0 level 0 1", "Vhold vctrl hold 0", ".options method=trap rshunt=1e10", ".control"]
    for index, (code, level) in enumerate(cases):
        lines += [f"alter vt{bit} dc = {vdd if code >> bit & 1 else 0:g}" for bit in range(4)]
        lines += [f"alter vlevel dc = {level:.5g}",
                  f"tran 2p {fit.PUMP_SWITCH + WINDOW[1] + 20e-12:.4e} 0 {STEP:.1e}",
                  f"meas tran current_{index} avg i(vhold) from={fit.PUMP_SWITCH + WINDOW[0]:.4e} to={fit.PUMP_SWITCH + WINDOW[1]:.4e}"]
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def held_currents(log, direction, cases):
    """The pump's current of each case from a held run, checked for its sign."""
    values = spice.measures(log)
    found = []
    for index, (code, level) in enumerate(cases):
        if f"current_{index}" not in values:
            raise MeasurementFailed(f"pump {direction}: no current_{index} in the log")
        current = values[f"current_{index}"] * (1 if direction == "up" else -1)
        if not current > 0:
            raise MeasurementFailed(f"pump {direction}, code {code}, {level:.3f} V: current of the wrong sign ({current:.3g} A)")
        found.append(current)
    return found


def with_cells(deck, names):
    """The pump deck with its bias and pump instances on the given subcircuits."""
    for instance, cell in (("Xbias", "bias"), ("Xcp", "cp")):
        pattern = re.compile(rf"(?m)^({instance} .*) {cell}$")
        if len(pattern.findall(deck)) != 1:
            raise spice.SimulationFailed(f"the pump deck has no single {instance} line")
        deck = pattern.sub(lambda found: f"{found[1]} {names[cell]}", deck)
    return deck


def currents(header, folder, cells, names, vdd, cases):
    """Held up and down currents for each (code, level) case."""
    found = {}
    for direction in ("up", "down"):
        log = spice.run(with_cells(held_deck(header, cells, vdd, direction, cases), names), folder, f"pump_{direction}")
        found[direction] = held_currents(log, direction, cases)
    return found["up"], found["down"]


def main(seeds):
    header, netlist, folder = spice.signoff_files()
    vdd = spice.corner_value("vdd")
    folder = Path(folder)
    kit.spiceinit(folder)
    parts = source_netlist(netlist, ("cp", "bias"))
    levels = [fit.TRIP, vdd / 2, vdd - fit.TRIP]
    cases = [(code, level) for code in CODES for level in levels]
    print(f"pump: {len(seeds)} seeds, codes {CODES[0]} and {CODES[1]}, vctrl " + ", ".join(f"{level:.3f}" for level in levels) + " V", flush=True)

    # Run without mismatch for reference
    names, cells = nominal_cells(parts, (("bias", "bias"), ("cp", "cp")), folder / "cells_nominal.spice")
    up, down = currents(header, folder, cells.name, names, vdd, cases)
    for (code, level), value in zip(cases, difference(up, down)):
        print(f"nominal, code {code:2d}, vctrl {level:.3f} V: up against down {value:+.2f} %", flush=True)

    def seed_currents(seed):
        work = folder / f"seed{seed}"
        work.mkdir(exist_ok=True)
        kit.spiceinit(work)
        mismatch = Mismatch(parts, seed)
        names = {"bias": mismatch.copy("bias"), "cp": mismatch.copy("cp")}
        (work / "cells.spice").write_text(mismatch.library() + "\n" + "\n".join(mismatch.written) + "\n")
        return currents(header, work, "cells.spice", names, vdd, cases)

    with ThreadPoolExecutor(PARALLEL) as pool:
        drawn = list(pool.map(seed_currents, seeds))

    # Spread of each case over the seeds
    figures = {}
    for index, (code, level) in enumerate(cases):
        figures[(code, level)] = match([up[index] for up, _ in drawn], [down[index] for _, down in drawn])
        print(f"code {code:2d}, vctrl {level:.3f} V: {figures[(code, level)]:.2f} % over {len(seeds)} seeds", flush=True)
    (code, level), value = worst(figures)
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"worst at code {code}, vctrl {level:.3f} V; ngspice CPU {(used.ru_utime + used.ru_stime) / 60:.1f} minutes")
    print(f"match_pct = {value:.3f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(list(SEEDS)))
    except (spice.SimulationFailed, MeasurementFailed, FitError) as failure:
        print(f"pump bench error: {failure}", file=sys.stderr)
        sys.exit(1)
