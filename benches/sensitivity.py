"""Static phase sensitivity by device"""

import argparse
import dataclasses
import math
import os
import queue
import re
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

# This folder comes first on sys.path when a bench runs as a script, and its model.py would hide the model package
sys.path[:] = [entry for entry in sys.path if Path(entry or ".").resolve() != Path(__file__).resolve().parent]

import numpy

from benches import pfdcp as bench
from mdll import kit, pfdcp, spice
from mdll.measure import MeasurementFailed
from mdll.netlist import source_netlist
from mdll.pfdcp import BLOCKS, CELLS, LEVELS, SIGMA_ONE_FIN, Mismatch, fins

CORNER = "tt"
TEMPERATURES = (-40.0, 25.0, 125.0)
# comparisons at once, one ngspice thread each; MDLL_SENSITIVITY_WORKERS sets another count
WORKERS = int(os.environ.get("MDLL_SENSITIVITY_WORKERS", "2"))
# 95 % interval of a sigma taken from 20 samples
AGREEMENT = (0.68, 1.32)
LARGEST = 8

# Groups by instance of the comparison deck and device path inside it, both matched whole and in lower case.
# Every device must be named by exactly one rule. Matched halves keep groups of their own.
RULES = (
    ("refbuf", r"n(in|sh)[np]", "refbuf input"),
    ("refbuf", r"n(sa|xa|ya|cya|dn|dd)[np]", "refbuf ref_n side"),
    ("refbuf", r"n(tg|xb|yb|cyb|dp|dc)[np]", "refbuf ref_p and ref_clk side"),
    ("injmux", r".+", "main multiplexer"),
    ("pfd_inputs", r"x(ref_mux|ref_bank)/.+", "reference replica"),
    ("pfd_inputs", r"x(fb_mux|fb_bank)/.+", "ring replica"),
    ("pfd_inputs", r"xref_d2s/.+", "reference d2s stage"),
    ("pfd_inputs", r"xfb_d2s/.+", "ring d2s stage"),
    (r"delay_cell\d", r".+", "delay cells"),
    ("pfd", r"n[pn]ref_(in|late|hold\d)", "detector reference path"),
    ("pfd", r"n[pn]fb_(in|late|hold\d)", "detector fb path"),
    ("pfd", r"n[pn]sel_in", "detector sel input"),
    ("pfd", r"n[pn](ref_(set\d|rst|keep)|up_(q|cal|sel))", "detector reference latch"),
    ("pfd", r"n[pn](fb_(set\d|rst|keep)|dn_(q|cal|sel))", "detector fb latch"),
    ("pfd", r"n[pn](up_(pass|out|p|cross)|upb_(out|cross))", "detector up driver"),
    ("pfd", r"n[pn](dn_(pass|out|p|cross)|dnb_(out|cross))", "detector down driver"),
    ("pfd", r"n[pn](rst_[a-z]|c2|c3)", "detector reset"),
    ("pfd", r"n[pn](first_[a-z]|d\d|en_n|near_\w+|far_\w+)", "detector near and far samplers"),
    ("pfd", r"n[pn]lat_\w+", "detector enable latch"),
    ("cp", r"np_(src|cas|trim)", "pump up source"),
    ("cp", r"nn_(src|cas)", "pump down source"),
    ("cp", r"n[pn]_t\d|np_(ref|base|diode|tb|cdio|ccopy)|nn_(bias|copy|tb|ccopy|cdio)", "pump bias mirrors"),
    ("cp", r"n[pn]_up(_idle)?", "pump up switches"),
    ("cp", r"n[pn]_dn(_idle)?", "pump down switches"),
    ("cp", r"n[pn]_pre_[a-z]", "pump precharge"),
    ("cp", r"n[pn]_(tail|in_(dum|ctl)|(la|lb|push|fold|pull)_[ab])", "pump balance amplifier"),
    ("bias", r".+", "bias"),
)


@dataclasses.dataclass(frozen=True)
class Device:
    instance: str
    path: str
    sigma: float
    group: str = ""

    @property
    def name(self):
        return f"{self.instance}/{self.path}"


def group_of(instance, path):
    """The one group whose rule names this device."""
    found = [template.format(instance=instance) for pattern, device, template in RULES
             if re.fullmatch(pattern, instance.lower()) and re.fullmatch(device, path.lower())]
    if not found:
        raise MeasurementFailed(f"no group names device {instance}/{path}")
    if len(found) > 1:
        raise MeasurementFailed(f"device {instance}/{path} is named by more than one group: {', '.join(found)}")
    return found[0]


class Shifted(Mismatch):
    """Copies of the deck's cells, one for each instance, with one device shifted by its sigma or none."""

    def __init__(self, parts, target=None):
        super().__init__(parts, None)
        self.target = target
        self.found = []
        self.hits = 0

    def device(self, line, path):
        line = re.sub(r"(?i)\s+w\s*=\s*\S+", "", line.split(" $")[0].split("\t$")[0])
        sigma = SIGMA_ONE_FIN / math.sqrt(fins(line))
        self.found.append((path, sigma))
        if path != self.target:
            return line
        self.hits += 1
        return f"{line} delvtrand={sigma:.6e}"

    def cells(self, cells_of):
        """Subcircuit names by instance and the text of the cell file."""
        names = {key: self.copy(cell, (key,)) for key, cell in cells_of}
        if self.target is not None and self.hits != 1:
            raise MeasurementFailed(f"device {'/'.join(self.target)} was found {self.hits} times in the deck's cells")
        return names, self.library() + "\n" + "\n".join(self.written) + "\n"


def deck_devices(parts, cells_of):
    """Every device that the deck's cells hold, with its sigma and group."""
    copies = Shifted(parts)
    copies.cells(cells_of)
    devices = [Device(path[0], "/".join(path[1:]), sigma, group_of(path[0], "/".join(path[1:]))) for path, sigma in copies.found]
    if not devices:
        raise MeasurementFailed("the deck's cells hold no devices")
    return devices


def sweep(devices, zero_of, workers=WORKERS, nominal=None):
    """Zero without a shift (taken unless given) and the zero's shift (ps) for each device shifted alone."""
    if nominal is None:
        nominal = zero_of(None)
    with ThreadPoolExecutor(workers) as pool:
        zeros = list(pool.map(zero_of, devices))
    shifts = numpy.array(zeros, dtype=float) - nominal
    if not numpy.isfinite(nominal) or not numpy.all(numpy.isfinite(shifts)):
        raise MeasurementFailed("a zero is not finite")
    return nominal, shifts


def group_shares(devices, shifts):
    """Variance (ps^2) of the zero by group, in the order the groups first appear."""
    if len(devices) != len(shifts):
        raise MeasurementFailed(f"{len(shifts)} shifts for {len(devices)} devices")
    shares = {}
    for device, shift in zip(devices, shifts):
        shares[device.group] = shares.get(device.group, 0.0) + float(shift) ** 2
    return shares


def largest(devices, shifts, count=LARGEST):
    """The devices of the largest shares, largest first."""
    order = sorted(range(len(devices)), key=lambda k: -abs(shifts[k]))
    return [(devices[k], float(shifts[k])) for k in order[:count]]


def agreement(total, sigma):
    """Ratio of the root-sum-square to the 20-seed sigma, and whether it lies in the interval."""
    if not (numpy.isfinite(total) and numpy.isfinite(sigma) and sigma > 0 and total >= 0):
        raise MeasurementFailed(f"no ratio of {total} ps to a sigma of {sigma} ps")
    ratio = total / sigma
    return ratio, AGREEMENT[0] <= ratio <= AGREEMENT[1]


BENCH_FIGURE = re.compile(r"^(static_(?:error|sigma|nominal)_(?:low|mid|high)_ps)\s*=\s*(\S+)\s*$")


def bench_figures(path):
    """Error, sigma and nominal zero (ps) at each level from a log of the pfdcp bench."""
    path = Path(path)
    if not path.exists():
        raise MeasurementFailed(f"no pfdcp bench log {path}")
    figures = {}
    for line in path.read_text(errors="replace").splitlines():
        found = BENCH_FIGURE.match(line.strip())
        if not found:
            continue
        key, text = found.groups()
        try:
            value = float(text)
        except ValueError:
            raise MeasurementFailed(f"{path}: unreadable {key} ({text})") from None
        if not math.isfinite(value) or key in figures:
            raise MeasurementFailed(f"{path}: {key} is not finite or given twice")
        figures[key] = value
    levels = {}
    for level, _ in LEVELS:
        try:
            levels[level] = {kind: figures[f"static_{kind}_{level}_ps"] for kind in ("error", "sigma", "nominal")}
        except KeyError as missing:
            raise MeasurementFailed(f"{path}: no {missing.args[0]}") from None
    return levels


def worst_level(levels):
    """Level of the largest abs(mean) + 3 sigma."""
    return max(levels, key=lambda level: levels[level]["error"])


def bench_log(folder, temperature):
    return Path(folder) / "spec" / "pfdcp" / f"{CORNER}_temp_{temperature:.1f}" / "command.log"


def commit():
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=kit.ROOT, capture_output=True, text=True, check=True).stdout.strip()
        dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=kit.ROOT, capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "unknown"
    return head + (" with local changes" if dirty else "")


class Deck:
    """Comparison runs at one temperature and level, on the pfdcp bench's deck, one worker folder a run."""

    def __init__(self, parts, netlist, out, temperature):
        self.parts = parts
        self.netlist = Path(netlist).resolve()
        self.out = Path(out)
        self.out.mkdir(parents=True, exist_ok=True)
        kit.spiceinit(self.out)
        self.header = (self.out / "header.spice").resolve()
        self.header.write_text(kit.header(CORNER, temperature))
        self.vdd = kit.corner(CORNER)["vdd"]
        self.cscale = kit.corner(CORNER).get("params", {}).get("cscale", 1.0)
        self.folders = queue.Queue()
        for index in range(1, WORKERS + 1):
            folder = self.out / f"worker{index}"
            folder.mkdir(exist_ok=True)
            kit.spiceinit(folder)
            self.folders.put(folder)
        self.tags = {}

    def prepare(self, level):
        """Lock bands, core nodes, stimulus leads and the level's centre from the bench's own nominal runs."""
        _, centres, self.delays, nodes = bench.nominal_at(self.header, self.netlist, self.out, self.parts, self.vdd, self.cscale, "")
        self.vctrl, self.centre = centres[level]
        self.nodes = nodes[level]

    def cells(self, folder, tag, target):
        names, text = Shifted(self.parts, target).cells(CELLS)
        path = folder / f"cells_{tag}.spice"
        path.write_text(text)
        return names, path.name

    def zero(self, device):
        """Zero-charge skew (ps) with this device shifted by its sigma, or none, from the level's centre as a seed starts."""
        tag = "nominal" if device is None else f"d{self.tags[device.name]}"
        target = None if device is None else (device.instance, *device.path.split("/"))
        folder = self.folders.get()
        try:
            names, cells = self.cells(folder, tag, target)

            def run(programmed):
                return pfdcp.comparison(self.header, folder, cells, names, self.vctrl, programmed, self.delays, tag, self.cscale, self.vdd,
                                        nodes=self.nodes)

            zero = bench.fitted(run, self.centre)[0]
        finally:
            self.folders.put(folder)
        if device is not None and self.tags[device.name] % 20 == 0:
            print(f"  device {self.tags[device.name]} of {len(self.tags)} shifted", flush=True)
        return zero


def cpu_minutes():
    return sum(spice.CPU_SECONDS.values()) / 60


def table(devices, results, temperatures):
    """Markdown tables: group shares at each temperature, then the largest devices."""
    groups = list(dict.fromkeys(device.group for device in devices))
    heads = [f"{temperature:g} C, vctrl {results[temperature]['vctrl']:.2f} V" for temperature in temperatures]
    lines = ["| Group | Devices | " + " | ".join(heads) + " |", "|---|---|" + "---|" * len(heads)]
    for group in groups:
        cells = []
        for temperature in temperatures:
            shares, total = results[temperature]["shares"], results[temperature]["rss"]
            cells.append(f"{math.sqrt(shares[group]):.2f} ps ({100 * shares[group] / total ** 2:.0f} %)" if total > 0 else "0")
        count = sum(device.group == group for device in devices)
        lines.append(f"| {group} | {count} | " + " | ".join(cells) + " |")
    lines.append("| root-sum-square | | " + " | ".join(f"{results[t]['rss']:.2f} ps" for t in temperatures) + " |")
    lines.append("| 20-seed sigma | | " + " | ".join(f"{results[t]['sigma']:.2f} ps" for t in temperatures) + " |")
    lines.append("| ratio | | " + " | ".join(f"{results[t]['ratio']:.2f}" for t in temperatures) + " |")
    lines += ["", "| Rank | " + " | ".join(heads) + " |", "|---|" + "---|" * len(heads)]
    for rank in range(LARGEST):
        cells = []
        for temperature in temperatures:
            top = results[temperature]["largest"]
            cells.append(f"{top[rank][0].name} {top[rank][1]:+.2f} ps" if rank < len(top) else "")
        lines.append(f"| {rank + 1} | " + " | ".join(cells) + " |")
    return "\n".join(lines) + "\n"


def bench_cells(config=kit.ROOT / "signoff" / "mdll.toml"):
    """Cells that the pfdcp bench's netlist holds, from the sign-off configuration."""
    found = [entry for entry in tomllib.loads(Path(config).read_text()).get("bench", []) if entry.get("name") == "pfdcp"]
    if len(found) != 1 or not found[0].get("cell"):
        raise MeasurementFailed(f"{config} holds no single pfdcp bench with its cells")
    return found[0]["cell"]


def deck_netlist(source, path):
    """The pfdcp bench's cell netlists in one file."""
    sources = [Path(source) / f"{cell}.spice" for cell in bench_cells()]
    missing = [str(cell) for cell in sources if not cell.exists()]
    if missing:
        raise MeasurementFailed(f"no netlist {', '.join(missing)}; run make netlists")
    path.write_text("".join(cell.read_text() for cell in sources))
    return path


def main(bench_folder, out, temperatures, source, level=None, cost=False):
    out = Path(out).resolve()
    out.mkdir(parents=True, exist_ok=True)
    netlist = deck_netlist(source, out / "netlists.spice")
    parts = source_netlist(netlist, BLOCKS)
    devices = deck_devices(parts, CELLS)
    print(f"sensitivity at {CORNER} on commit {commit()}: {len(devices)} devices in {len(set(d.group for d in devices))} groups", flush=True)

    # Read the worst level and the 20-seed sigma of each temperature
    if bench_folder is None and not (cost and level):
        raise MeasurementFailed("the sweep needs the pfdcp bench's output folder (--bench), and a cost run needs --level without it")
    figures = {temperature: bench_figures(bench_log(bench_folder, temperature)) for temperature in temperatures} if bench_folder else {}

    results = {}
    for temperature in temperatures:
        chosen = level or worst_level(figures[temperature])
        deck = Deck(parts, netlist, out / f"t{temperature:g}", temperature)
        print(f"{temperature:g} C: level {chosen}" + (f", 20-seed sigma {figures[temperature][chosen]['sigma']:.3f} ps" if figures else ""), flush=True)

        # Take the bench's nominal runs, then cost one nominal comparison
        before = cpu_minutes()
        deck.prepare(chosen)
        prepared = cpu_minutes() - before
        nominal = deck.zero(None)
        each = cpu_minutes() - before - prepared
        print(f"{temperature:g} C: vctrl {deck.vctrl:.3f} V, band {deck.nodes.band}, nominal zero {nominal:+.3f} ps from the centre "
              f"{deck.centre:+.3f} ps", flush=True)
        print(f"{temperature:g} C: {prepared:.2f} minutes of CPU for the bench's nominal runs, {each * 60:.1f} s a comparison, "
              f"so about {prepared + each * (len(devices) + 1):.0f} minutes for {len(devices)} shifted devices", flush=True)
        if cost:
            continue

        # Shift one device at a time
        seeds = figures[temperature][chosen]
        deck.tags = {device.name: index for index, device in enumerate(devices, start=1)}
        nominal, shifts = sweep(devices, deck.zero, nominal=nominal)
        shares = group_shares(devices, shifts)
        total = math.sqrt(sum(shares.values()))
        ratio, inside = agreement(total, seeds["sigma"])
        results[temperature] = {"vctrl": deck.vctrl, "level": chosen, "shares": shares, "rss": total, "sigma": seeds["sigma"],
                                "ratio": ratio, "inside": inside, "largest": largest(devices, shifts), "nominal": nominal}
        (deck.out / "shifts.csv").write_text("device,group,sigma_mv,shift_ps\n" + "".join(
            f"{d.name},{d.group},{d.sigma * 1e3:.3f},{s:+.5f}\n" for d, s in zip(devices, shifts)))
        for group, value in shares.items():
            print(f"  {group:36s} {math.sqrt(value):6.3f} ps  {100 * value / total ** 2:5.1f} %")
        print(f"{temperature:g} C: root-sum-square {total:.3f} ps against a 20-seed sigma of {seeds['sigma']:.3f} ps, ratio {ratio:.2f}, "
              f"{'inside' if inside else 'OUTSIDE'} {AGREEMENT[0]} to {AGREEMENT[1]}", flush=True)
        print(f"ngspice CPU so far {cpu_minutes():.1f} minutes", flush=True)

    print(f"ngspice CPU {cpu_minutes():.1f} minutes")
    if cost:
        return 0
    text = table(devices, results, temperatures)
    (out / "table.md").write_text(text)
    print(text)
    outside = [temperature for temperature in temperatures if not results[temperature]["inside"]]
    if outside:
        print(f"sensitivity: the root-sum-square lies outside {AGREEMENT[0]} to {AGREEMENT[1]} of the 20-seed sigma at "
              + ", ".join(f"{temperature:g} C" for temperature in outside), file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    parser = argparse.ArgumentParser(description="static phase sensitivity, one device at a time")
    parser.add_argument("--bench", help="output folder of signoff sim pfdcp at tt and the same temperatures")
    parser.add_argument("--out", default="build/sensitivity")
    parser.add_argument("--temps", default=",".join(f"{t:g}" for t in TEMPERATURES))
    parser.add_argument("--netlists", default=str(kit.ROOT / "build" / "netlists"))
    parser.add_argument("--level", choices=[name for name, _ in LEVELS], help="vctrl level at every temperature in place of the bench's worst")
    parser.add_argument("--cost", action="store_true", help="stop after the nominal runs and one comparison at each temperature")
    arguments = parser.parse_args()
    try:
        sys.exit(main(arguments.bench, arguments.out, [float(t) for t in arguments.temps.split(",")], arguments.netlists,
                      arguments.level, arguments.cost))
    except (spice.SimulationFailed, MeasurementFailed, ValueError) as failure:
        print(f"sensitivity error: {failure}", file=sys.stderr)
        sys.exit(1)
