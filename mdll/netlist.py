"""SPICE netlists as text: subcircuits and kit cells"""

import re

from mdll import kit, spice


def joined(text):
    """Netlist lines with continuation lines joined."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def subcircuits(lines):
    """{name: (header line, body lines)} of every .subckt in a joined netlist."""
    found, current = {}, None
    for line in lines:
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            current = words[1].lower()
            found[current] = (line, [])
        elif words[0].lower() == ".ends":
            current = None
        elif current is not None:
            found[current][1].append(line)
    return found


def instance_model(line):
    """Subcircuit name of an X line: the last word that is not a parameter."""
    words = [word for word in line.split("$")[0].split() if "=" not in word]
    return words[-1].lower()


def source_netlist(netlist, required):
    """Leaf netlists for the bench and the kit cells that they use, as subcircuits."""
    text = netlist.read_text()
    for name in required:
        if not re.search(rf"(?im)^\.subckt\s+{name}\s", text):
            raise spice.SimulationFailed(f"the netlist has no .subckt {name}")
    for name in kit.cells_used(text):
        if not re.search(rf"(?im)^\.subckt\s+{name}\s", text):
            text += "\n" + kit.cell(name)
    return subcircuits(joined(text))
