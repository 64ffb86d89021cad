"""Junction rule against the kit's extracted inverter"""

import re
import sys
from pathlib import Path

from mdll import kit, spice

CHECK_CELL = "INVx1_ASAP7_75t_L"
CHECK_FINS = 3


def diffusion_capacitance(cell_text, drain_node):
    """Capacitance to ground of the diffusion nodes that a device drain reaches through source-drain layer pieces."""
    pieces = re.findall(r"(?im)^r\S*\s+(\S+)\s+(\S+)\s+\S+.*?\$layer=\w*src_drn", cell_text)
    if not pieces:
        raise ValueError("no source-drain layer pieces in the cell")
    nodes, grown = {drain_node}, True
    while grown:
        grown = False
        for a, b in pieces:
            if (a in nodes) != (b in nodes):
                nodes |= {a, b}
                grown = True
    total = 0.0
    for node, value in re.findall(r"(?im)^c\S*\s+(\S+)\s+vss\s+(\S+?)f?\s", cell_text):
        if node in nodes:
            total += float(value) * 1e-15
    if total <= 0:
        raise ValueError(f"no capacitance on the diffusion of node {drain_node}")
    return total


def kit_drains():
    """Extracted diffusion capacitance of the check cell's nMOS and pMOS drains, in farads."""
    text = kit.cell(CHECK_CELL)
    body = re.search(rf"(?ims)^\.subckt PM_{CHECK_CELL}%Y\s+(.*?)$(.*?)^\.ends", text)
    instance = re.search(rf"(?im)^x\S*\s+(.*?)\s+PM_{CHECK_CELL}%Y\s*$", text.replace("\n+", " "))
    if not body or not instance:
        raise ValueError(f"{CHECK_CELL} has no extracted Y net")
    ports, nets = body[1].split(), instance[1].split()
    mapping = dict(zip(nets, ports))
    n_drain = re.search(r"(?im)^NM\S*\s+(\S+)\s+\S+\s+\S+\s+\S+\s+nmos_lvt", text)[1]
    p_drain = re.search(r"(?im)^NM\S*\s+(\S+)\s+\S+\s+\S+\s+\S+\s+pmos_lvt", text)[1]
    return {"nmos_lvt": diffusion_capacitance(body[2], mapping[n_drain]),
            "pmos_lvt": diffusion_capacitance(body[2], mapping[p_drain])}


def rule_drains(folder, corner="tt"):
    """Drain junction capacitance that the rule gives a device of CHECK_FINS fins, at 0 V and at vdd/2."""
    vdd = kit.corner(corner)["vdd"]
    lines = ["* junction rule check", kit.header(corner), f"vs s 0 {vdd}", "vd d 0 0", f"vdp dp 0 {vdd}", "vg g 0 0",
             f"vgp gp 0 {vdd}", f"Nn d g 0 0 nmos_lvt l=20n nfin={CHECK_FINS} {kit.junctions(CHECK_FINS)}",
             f"Np dp gp s s pmos_lvt l=20n nfin={CHECK_FINS} {kit.junctions(CHECK_FINS)}", ".control"]
    for bias in (0.0, vdd / 2):
        lines += [f"alter vd dc = {bias}", f"alter vdp dc = {vdd - bias}", "op",
                  f"print @nn[cjdt] @np[cjdt]"]
    lines += [".endc", ".end"]
    deck = "\n".join(lines)
    Path(folder).mkdir(parents=True, exist_ok=True)
    kit.spiceinit(folder)
    text = spice.run(deck, folder, "junction")
    values = [float(value) for value in re.findall(r"(?im)^@n[np]\[cjdt\]\s*=\s*(\S+)", text)]
    if len(values) != 4:
        raise spice.SimulationFailed(f"expected four cjdt values, read {len(values)}")
    return {"nmos_lvt": (values[0], values[2]), "pmos_lvt": (values[1], values[3])}


def main(folder):
    kit_values = kit_drains()
    rule = rule_drains(folder)
    print(f"junction rule: asej = adej = {kit.JUNCTION_AREA:.3g} m2 and psej = pdej = {kit.JUNCTION_PERIMETER * 1e9:.0f} nm a fin")
    for device in ("nmos_lvt", "pmos_lvt"):
        at_zero, at_half = rule[device]
        print(f"{device}, {CHECK_FINS} fins: rule {at_zero * 1e18:.1f} aF at 0 V and {at_half * 1e18:.1f} aF at vdd/2, "
              f"{CHECK_CELL} extracted diffusion {kit_values[device] * 1e18:.1f} aF")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/junction")
