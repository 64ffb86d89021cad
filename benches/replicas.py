"""Multiplexer against its replicas"""

import argparse
import sys
from pathlib import Path

import numpy

from mdll import kit, spice
from mdll.measure import MeasurementFailed, crossings
from mdll.netlist import source_netlist, subcircuits
from mdll.pfdcp import SIGMA_ONE_FIN, Mismatch, fins, nominal_cells, pwl

ROOT = Path(__file__).resolve().parent.parent
INPUTS = ROOT / "spice" / "pfd_inputs.spice"
BLOCKS = ("refbuf", "injmux", "delay_cell", "d2s", "band_bank")
CELLS = (("refbuf", "refbuf"), ("cell3", "delay_cell"), ("cell4", "delay_cell"), ("cell1", "delay_cell"),
         ("injmux", "injmux"), ("bank0", "band_bank"), ("bank4", "band_bank"), ("inputs", "pfd_inputs"))
SEEDS = range(1, 21)
BAND = 32
RING_EDGE = 0.5e-9
RING_WIDTH = 125e-12
MSEL_RISE = 0.7e-9
REF_EDGE = 0.85e-9
STOP = 1.2e-9
EDGE = 20e-12


# Groups of the spread: each seed draws every device, and a group keeps only its own devices' shifts
GROUPS = {"all": None, "injmux": ("injmux",), "d2s": ("d2s",), "others": ("refbuf", "delay_cell", "band_bank")}


class GroupMismatch(Mismatch):
    """Mismatch of one seed kept only on the devices of some cells; the others draw their shift and drop it, so
    every group of a seed sees the same shifts."""

    def __init__(self, parts, seed, kept=None):
        super().__init__(parts, seed)
        self.kept = kept
        self.inside = []

    def copy(self, name, path=()):
        self.inside.append(name)
        try:
            return super().copy(name, path)
        finally:
            self.inside.pop()

    def device(self, line, path=()):
        shifted = super().device(line, path)
        if self.kept is None or self.inside[-1] in self.kept:
            return shifted
        return shifted.rsplit(" delvtrand=", 1)[0] + " delvtrand=0"


def deck(header, cells, names, vctrl, band):
    """One ring edge through the main multiplexer and the ring replica, then a reference edge through the main
    multiplexer and the reference replica, each path loaded as in the core."""
    ring_points = [(0.0, 0), (RING_EDGE - EDGE / 2, 0), (RING_EDGE + EDGE / 2, "{vdd}"),
                   (RING_EDGE + RING_WIDTH - EDGE / 2, "{vdd}"), (RING_EDGE + RING_WIDTH + EDGE / 2, 0)]
    inverse = [(t, "{vdd}" if v == 0 else 0) for t, v in ring_points]
    msel_points = [(0.0, 0), (MSEL_RISE - EDGE / 2, 0), (MSEL_RISE + EDGE / 2, "{vdd}")]
    lines = [
        "Multiplexer against its replicas",
        f".include {header}",
        f".include {cells}",
        "",
        "* supply, control and band",
        "Vdd vdd 0 {vdd}",
        "Vss vss 0 0",
        f"Vctrl vctrl 0 {vctrl:.4f}",
        *[f"Vb{bit} b{bit} 0 {{{(band >> bit) & 1}*vdd}}" for bit in range(6)],
        "",
        "* reference through refbuf, ref_clk loaded by vmon and the logic",
        f"Vref ref_src 0 pulse(0 {{vdd}} {REF_EDGE - 40e-12:.4e} 50p 50p 2n 4n)",
        "Rref ref_src ref_in 50",
        f"Xrefbuf vdd vss ref_in ref_p ref_n ref_clk {names['refbuf']}",
        "Cref_clk ref_clk 0 {3f*cscale}",
        "",
        "* ring edge through two delay cells, out_n rising, with cell4's bank and the output buffer's input",
        f"Vdrive_p drive_src_p 0 pwl({pwl(ring_points)})",
        f"Vdrive_n drive_src_n 0 pwl({pwl(inverse)})",
        "Ndrive_pp drive_p drive_src_p vdd vdd pmos_lvt l=20n nfin=4 " + kit.junctions(4),
        "Ndrive_pn drive_p drive_src_p vss vss nmos_lvt l=20n nfin=4 " + kit.junctions(4),
        "Ndrive_np drive_n drive_src_n vdd vdd pmos_lvt l=20n nfin=4 " + kit.junctions(4),
        "Ndrive_nn drive_n drive_src_n vss vss nmos_lvt l=20n nfin=4 " + kit.junctions(4),
        f"Xcell3 vdd vss vctrl drive_p drive_n tap3 cell3_n {names['cell3']}",
        f"Xcell4 vdd vss vctrl tap3 cell3_n out_p out_n {names['cell4']}",
        f"Xbank4 vss out_p out_n b0 b1 b2 b3 b4 b5 {names['bank4']}",
        "Nbuffer_p buffer out_p vdd vdd pmos_lvt l=20n nfin=2 " + kit.junctions(2),
        "Nbuffer_n buffer out_p vss vss nmos_lvt l=20n nfin=2 " + kit.junctions(2),
        "",
        "* select: ring first, then the reference",
        f"Vmsel msel_src 0 pwl({pwl(msel_points)})",
        "Nmselb_p mselb msel_src vdd vdd pmos_lvt l=20n nfin=4 " + kit.junctions(4),
        "Nmselb_n mselb msel_src vss vss nmos_lvt l=20n nfin=4 " + kit.junctions(4),
        "Nmsel_p msel mselb vdd vdd pmos_lvt l=20n nfin=4 " + kit.junctions(4),
        "Nmsel_n msel mselb vss vss nmos_lvt l=20n nfin=4 " + kit.junctions(4),
        "",
        "* main multiplexer into cell1 and its bank",
        f"Xmux vdd vss out_n out_p ref_p ref_n msel mselb mux_p mux_n {names['injmux']}",
        f"Xbank0 vss mux_p mux_n b0 b1 b2 b3 b4 b5 {names['bank0']}",
        f"Xcell1 vdd vss vctrl mux_p mux_n tap1 tap1b {names['cell1']}",
        "Ctap1 tap1 0 {1f*cscale}",
        "Ctap1b tap1b 0 {1f*cscale}",
        "",
        "* replicas into the detector's input inverters",
        f"Xinputs vdd vss ref_p ref_n out_p out_n b0 b1 b2 b3 b4 b5 ref_d fb_d {names['inputs']}",
        "Nref_in_p ref_i ref_d vdd vdd pmos_lvt l=20n nfin=2 " + kit.junctions(2),
        "Nref_in_n ref_i ref_d vss vss nmos_lvt l=20n nfin=2 " + kit.junctions(2),
        "Nfb_in_p fb_i fb_d vdd vdd pmos_lvt l=20n nfin=2 " + kit.junctions(2),
        "Nfb_in_n fb_i fb_d vss vss nmos_lvt l=20n nfin=2 " + kit.junctions(2),
        "",
        "* wire loads between blocks",
        *[f"Cw_{net} {net} 0 {{0.5f*wire*cscale}}" for net in
          ("ref_in", "ref_p", "ref_n", "ref_clk", "out_p", "out_n", "tap3", "cell3_n", "drive_p", "drive_n", "msel", "mselb",
           "mux_p", "mux_n", "buffer", "ref_i", "fb_i")],
        "",
        ".options method=trap",
        ".control",
        "save v(mux_p) v(mux_n) v(ref_d) v(fb_d)",
        f"tran 0.5p {STOP:.3e} 0 0.5p",
        "wrdata edges.txt v(mux_p) v(mux_n) v(ref_d) v(fb_d)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def mismatch_of(time_points, mux_p, mux_n, ref_d, fb_d, vdd):
    """Error that the replicas leave at the multiplexer output (s): the main multiplexer's reference edge less its
    ring edge, against the same difference at the detector's inputs.

    Positive means that the injected edge leaves the main multiplexer later, against the ring edge, than the
    detector sees it.
    """
    main = crossings(time_points, numpy.asarray(mux_p) - numpy.asarray(mux_n), 0.0, "rise")
    reference = crossings(time_points, ref_d, vdd / 2, "rise")
    ring = crossings(time_points, fb_d, vdd / 2, "rise")
    if len(main) != 2 or len(reference) != 1 or len(ring) != 1:
        raise MeasurementFailed(f"{len(main)} rising crossings at the multiplexer, {len(reference)} at ref_d and "
                                f"{len(ring)} at fb_d, not 2, 1 and 1")
    if not main[0] < ring[0] < main[1] < reference[0]:
        raise MeasurementFailed("the ring edge must come first at the multiplexer and the detector's input")
    return (main[1] - reference[0]) - (main[0] - ring[0])


def three_sigma(values):
    values = numpy.asarray(values, dtype=float)
    if len(values) < 2 or not numpy.all(numpy.isfinite(values)):
        raise MeasurementFailed("need two or more finite values")
    return 3 * values.std(ddof=1)


def device_shifts(library, copy):
    """(device, library) pairs, each library with one device of subcircuit copy lowered by one threshold sigma."""
    lines = library.splitlines()
    start = next((index for index, line in enumerate(lines) if line.split()[:2] == [".subckt", copy]), None)
    if start is None:
        raise MeasurementFailed(f"the library has no .subckt {copy}")
    stop = next(index for index in range(start, len(lines)) if lines[index].split()[:1] == [".ends"])
    shifted = []
    for index in range(start + 1, stop):
        if lines[index][:1] in "Nn":
            shift = SIGMA_ONE_FIN / numpy.sqrt(fins(lines[index]))
            changed = lines[:index] + [f"{lines[index]} delvtrand={shift:.6e}"] + lines[index + 1:]
            shifted.append((lines[index].split()[0], "\n".join(changed) + "\n"))
    return shifted


def run(header, folder, cells, names, vctrl, band, vdd, name):
    spice.run(deck(header, cells, names, vctrl, band), folder, name)
    time_points, (mux_p, mux_n, ref_d, fb_d) = spice.wrdata(Path(folder) / "edges.txt", 4)
    return mismatch_of(time_points, mux_p, mux_n, ref_d, fb_d, vdd)


def main(corner, out, source, seeds, band, groups, copies=()):
    unknown = set(groups) - GROUPS.keys()
    if unknown:
        raise MeasurementFailed(f"no group {', '.join(sorted(unknown))}")
    out = Path(out).resolve()
    out.mkdir(parents=True, exist_ok=True)
    kit.spiceinit(out)
    header = out / "header.spice"
    header.write_text(kit.header(corner))
    vdd = kit.corner(corner)["vdd"]
    vctrl = vdd / 2
    netlist = out / "netlists.spice"
    netlist.write_text("".join((Path(source) / f"{cell}.spice").read_text() for cell in BLOCKS))
    parts = source_netlist(netlist, BLOCKS) | subcircuits(INPUTS.read_text().splitlines())

    # Nominal run
    names, cells = nominal_cells(parts, CELLS, out / "cells_nominal.spice")
    nominal = run(header.name, out, cells.name, names, vctrl, band, vdd, "nominal")
    print(f"replicas at {corner}, band {band}, vctrl {vctrl:.3f} V: nominal error {nominal * 1e12:+.3f} ps", flush=True)
    print("subcircuit copies: " + ", ".join(f"{key} {name}" for key, name in names.items()), flush=True)

    # Shift each device of the chosen copies by one sigma, one at a time
    for copy in copies:
        changes = []
        for device, library in device_shifts(cells.read_text(), copy):
            shifted = out / f"cells_{copy}_{device}.spice"
            shifted.write_text(library)
            changes.append((device, run(header.name, out, shifted.name, names, vctrl, band, vdd, f"{copy}_{device}") - nominal))
            print(f"{copy} {device}: {changes[-1][1] * 1e12:+.3f} ps a sigma", flush=True)
        total = numpy.sqrt(sum(change ** 2 for _, change in changes))
        print(f"{copy}: root-sum-square {total * 1e12:.3f} ps a sigma, largest " +
              ", ".join(f"{device} {change * 1e12:+.3f}" for device, change in sorted(changes, key=lambda item: -abs(item[1]))[:4]))

    # Draw each seed over every device, then keep each group's shifts alone
    errors = {group: [] for group in groups}
    for seed in seeds:
        for group in groups:
            mismatch = GroupMismatch(parts, seed, GROUPS[group])
            names = {key: mismatch.copy(cell) for key, cell in CELLS}
            cells = out / f"cells_{group}_{seed}.spice"
            cells.write_text(mismatch.library() + "\n" + "\n".join(mismatch.written) + "\n")
            errors[group].append(run(header.name, out, cells.name, names, vctrl, band, vdd, f"{group}_{seed}"))
            print(f"seed {seed:2d}, {group}: error {errors[group][-1] * 1e12:+.3f} ps", flush=True)

    # Report each group's spread
    for group, values in errors.items():
        print(f"{group}: mean {numpy.mean(values) * 1e12:+.3f} ps, 3 sigma {three_sigma(values) * 1e12:.3f} ps "
              f"over {len(values)} seeds")
    print(f"ngspice CPU {sum(spice.CPU_SECONDS.values()) / 60:.1f} minutes")
    return 0


if __name__ == "__main__":
    parser = argparse.ArgumentParser(description="the multiplexer against its replicas over mismatch seeds")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--band", type=int, default=BAND)
    parser.add_argument("--seeds", type=int, default=len(SEEDS))
    parser.add_argument("--groups", default="all", help=f"groups with commas between them, of {', '.join(GROUPS)}")
    parser.add_argument("--devices", default="", help="subcircuit copies of the nominal library, with commas between "
                        "them, whose devices are shifted one at a time (injmux__m5 is the main multiplexer)")
    parser.add_argument("--source", default=str(ROOT / "build" / "netlists"))
    parser.add_argument("--out", default=str(ROOT / "build" / "replicas"))
    arguments = parser.parse_args()
    try:
        sys.exit(main(arguments.corner, arguments.out, arguments.source, range(1, arguments.seeds + 1), arguments.band,
                      [group for group in arguments.groups.split(",") if group],
                      [copy for copy in arguments.devices.split(",") if copy]))
    except (spice.SimulationFailed, MeasurementFailed) as failure:
        print(f"replicas: {failure}")
        sys.exit(1)
