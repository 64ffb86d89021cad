"""Detector capture window"""

import argparse
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from mdll import kit, pfdcp, spice  # noqa: E402
from mdll.measure import MeasurementFailed  # noqa: E402
from mdll.netlist import source_netlist  # noqa: E402

# Reference skews at the mux with the window centred on the ring edge, as the select counter places it
SKEWS_PS = (-60.0, -40.0, -20.0, 0.0, 20.0, 40.0, 60.0)

# Ring edges at the window's opening and 2 ps before it, with the reference edge beside them
OPENING_PS = (pfdcp.RING_PERIOD / 4 * 1e12, pfdcp.RING_PERIOD / 4 * 1e12 + 2.0)


def main(corner, netlists):
    entry = kit.corner(corner)
    vdd = entry["vdd"]
    folder = ROOT / "build" / "window" / f"{netlists.name}-{corner}"
    folder.mkdir(parents=True, exist_ok=True)
    kit.spiceinit(folder)

    # Collect the leaf netlists and the corner
    header = folder / "header.spice"
    header.write_text(kit.header(corner))
    netlist = folder / "leaves.spice"
    netlist.write_text("".join(path.read_text() for path in sorted(netlists.glob("*.spice"))))
    parts = source_netlist(netlist, pfdcp.BLOCKS)
    names, cells = pfdcp.nominal_cells(parts, pfdcp.CELLS, folder / "cells.spice")
    delays = pfdcp.timing(header, folder, cells.name, names, vdd / 2, vdd)

    # Run each case alone, with the window moved by its own offset
    cases = [(skew, skew) for skew in SKEWS_PS] + [(0.0, opening) for opening in OPENING_PS]
    failed = 0
    for level, offset in pfdcp.LEVELS:
        vctrl = vdd / 2 if offset is None else (offset if offset > 0 else vdd + offset)
        found = []
        for index, (skew, shift) in enumerate(cases):
            name = f"window_{level}_{index}"
            moved = dict(delays, window=delays["window"] - shift * 1e-12)
            try:
                log, _ = pfdcp.transient(header, folder, cells.name, names, vctrl, [skew], moved, name)
                pfdcp.checked(log, name)
                time_points, (ring_p, out_p, ref_p, msel, up, dn) = spice.wrdata(folder / "edges.txt", 6)
                pfdcp.detected(time_points, up, dn, vdd, 1, name)
                found.append(pfdcp.skews_at_mux(time_points, ring_p, out_p, vdd / 2, 1)[0] * 1e12)
            except (spice.SimulationFailed, MeasurementFailed) as failure:
                print(f"{corner}, vctrl {vctrl:.3f} V, skew {skew:+.0f} ps, window moved {shift:+.1f} ps: FAILED, {failure}", flush=True)
                failed += 1
        listed = ", ".join(f"{skew:+.1f}" for skew in found)
        print(f"{corner}, vctrl {vctrl:.3f} V: one up and one down pulse in {len(found)} of {len(cases)} cases (mux skews {listed} ps)", flush=True)
    return 1 if failed else 0


if __name__ == "__main__":
    parser = argparse.ArgumentParser(description="one up and one down pulse for every ring edge inside the select window")
    parser.add_argument("corner", choices=("tt", "ss", "ff"))
    parser.add_argument("--netlists", type=Path, default=ROOT / "build" / "netlists", help="folder of the leaf netlists")
    arguments = parser.parse_args()
    sys.exit(main(arguments.corner, arguments.netlists.resolve()))
