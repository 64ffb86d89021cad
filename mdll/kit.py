"""Kit models and cells for runs outside signoff"""

import os
import re
import tomllib
from functools import cache
from pathlib import Path

from mdll import spice

ROOT = Path(__file__).resolve().parent.parent
PDK = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "asap7"
CELL_LIBRARY = PDK / "netlist" / "asap7sc7p5t_28_L.sp"
CELL_SCHEMATICS = PDK / "netlist" / "asap7sc7p5t_28_L.cdl"
# The kit's BSIM-CMG behind a bound on the Newton iterate, built by make osdi (osdi/bsimcmg_bounded.c)
BOUNDED_MODEL = ROOT / "build" / "osdi" / "bsimcmg_bounded.osdi"


# Junction geometry of one fin (datasheet, section Junction rule); the device symbols carry the same numbers
JUNCTION_AREA = 4.59e-16
JUNCTION_PERIMETER = 34e-9


def junctions(fins):
    """Source and drain junction area and perimeter of a device of this many fins."""
    area = f"{fins * JUNCTION_AREA:.4g}"
    perimeter = f"{round(fins * JUNCTION_PERIMETER * 1e9)}n"
    return f"asej={area} adej={area} psej={perimeter} pdej={perimeter}"


def corner(name):
    """A corner of the locked limits, as a dict."""
    limits = tomllib.loads((ROOT / "signoff" / "mdll.limits.toml").read_text())
    for entry in limits["corner"]:
        if entry["name"] == name:
            return entry
    raise KeyError(f"no corner {name}")


def header(name, temp=None):
    """Model, temperature and parameter lines for a corner."""
    entry = corner(name)
    lines = [f".include {PDK}/models/ngspice/7nm_{entry['process'].upper()}.pm",
             f".temp {entry['temp'] if temp is None else temp}",
             f".param vdd={entry['vdd']}"]
    lines += [f".param {key}={value}" for key, value in entry.get("params", {}).items()]
    return "\n".join(lines) + "\n"


@cache
def _library():
    text = CELL_LIBRARY.read_text(errors="replace")
    return {part.split(None, 1)[0].lower(): ".subckt " + part for part in re.split(r"(?i)\n\.subckt\s", "\n" + text)[1:]}


def cell(name):
    """A kit cell's subcircuit in the OSDI models' form: transistor lines start with N and carry no W."""
    library = _library()
    parts = [text for key, text in library.items() if key.startswith(f"pm_{name.lower()}%")] + [library[name.lower()]]
    parts = [text[: re.search(r"(?im)^\.ends\b.*$", text).end()] for text in parts]
    text = re.sub(r"(?m)^M", "NM", "\n".join(parts))
    return re.sub(r"(?im)^(NM\S*\s.*?)\s+W=\S+", r"\1", text) + "\n"


@cache
def _schematics():
    text = CELL_SCHEMATICS.read_text(errors="replace")
    return {match[1].lower(): match for match in re.finditer(r"(?ims)^\.subckt\s+(\S+)\s+(.*?)\n(.*?)^\.ends\b", text)}


def schematic_cell(name):
    """A kit cell's schematic from the library's CDL, as the project's leaves are simulated: transistor lines start
    with N, carry the junction rule's geometry and no W, and every net inside the cell carries 0.15 fF of wire.

    The ports follow the CDL, whose order differs from the extracted netlist's.
    """
    found = _schematics().get(name.lower())
    if found is None:
        raise spice.SimulationFailed(f"the kit's {CELL_SCHEMATICS.name} has no cell {name}")
    ports = found[2].split()
    lines, nets = [f".subckt {found[1]} {' '.join(ports)}"], set()
    for line in found[3].splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        fins = re.search(r"(?i)\bnfin=(\d+)", line)
        if not words[0].upper().startswith("M") or len(words) < 6 or fins is None:
            raise spice.SimulationFailed(f"{name}: a line of the kit's schematic is not a transistor with fins: {line}")
        lines.append(f"N{words[0]} {' '.join(words[1:6])} l=20n nfin={fins[1]} {junctions(int(fins[1]))}")
        nets.update(words[1:5])
    inside = sorted(net for net in nets - set(ports))
    lines += [f"Cw_{net} {net} 0 {{0.15f*wire*cscale}}" for net in inside]
    return "\n".join(lines + [f".ends {found[1]}"]) + "\n"


def cells_used(text):
    """Kit cell names that a netlist instantiates."""
    return sorted({word for word in re.findall(r"(?im)^x\S*\s.*?\s(\w+_ASAP7_75t_L)\s*$", text)})


def spiceinit(folder):
    """ngspice start-up file with the kit's BSIM-CMG behind the iterate bound."""
    if not BOUNDED_MODEL.exists():
        raise spice.SimulationFailed(f"{BOUNDED_MODEL} is missing; run make osdi")
    Path(folder, ".spiceinit").write_text(f"set num_threads=1\nset ng_nomodcheck\nosdi {BOUNDED_MODEL}\n")


def header_at(header, folder, temperature):
    """A copy of a corner header in folder, with its one .temp line set to temperature, and the folder's start-up file."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    spiceinit(folder)
    lines = Path(header).read_text().splitlines()
    found = [index for index, line in enumerate(lines) if line.split()[:1] and line.split()[0].lower() == ".temp"]
    if len(found) != 1:
        raise spice.SimulationFailed(f"the header {header} holds {len(found)} .temp lines, not one")
    lines[found[0]] = f".temp {temperature:g}"
    copy = (folder / "header.spice").resolve()
    copy.write_text("\n".join(lines) + "\n")
    return copy
