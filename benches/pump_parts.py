"""Pump match taken apart, one device's threshold at a time"""

import argparse
import sys
from pathlib import Path

# This folder comes first on sys.path when a bench runs as a script, and its model.py would hide the model package
sys.path[:] = [entry for entry in sys.path if Path(entry or ".").resolve() != Path(__file__).resolve().parent]

import numpy

from benches import pump
from mdll import kit, spice
from mdll.measure import MeasurementFailed
from mdll.netlist import source_netlist
from mdll.pfdcp import SIGMA_ONE_FIN, fins, nominal_cells
from model import fit
from model.parameters import FitError


def shifted_deck(deck, devices, instance):
    """A held deck whose one case is run again with each device shifted by its sigma, one at a time."""
    head, control = deck.split(".control\n", 1)
    body, tail = control.split("quit\n", 1)
    lines = [head + ".control", body.rstrip("\n")]
    case = [line for line in body.splitlines() if line.startswith(("tran", "meas"))]
    if len(case) != 2 or "current_0" not in case[1]:
        raise spice.SimulationFailed("the held deck must hold exactly one case")
    for index, (name, sigma) in enumerate(devices, start=1):
        target = f"@n.{instance}.{name.lower()}[delvtrand]"
        lines += [f"alter {target} = {sigma:.6e}", case[0], case[1].replace("current_0", f"current_{index}"), f"alter {target} = 0"]
    return "\n".join(lines) + "\nquit\n" + tail


def shares(up, down):
    """Change of the up/down difference (percent) that each shift brings, from the unshifted first entry."""
    values = pump.difference(up, down)
    if len(values) < 2:
        raise MeasurementFailed("need the unshifted run and one shifted run or more")
    return values[1:] - values[0]


def main(corner, temperature, code, level_name, out, source):
    out = Path(out).resolve()
    out.mkdir(parents=True, exist_ok=True)
    kit.spiceinit(out)
    header = out / "header.spice"
    header.write_text(kit.header(corner, temperature))
    vdd, temperature, _ = fit.corner_values(corner, header)
    level = {"low": fit.TRIP, "mid": vdd / 2, "high": vdd - fit.TRIP}[level_name]
    netlist = out / "netlists.spice"
    netlist.write_text("".join((Path(source) / f"{cell}.spice").read_text() for cell in ("cp", "bias")))
    parts = source_netlist(netlist, ("cp", "bias"))
    names, cells = nominal_cells(parts, (("bias", "bias"), ("cp", "cp")), out / "cells_nominal.spice")
    devices = [(line.split()[0], SIGMA_ONE_FIN / numpy.sqrt(fins(line))) for line in parts["cp"][1] if line[:1] in "Nn"]
    print(f"pump parts at {corner}, {temperature:g} C, code {code}, vctrl {level:.3f} V: {len(devices)} devices", flush=True)

    # Held currents with each device shifted in turn
    found = {}
    for direction in ("up", "down"):
        deck = pump.with_cells(pump.held_deck(header.name, cells.name, vdd, direction, [(code, level)]), names)
        log = spice.run(shifted_deck(deck, devices, "xcp"), out, f"parts_{direction}")
        found[direction] = pump.held_currents(log, direction, [(code, level)] * (len(devices) + 1))
    changes = shares(found["up"], found["down"])
    base = pump.difference(found["up"][:1], found["down"][:1])[0]
    print(f"unshifted: up {found['up'][0] * 1e6:.3f} uA, down {found['down'][0] * 1e6:.3f} uA, difference {base:+.3f} %")
    for k in numpy.argsort(-numpy.abs(changes)):
        print(f"{devices[k][0]:12s} {devices[k][1] * 1e3:5.2f} mV  {changes[k]:+.3f} %")
    total = float(numpy.sqrt(numpy.sum(changes ** 2)))
    print(f"root-sum-square sigma {total:.3f} %, so abs(mean) + 3 sigma about {abs(base) + 3 * total:.2f} %")
    print(f"ngspice CPU {sum(spice.CPU_SECONDS.values()) / 60:.1f} minutes")
    return 0


if __name__ == "__main__":
    parser = argparse.ArgumentParser(description="pump match taken apart, one device at a time")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--temp", type=float, default=None)
    parser.add_argument("--code", type=int, default=15)
    parser.add_argument("--level", default="high", choices=["low", "mid", "high"])
    parser.add_argument("--out", default=None)
    parser.add_argument("--netlists", default=str(kit.ROOT / "build" / "netlists"), help="folder of cp.spice and bias.spice")
    arguments = parser.parse_args()
    try:
        sys.exit(main(arguments.corner, arguments.temp, arguments.code, arguments.level,
                      arguments.out or f"build/pump_parts/{arguments.corner}", arguments.netlists))
    except (spice.SimulationFailed, MeasurementFailed, FitError) as failure:
        print(f"pump parts error: {failure}", file=sys.stderr)
        sys.exit(1)
