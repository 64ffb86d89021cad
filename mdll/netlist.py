"""SPICE netlists as text: subcircuits, kit cells, and the kit flops with their parasitics reduced"""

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


UNITS = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}


def number(word):
    found = re.fullmatch(r"(?i)([-+]?[\d.]+(?:e[-+]?\d+)?)([fpnumk]?)\w*", word)
    if not found:
        raise spice.SimulationFailed(f"can't read the value {word}")
    return float(found[1]) * UNITS.get(found[2].lower(), 1.0)


def reduced(parts, name):
    """A kit cell with its parasitic resistors shorted and its capacitors lumped between the merged nets.

    The kit's extracted cells carry about a thousand resistors of a few ohms each, which slow a
    transient by an order of magnitude and move no edge by more than a few femtoseconds.
    """
    header, body = parts[name]
    ports = header.split()[2:]
    parent = {}

    def find(node):
        parent.setdefault(node, node)
        while parent[node] != node:
            parent[node] = parent[parent[node]]
            node = parent[node]
        return node

    def join(first, second):
        first, second = find(first), find(second)
        if first != second:
            if second.lower() in (port.lower() for port in ports):
                first, second = second, first
            parent[second] = first

    devices, capacitors = [], []

    def walk(lines, mapping, prefix):
        for line in lines:
            words = line.split("$")[0].split()
            if not words or words[0].startswith("*"):
                continue
            letter = words[0][0].lower()
            nodes = lambda names: [mapping.get(node, prefix + node) for node in names]
            if letter == "r":
                join(*nodes(words[1:3]))
            elif letter == "c":
                capacitors.append((*nodes(words[1:3]), number(words[3])))
            elif letter == "n":
                devices.append((words[0], nodes(words[1:5]), words[5:]))
            elif letter == "x":
                model = instance_model(line)
                inner_header, inner_body = parts[model]
                pins = inner_header.split()[2:]
                actual = nodes([word for word in words[1:] if "=" not in word][:len(pins)])
                walk(inner_body, dict(zip(pins, actual)), f"{prefix}{words[0]}.")
            else:
                raise spice.SimulationFailed(f"{name}: can't reduce the line {line[:40]}")

    walk(body, {port: port for port in ports}, "")
    lumped = {}
    for first, second, value in capacitors:
        pair = tuple(sorted((find(first), find(second))))
        if pair[0] != pair[1]:
            lumped[pair] = lumped.get(pair, 0.0) + value
    lines = [header]
    lines += [" ".join([device, *map(find, nodes), *rest]) for device, nodes, rest in devices]
    lines += [f"Cp{index} {first} {second} {value:.4e}" for index, ((first, second), value) in enumerate(sorted(lumped.items()))]
    return lines[0], lines[1:]


def source_netlist(netlist, required, full=False):
    """Leaf netlists for the bench and the kit cells that they use, the kit cells reduced unless full."""
    text = netlist.read_text()
    for name in required:
        if not re.search(rf"(?im)^\.subckt\s+{name}\s", text):
            raise spice.SimulationFailed(f"the netlist has no .subckt {name}")
    for name in kit.cells_used(text):
        if not re.search(rf"(?im)^\.subckt\s+{name}\s", text):
            text += "\n" + kit.cell(name)
    parts = subcircuits(joined(text))
    if full:
        return parts
    for name in [name for name in parts if name.endswith("_asap7_75t_l") and not name.startswith("pm_")]:
        parts[name] = reduced(parts, name)
    return {name: part for name, part in parts.items() if not name.startswith("pm_")}
