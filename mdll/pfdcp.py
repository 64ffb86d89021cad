"""Detector and pump comparison decks"""

import dataclasses
import functools
import re
from pathlib import Path

import numpy

from mdll import spice
from mdll.measure import MeasurementFailed, crossings
from mdll.netlist import instance_model, subcircuits
from mdll.ring import SELECT_COUNTER

SIGMA_ONE_FIN = 0.015
RING_PERIOD = 250e-12
REF_PERIOD = 4e-9
FIRST_EDGE = 0.35e-9
# Leads of the stimulus (ring, ref, window) and the replicas' path from ring_p to the detector's fb input (inputs)
GUESS = {"ring": 10e-12, "ref": 35e-12, "window": 12e-12, "inputs": 25e-12}
SPACING = 0.4e-9
SETTLED = 0.2e-9        # the detector's pulses end within about 100 ps of the later edge at ss
# With the core's loads on vctrl the comparisons lie twice as far apart, and vctrl is read 300 ps after each
# centre, before the next comparison's first ring edge and the reference's fall. At 0.4 ns the replicas' control
# gates were still moving at each reading, by an amount that followed the next skew, and the charge per ps near
# the zero read 0.94 in place of 1.40 at tt, 0.2 V.
LOADED_SPACING = 0.8e-9
LOADED_READ = 0.3e-9
# Two comparisons 10 ps apart around the expected zero. The net charge is linear in the skew while both
# pulses overlap, so the zero comes from the straight line through them, inside the pair or not.
SKEWS_PS = (-5.0, 5.0)
REF_EDGE = 50e-12
# With the core's nodes each compared edge follows two ring periods of edges and runs through three stages at
# the lock band, about 70 ps, so the first comparison lies later.
NODES_FIRST_EDGE = 0.7e-9
# Rising ring edges of one comparison: the edges that the mux passes, the last of them one ring period early,
# then the compared edge. At 0.2 V and the lock band a first passed edge straight after the operating point took
# 15 ps longer through the mux than one after a pulse, so with the core's nodes it follows an edge of its own.
RING_EDGES = 2
NODES_RING_EDGES = 3
# With the core's nodes, a reference pulse ahead of the first comparison, while the detector is held in reset: the
# replicas' reference path from the operating point took its first edge 3.3 ps later at the reference replica's
# output and 4.3 ps later at ref_d than every later edge (tt, 25 C, vdd/2), so the first of the two comparisons of
# a fit sat on another path delay than the second. The pulse's ref_d has fallen by about 0.25 ns at tt.
LEAD_PULSE = (10e-12, 50e-12)   # start of the source's rise and time high (s)
ENABLE = 0.1e-9
NODES_ENABLE = 0.4e-9
BANK_BITS = 6
MAX_STEP = 2e-12
SHUNT = 1e-10
COLD_SHUNT = 1e-9
# Operating point tries of a comparison run: shunt from every node, the latches' nodeset, the first iteration
OPERATING_POINTS = ((SHUNT, True, True), (COLD_SHUNT, True, True), (COLD_SHUNT, False, True), (COLD_SHUNT, True, False))
LEVELS = (("low", 0.2), ("mid", None), ("high", -0.2))
BLOCKS = ("refbuf", "injmux", "delay_cell", "band_bank", "d2s", "pfd", "cp", "bias")
# Subcircuit copies of the comparison deck and the cell that each one copies
CELLS = (("refbuf", "refbuf"), ("delay_cell3", "delay_cell"), ("delay_cell4", "delay_cell"), ("delay_cell1", "delay_cell"),
         ("injmux", "injmux"), ("pfd_inputs", "pfd_inputs"), ("pfd", "pfd"), ("bias", "bias"), ("cp", "cp"))
# The detector's inputs, a level above the leaf cells
INPUTS = Path(__file__).resolve().parent.parent / "spice" / "pfd_inputs.spice"


# Tie cells for the low and high levels of unused inputs
TIE_CELLS = [
    "Vhigh high_src 0 {vdd}",
    "Nlow_p low high_src vdd vdd pmos_lvt l=20n nfin=2 asej=9.18e-16 adej=9.18e-16 psej=68n pdej=68n",
    "Nlow_n low high_src vss vss nmos_lvt l=20n nfin=2 asej=9.18e-16 adej=9.18e-16 psej=68n pdej=68n",
    "Nhigh_p high low vdd vdd pmos_lvt l=20n nfin=2 asej=9.18e-16 adej=9.18e-16 psej=68n pdej=68n",
    "Nhigh_n high low vss vss nmos_lvt l=20n nfin=2 asej=9.18e-16 adej=9.18e-16 psej=68n pdej=68n",
]


def fins(line):
    found = re.search(r"(?i)\bnfin\s*=\s*([\d.]+)", line)
    if not found:
        raise spice.SimulationFailed(f"no nfin on the device line {line.split()[0]}")
    return float(found[1])


class Mismatch:
    """Copies of every subcircuit that holds devices, one for each instance, each device with its own delvtrand."""

    def __init__(self, parts, seed):
        self.parts = {**subcircuits(INPUTS.read_text().splitlines()), **parts}
        self.random = numpy.random.default_rng(seed)
        self.written = []
        self.count = 0
        self.devices = 0
        self._holds = {}

    def holds_devices(self, name):
        if name not in self._holds:
            _, body = self.parts[name]
            self._holds[name] = any(line[:1] in "Nn" for line in body) or any(
                line[:1] in "Xx" and instance_model(line) in self.parts and self.holds_devices(instance_model(line)) for line in body)
        return self._holds[name]

    def device(self, line, path=()):
        line = re.sub(r"(?i)\s+w\s*=\s*\S+", "", line.split(" $")[0].split("\t$")[0])
        shift = self.random.normal(0.0, SIGMA_ONE_FIN / numpy.sqrt(fins(line)))
        self.devices += 1
        return f"{line} delvtrand={shift:.6e}"

    def copy(self, name, path=()):
        """Name of a fresh copy of subcircuit name; path names the instances above it, for device()."""
        if name not in self.parts:
            raise spice.SimulationFailed(f"the netlist has no .subckt {name}")
        if not self.holds_devices(name):
            return name
        self.count += 1
        fresh = f"{name}__m{self.count}"
        header, body = self.parts[name]
        words = header.split()
        lines = [" ".join([words[0], fresh, *words[2:]])]
        for line in body:
            inside = (*path, line.split()[0].lower())
            if line[:1] in "Nn":
                lines.append(self.device(line, inside))
            elif line[:1] in "Xx" and instance_model(line) in self.parts:
                model = instance_model(line)
                copied = self.copy(model, inside)
                lines.append(re.sub(rf"(?i)(\s){re.escape(model)}(\s|$)", rf"\g<1>{copied}\g<2>", line, count=1))
            else:
                lines.append(line)
        lines.append(f".ends {fresh}")
        self.written.append("\n".join(lines))
        return fresh

    def library(self):
        """Shared subcircuits that hold no devices (the kit's parasitic networks)."""
        return "\n".join("\n".join([header, *body, ".ends"]) for name, (header, body) in self.parts.items() if not self.holds_devices(name))


def pwl(points):
    return " ".join(f"{t * 1e12:.3f}p {v}" for t, v in points)


def reference_points(rise, spacing, stop, lead=False):
    """Reference source: a pulse of half the spacing with REF_EDGE edges rising at rise and every spacing after it
    up to stop, and with lead a short pulse (LEAD_PULSE) from zero time ahead of them."""
    if rise <= (sum(LEAD_PULSE) + 2 * REF_EDGE if lead else 0.0):
        raise spice.SimulationFailed(f"the first reference edge at {rise * 1e12:.1f} ps leaves no room ahead of it")
    points = [(0.0, 0)]
    if lead:
        start, high = LEAD_PULSE
        points += [(start, 0), (start + REF_EDGE, "{vdd}"), (start + REF_EDGE + high, "{vdd}"), (start + 2 * REF_EDGE + high, 0)]
    while rise < stop:
        points += [(rise, 0), (rise + REF_EDGE, "{vdd}"), (rise + spacing / 2, "{vdd}"), (rise + spacing / 2 + REF_EDGE, 0)]
        rise += spacing
    return points


def compared_edges(reference, nodes):
    """Reference edges of the comparisons: with the core's nodes, those after the detector is enabled, past the
    leading pulse."""
    return reference[reference > NODES_ENABLE] if nodes else reference


def windows(centres, half, edge, high="{vdd}"):
    """PWL points of a signal that is high for +-half around each centre."""
    points = [(0.0, 0)]
    for centre in centres:
        points += [(centre - half - edge / 2, 0), (centre - half + edge / 2, high), (centre + half - edge / 2, high), (centre + half + edge / 2, 0)]
    return points


def complement(points):
    return [(t, "{vdd}" if v == 0 else 0) for t, v in points]


@dataclasses.dataclass(frozen=True)
class CoreLoads:
    """The core's loads on vctrl for a comparison deck, from the plain cells of netlist."""
    netlist: str


def core_load_lines(ring_cell=True):
    """The ring's cell2, the select counter's six replica stages and vmon on vctrl, as the core connects them.

    The ring is held: cells 3, 4 and 1 switch with each compared edge, and cell2 and the replica stages keep
    their levels. In the core every stage returns its control gate's charge within each ring cycle, so over a
    reference period it adds its gate capacitance to C_ctrl and no charge. A ring that ran here would keep no
    phase to the comparisons, so the vctrl readings would catch its stages part way through an edge, and its
    edges would set the time step of the whole run. A held stage's gate charge does not depend on the band, so no
    bank is placed. With ring_cell False the deck's own cell2 stands for the ring's.
    """
    stages = [("low", "high", "ring2_p", "ring2_n")] if ring_cell else []
    stages += [("high", "low", "chain1_p", "chain1_n")]
    stages += [(f"chain{k}_p", f"chain{k}_n", f"chain{k + 1}_p", f"chain{k + 1}_n") for k in range(1, 6)]
    return [
        "",
        "* core loads on vctrl, held: the ring's cell2 and the select counter's replica half ring",
        *[f"Xheld{index} vdd vss vctrl {in_p} {in_n} {out_p} {out_n} delay_cell" for index, (in_p, in_n, out_p, out_n) in enumerate(stages)],
        *[f"Cw_{node} {node} 0 {{0.5f*wire*cscale}}" for stage in stages for node in stage[2:]],
        "",
        "* vmon on ref_clk and vctrl",
        "Xvmon vdd vss ref_clk vctrl vlow vhigh vmon",
        "Cvlow vlow 0 {1f*cscale}",
        "Cvhigh vhigh 0 {1f*cscale}",
    ]


@dataclasses.dataclass(frozen=True)
class CoreNodes:
    """The core's loads on the switched nodes of a comparison deck, every band bank on band, from the plain cells of netlist."""
    netlist: str
    band: int

    def __post_init__(self):
        if isinstance(self.band, bool) or not isinstance(self.band, int) or not 0 <= self.band < 2 ** BANK_BITS:
            raise ValueError(f"band {self.band!r} is not a band code from 0 to {2 ** BANK_BITS - 1}")


def device(name, drain, gate, fins, kind):
    """A kit device line with the project's junction geometry."""
    rail = "vdd" if kind == "p" else "vss"
    return (f"N{name} {drain} {gate} {rail} {rail} {kind}mos_lvt l=20n nfin={fins} asej={fins * 4.59e-16:.4g} adej={fins * 4.59e-16:.4g} "
            f"psej={fins * 34}n pdej={fins * 34}n")


# Ring nodes of the deck, whether a tap buffer sits on the node in the core, and the core's wire on it in 0.5 fF
# pieces. Each tap is taken by exactly one tap buffer, the ring's dummies load cell2_n and cell3_n, and out_p
# (ring_n here) carries the output buffer and a wire under each of its two names. ring_p is the core's out_n.
# The buffers on tap1 and cell1_n (the core's tap1b) are the select counter's own, in sc_sel.
NODE_LOADS = (
    ("tap2", True, 2), ("cell2_n", True, 1),
    ("tap3", True, 2), ("cell3_n", True, 1),
    ("ring_n", True, 3), ("ring_p", False, 2),
    ("out_p", False, 1), ("out_n", False, 1),
    ("tap1", False, 2), ("cell1_n", False, 2),
    ("load2_p", False, 1), ("load2_n", False, 1),
)
WIRED = ("ref_in", "ref_p", "ref_n", "ref_clk", "ring_p", "ring_n", "tap3", "cell3_n", "msel", "mselb", "sel", "out_p", "out_n",
         "pfd_en", "up", "upb", "dn", "dnb", "near", "far", "ibias", "vpre", "vctrl", "drive_p", "drive_n")
BANK_PAIRS = {"tap2": "cell2_n", "tap3": "cell3_n", "ring_n": "ring_p", "out_p": "out_n", "tap1": "cell1_n", "load2_p": "load2_n"}


def node_lines(nodes, control, wired):
    """Band banks, tap buffers and wire on the deck's ring nodes, and vmon on ref_clk with its control gate on control.

    wired holds the nodes that already carry 0.5 fF of wire in the deck.
    """
    lines = [
        "",
        f"* band {nodes.band} on every bank",
        *[f"Vb{bit} b{bit} 0 {'{vdd}' if (nodes.band >> bit) & 1 else 0}" for bit in range(BANK_BITS)],
        *[f"Xbank_{positive} vss {positive} {negative} {' '.join(f'b{bit}' for bit in range(BANK_BITS))} band_bank"
          for positive, negative in BANK_PAIRS.items()],
        "",
        "* tap buffers, each a 2-fin inverter into 0.5 fF as in the preset's ring deck",
        ".subckt tap_buffer vdd vss in",
        device("p", "out", "in", 2, "p"),
        device("n", "out", "in", 2, "n"),
        "Cw out 0 {0.5f*wire*cscale}",
        ".ends tap_buffer",
        ".subckt tap_buffer4 vdd vss in",
        device("p", "out", "in", 4, "p"),
        device("n", "out", "in", 4, "n"),
        "Cw out 0 {0.5f*wire*cscale}",
        ".ends tap_buffer4",
        *[f"Xtap_{node} vdd vss {node} tap_buffer" for node, buffered, _ in NODE_LOADS if buffered],
        "",
        "* the rest of the core's wire on each ring node",
        *[f"Cring_{node} {node} 0 {{{(pieces - (node in wired)) * 0.5:g}f*wire*cscale}}"
          for node, _, pieces in NODE_LOADS if pieces > (node in wired)],
        "",
        "* cell2's input on tap1 and cell1_n",
        f"Xcell2_load vdd vss {control} tap1 cell1_n load2_p load2_n delay_cell",
    ]
    if control == "vcell":
        lines += ["", "* vmon on ref_clk, its control gate on the held level",
                  "Xvmon vdd vss ref_clk vcell vlow vhigh vmon", "Cvlow vlow 0 {1f*cscale}", "Cvhigh vhigh 0 {1f*cscale}"]
    return lines


def select_lines(window, gate):
    """msel and mselb from drivers of the select counter's size off complementary latch nodes, and sel from the
    select counter's own sc_sel on tap1, cell1_n (the core's tap1b) and the window gate ws."""
    return [
        "* select drivers of the select counter's size: msel off qb, mselb off q",
        f"Vq q 0 pwl({pwl(window)})",
        f"Vqb qb 0 pwl({pwl(complement(window))})",
        device("mp", "msel", "qb", 12, "p"),
        device("mn", "msel", "qb", 8, "n"),
        device("mbp", "mselb", "q", 12, "p"),
        device("mbn", "mselb", "q", 8, "n"),
        "",
        "* sel as the select counter makes it, with its tap buffers and clear delay",
        f"Vws ws 0 pwl({pwl(gate)})",
        "Xwin vdd vss tap1 cell1_n ws t1b a rd3 rd4 sel sb sc_sel",
        "Csb sb 0 {0.5f*wire*cscale}",
        "",
        "* the msel path's gates on sc_sel's outputs: the replica chain's 4-fin drivers and the clear's stacks",
        "Xt1b_chain vdd vss t1b tap_buffer4",
        "Xa_chain vdd vss a tap_buffer4",
        device("rqp1", "vdd", "t1b", 8, "p"),
        device("rqp2", "vdd", "rd3", 8, "p"),
        device("rqn2", "vss", "rd4", 4, "n"),
    ]


def deck(header, cells, names, vctrl, skews, delays, max_step=MAX_STEP, shunt=SHUNT, first_iteration=True, nodeset=True, loads=None,
         nodes=None):
    """One transient: the reference through refbuf, a ring edge from two delay-cell replicas, mux, detector, pump and bias.

    With loads (CoreLoads), the replicas and the core's other loads sit on vctrl, which C_ctrl alone holds. With
    nodes (CoreNodes), cell2 is added ahead of cell3, every ring node carries its band bank, tap buffer and wire as
    in the core, and msel, mselb, sel and ref_clk are driven and loaded as in the core.
    """
    first, spacing, read = pacing(loads, nodes)
    centres = [first + spacing * k for k in range(len(skews))]
    ring = [centre + skew * 1e-12 for centre, skew in zip(centres, skews)]
    edge = 20e-12

    # ring_p pulses: edges that the mux passes, the last one ring period early, then the compared edge
    drive = []
    count = NODES_RING_EDGES if nodes else RING_EDGES
    for when in ring:
        drive += [(when - ahead * RING_PERIOD, 0.5 * RING_PERIOD) for ahead in range(count - 1, -1, -1)]
    ring_points = [(0.0, 0)]
    for start, width in drive:
        ring_points += [(start - edge / 2, 0), (start + edge / 2, "{vdd}"), (start + width - edge / 2, "{vdd}"), (start + width + edge / 2, 0)]
    stop = centres[-1] + read + 20e-12

    # lead the drives by the delays of the replicas and of refbuf, and the windows by their driver
    ring_points = [(t - delays["ring"] if t else 0.0, v) for t, v in ring_points]
    if ring_points[1][0] <= 0:
        raise spice.SimulationFailed(f"the ring drive leads by {delays['ring'] * 1e12:.1f} ps and would start before zero time")
    enable = ENABLE if nodes is None else NODES_ENABLE
    window = windows([centre - delays["window"] for centre in centres], RING_PERIOD / 4, 15e-12)
    gate = windows([centre - RING_PERIOD / 8 for centre in centres], 5 * RING_PERIOD / 8, 15e-12)
    control = "vctrl" if loads else "vcell"
    includes = list(dict.fromkeys(part.netlist for part in (loads, nodes) if part)) + ([str(SELECT_COUNTER)] if nodes else [])

    # Hold sel on the edges as the detector sees them, behind the replicas
    sel_window = windows([centre - delays["window"] + delays["inputs"] for centre in centres], RING_PERIOD / 4, 15e-12)
    lines = [
        "Detector and pump: net charge against ring skew",
        f".include {header}",
        f".include {cells}",
        *[f".include {netlist}" for netlist in includes],
        "",
        "* supply",
        "Vdd vdd 0 {vdd}",
        "Vss vss 0 0",
        "",
        "* reference, 50 ohm source with 50 ps edges; ref_clk loaded by the monitor clock and 3 fF of logic",
        f"Vref ref_src 0 pwl({pwl(reference_points(first - delays['ref'] - REF_EDGE / 2, spacing, stop, lead=nodes is not None))})",
        "Rref ref_src ref_in 50",
        f"Xrefbuf vdd vss ref_in ref_p ref_n ref_clk {names['refbuf']}",
        *([] if loads or nodes else [
            "Nref_mon_p ref_mon ref_clk vdd vdd pmos_lvt l=20n nfin=2 asej=9.18e-16 adej=9.18e-16 psej=68n pdej=68n",
            "Nref_mon_n ref_mon ref_clk vss vss nmos_lvt l=20n nfin=2 asej=9.18e-16 adej=9.18e-16 psej=68n pdej=68n",
            "Cref_mon ref_mon 0 {0.5f*cscale}"]),
        "Cref_logic ref_clk 0 {3f*cscale}",
        "",
        f"* ring edge: drivers, then replicas of {'cell2, ' if nodes else ''}cell3 and cell4",
        *([] if loads else [
            "* The replicas toggle twice a comparison, not periodically as the ring does, and through their control",
            "* gates that pulled about 30 aC a comparison from vctrl, so they take their own source at the same level.",
            f"Vcell vcell 0 {vctrl}"]),
        f"Vring_p ring_src_n 0 pwl({pwl(complement(ring_points))})",
        f"Vring_n ring_src_p 0 pwl({pwl(ring_points)})",
        "Ndrive_pp drive_p ring_src_n vdd vdd pmos_lvt l=20n nfin=4 asej=1.836e-15 adej=1.836e-15 psej=136n pdej=136n",
        "Ndrive_pn drive_p ring_src_n vss vss nmos_lvt l=20n nfin=4 asej=1.836e-15 adej=1.836e-15 psej=136n pdej=136n",
        "Ndrive_np drive_n ring_src_p vdd vdd pmos_lvt l=20n nfin=4 asej=1.836e-15 adej=1.836e-15 psej=136n pdej=136n",
        "Ndrive_nn drive_n ring_src_p vss vss nmos_lvt l=20n nfin=4 asej=1.836e-15 adej=1.836e-15 psej=136n pdej=136n",
        *([f"Xcell3 vdd vss vcell drive_n drive_p tap3 cell3_n {names['delay_cell3']}"] if not nodes else [
            "Xcell2 vdd vss vcell drive_n drive_p tap2 cell2_n delay_cell",
            f"Xcell3 vdd vss vcell tap2 cell2_n tap3 cell3_n {names['delay_cell3']}"]),
        f"Xcell4 vdd vss vcell tap3 cell3_n ring_n ring_p {names['delay_cell4']}",
        *([] if nodes else [
            "Ntap_p tap_dummy ring_n vdd vdd pmos_lvt l=20n nfin=2 asej=9.18e-16 adej=9.18e-16 psej=68n pdej=68n",
            "Ntap_n tap_dummy ring_n vss vss nmos_lvt l=20n nfin=2 asej=9.18e-16 adej=9.18e-16 psej=68n pdej=68n"]),
        "",
        *(select_lines(window, gate) if nodes else [
            "* select windows through kit-sized inverters",
            f"Vmsel msel_src 0 pwl({pwl(complement(window))})",
            f"Vsel sel_src 0 pwl({pwl(complement(sel_window))})",
            "Nmsel_p msel msel_src vdd vdd pmos_lvt l=20n nfin=2 asej=9.18e-16 adej=9.18e-16 psej=68n pdej=68n",
            "Nmsel_n msel msel_src vss vss nmos_lvt l=20n nfin=2 asej=9.18e-16 adej=9.18e-16 psej=68n pdej=68n",
            "Nmselb_p mselb msel vdd vdd pmos_lvt l=20n nfin=2 asej=9.18e-16 adej=9.18e-16 psej=68n pdej=68n",
            "Nmselb_n mselb msel vss vss nmos_lvt l=20n nfin=2 asej=9.18e-16 adej=9.18e-16 psej=68n pdej=68n",
            "Nsel_p sel sel_src vdd vdd pmos_lvt l=20n nfin=2 asej=9.18e-16 adej=9.18e-16 psej=68n pdej=68n",
            "Nsel_n sel sel_src vss vss nmos_lvt l=20n nfin=2 asej=9.18e-16 adej=9.18e-16 psej=68n pdej=68n"]),
        "",
        "* multiplexer into a cell1 replica",
        f"Xmux vdd vss ring_p ring_n ref_p ref_n msel mselb out_p out_n {names['injmux']}",
        f"Xcell1 vdd vss vcell out_p out_n tap1 cell1_n {names['delay_cell1']}",
        *([] if nodes else ["Ctap1 tap1 0 {1f*cscale}", "Ccell1_n cell1_n 0 {1f*cscale}"]),
        "",
        f"* detector enabled after {enable * 1e9:g} ns, calibration inputs low, pump at code 0",
        f"Ven en_src 0 pwl(0 {{vdd}} {enable:.4e} {{vdd}} {enable + 20e-12:.4e} 0)",
        "Nen_p pfd_en en_src vdd vdd pmos_lvt l=20n nfin=2 asej=9.18e-16 adej=9.18e-16 psej=68n pdej=68n",
        "Nen_n pfd_en en_src vss vss nmos_lvt l=20n nfin=2 asej=9.18e-16 adej=9.18e-16 psej=68n pdej=68n",
        *TIE_CELLS,
        f"Xinputs vdd vss ref_p ref_n ring_n ring_p {' '.join(f'b{bit}' if nodes else 'low' for bit in range(BANK_BITS))} ref_d fb_d {names['pfd_inputs']}",
        f"Xpfd vdd vss ref_d fb_d sel pfd_en low low up upb dn dnb near far {names['pfd']}",
        f"Xbias vdd vss high ibias vpre {names['bias']}",
        f"Xcp vdd vss up upb dn dnb ibias low low low low low vpre vctrl {names['cp']}",
        "",
        "* wire loads between blocks",
        *[f"Cw_{net} {net} 0 {{0.5f*wire*cscale}}" for net in WIRED],
        "",
        *([*node_lines(nodes, control, WIRED), ""] if nodes else []),
        *([*core_load_lines(ring_cell=not nodes), ""] if loads else []),
        f".ic v(vctrl)={vctrl}",
        *(["* start the detector's latches from reset: the operating point at ff finds no other way",
            ".nodeset v(xpfd.ref_q)=0 v(xpfd.fb_q)=0 v(xpfd.rst)={vdd} v(up)=0 v(dn)=0"] if nodeset else []),
        "* default step control: reltol 3e-3 with trtol 10 ended in timestep too small at -40 C",
        ".options method=trap",
        "* a shunt from every node: without one the operating point fails at -40 C (10 Gohm gives 50 pA on vctrl, under 0.01 ps)",
        f".option rshunt={1 / shunt:.0e}",
        *([] if first_iteration else ["* straight to gmin stepping: the first iteration from the nodeset ends in NaN at some seeds at -40 C",
                                      ".option noopiter"]),
        "",
        "* one transient: a .tran line as well would run it twice in batch mode",
        ".control",
        f"save v(ring_p) v(out_p) v(ref_p) v(msel) v(up) v(dn) v(vctrl){' v(out_n) v(tap1) v(cell1_n)' if nodes else ''}",
        "save v(fb_d) v(ref_d)",
        f"tran 1p {stop:.4e} 0 {max_step:.1e}",
        "",
        "* vctrl before and after each comparison",
        f"meas tran vctrl_start find v(vctrl) at={first - SETTLED:.4e}",
        *[f"meas tran vctrl_{k} find v(vctrl) at={centre + read:.4e}" for k, centre in enumerate(centres)],
        "wrdata edges.txt v(ring_p) v(out_p) v(ref_p) v(msel) v(up) v(dn)",
        *(["wrdata crossings.txt v(ring_p) v(out_p) v(out_n) v(tap1) v(cell1_n)"] if nodes else []),
        "wrdata inputs.txt v(ring_p) v(fb_d) v(ref_d)",
        ".endc",
        ".end",
    ]
    if loads:
        lines = [re.sub(r" vcell ", " vctrl ", line) if line.startswith("Xcell") else line for line in lines]
    return "\n".join(lines) + "\n"


def skews_at_mux(time_points, ring_p, out_p, level, periods, count=RING_EDGES):
    """Skew of each comparison at out_p: the ring edge that the mux would have passed, less the injected edge.

    Each comparison holds count rising ring edges, the compared edge last and the passed edge before it.
    """
    return skews_of(crossings(time_points, ring_p, level, "rise"), crossings(time_points, out_p, level, "rise"), periods, count)


def skews_of(ring_edges, out_edges, periods, count=RING_EDGES):
    """Skews from the rising ring edges and the rising edges after the mux, count of each a comparison."""
    if len(ring_edges) != count * periods or len(out_edges) != count * periods:
        raise MeasurementFailed(f"{len(ring_edges)} ring and {len(out_edges)} mux rising edges, not {count * periods} of each")
    skews = []
    for k in range(periods):
        passed, compared = ring_edges[count * k + count - 2], ring_edges[count * k + count - 1]
        through, injected = out_edges[count * k + count - 2], out_edges[count * k + count - 1]
        skews.append((compared + (through - passed)) - injected)
    return numpy.array(skews)


def skews_at_crossings(folder, vdd, periods, count=NODES_RING_EDGES):
    """Skew of each comparison (ps) at the crossing of out_p and out_n and at the crossing of cell1's outputs.

    A delay cell switches on the crossing of its two inputs, while out_p alone rises late after a ring edge,
    because it follows ring_n's starved fall. Each skew is taken as in skews_at_mux.
    """
    time_points, (ring_p, out_p, out_n, tap1, cell1_n) = spice.wrdata(Path(folder) / "crossings.txt", 5)
    ring_edges = crossings(time_points, ring_p, vdd / 2, "rise")
    return {node: skews_of(ring_edges, crossings(time_points, difference, 0.0, "rise"), periods, count) * 1e12
            for node, difference in (("mux", out_p - out_n), ("cell1", tap1 - cell1_n))}


def checked(log, name):
    """The log, unless a measure in it found nothing."""
    if re.search(r"(?im)^\s*\w+\s*=\s*failed|\bmeas\w*\b.*\bfailed", log):
        raise MeasurementFailed(f"{name}: a measure found nothing")
    return log


@functools.cache
def leakage(header, folder, cells, names, vctrl, name, shunt=None):
    """Current (A) that the idle pump pushes into vctrl, with vctrl held at one level, with a shunt from every node if given."""
    lines = [
        "Idle pump: current into vctrl",
        f".include {header}",
        f".include {cells}",
        "Vdd vdd 0 {vdd}",
        "Vss vss 0 0",
        *TIE_CELLS,
        f"Xbias vdd vss high ibias vpre {dict(names)['bias']}",
        f"Xcp vdd vss low high low high ibias low low low low low vpre vctrl {dict(names)['cp']}",
        f"Vhold vctrl 0 {vctrl}",
        "* the default gmin finds no operating point at -40 C; 1 nS moved the leakage by under 1 pA at 25 and 125 C",
        ".option gmin=1e-9",
        "SHUNT",
        ".control",
        "op",
        "let leak = i(vhold)",
        "print leak",
        ".endc",
        ".end",
    ]
    text = "\n".join(lines) + "\n"
    first = f".option rshunt={1 / shunt:.0e}\n" if shunt else ""
    try:
        log = spice.run(text.replace("SHUNT\n", first), folder, name, nice=spice.YIELD)
    except spice.SimulationFailed:
        # Some seeds at -40 C find no operating point without shunts, and tt, -40 C seed 16 none with 1 Gohm (NaN on
        # every node), so the run goes again with 10 Gohm. Against no shunt that adds about -0.22 nA (0.1 ps at 8 uA)
        # at 25 and 125 C, and against 1 Gohm it lacks 0.18 to 0.45 nA on vctrl, at most about 0.2 ps of zero.
        print(f"{name}: no operating point, taken again with 10 Gohm from every node", flush=True)
        log = spice.run(text.replace("SHUNT\n", ".option rshunt=1e10\n"), folder, f"{name}_shunt", nice=spice.YIELD)
    return leak_of(log, name)


def leak_of(log, name):
    values = spice.measures(checked(log, name))
    if "leak" not in values:
        raise spice.SimulationFailed(f"{name}: no leakage in the log")
    return values["leak"]


def comparison(header, folder, cells, names, vctrl, skews, delays, name, cscale, vdd, loads=None, max_step=MAX_STEP, nodes=None):
    """Net charge of each reference period (C) and skew at the mux output (ps) of each comparison in one run.

    The run places the comparisons closer than a reference period, so the idle pump's current with
    vctrl held at the same level fills in the rest of each 4 ns period.
    """
    log, shunt = transient(header, folder, cells, names, vctrl, skews, delays, name, loads, max_step, nodes)
    log = checked(log, name)
    idle = leakage(header, folder, cells, tuple(sorted(names.items())), vctrl, f"{name}_leak", None if shunt == SHUNT else shunt)
    values = spice.measures(log)
    try:
        levels = [values["vctrl_start"]] + [values[f"vctrl_{k}"] for k in range(len(skews))]
    except KeyError as missing:
        raise spice.SimulationFailed(f"{name}: no {missing.args[0]} in the log") from None
    first, spacing, read = pacing(loads, nodes)
    windows = numpy.diff([first - SETTLED] + [first + spacing * k + read for k in range(len(skews))])
    charges = numpy.diff(levels) * 1e-12 * cscale + idle * (REF_PERIOD - windows)
    time_points, (ring_p, out_p, ref_p, msel, up, dn) = spice.wrdata(Path(folder) / "edges.txt", 6)
    detected(time_points, up, dn, vdd, len(skews), name, loads, nodes)
    count = NODES_RING_EDGES if nodes else RING_EDGES
    return charges, skews_at_mux(time_points, ring_p, out_p, vdd / 2, len(skews), count) * 1e12, idle


def transient(header, folder, cells, names, vctrl, skews, delays, name, loads=None, max_step=MAX_STEP, nodes=None):
    """Log of one comparison run and its shunt, run again with another operating point try or at a 1 ps limit if it stopped."""
    tries, tag = list(OPERATING_POINTS), name
    shunt, nodeset, first_iteration = tries.pop(0)
    while True:
        try:
            text = deck(header, cells, names, vctrl, skews, delays, max_step, shunt, first_iteration, nodeset, loads, nodes)
            return spice.run(text, folder, tag, nice=spice.YIELD), shunt
        except spice.SimulationFailed as failed:
            error, log = failed, (Path(folder) / f"{tag}.log").read_text().lower()
        no_operating_point = "operating point could not be simulated" in log

        # Some seeds at -40 C find no operating point with vctrl held. 1 nS from every node finds most of them,
        # and without the nodeset or from gmin stepping the rest; the idle pump's current is then taken with the
        # same shunt. pfd_en holds the latches in reset for the first 0.1 ns, so the nodeset should move no figure.
        if no_operating_point and tries:
            shunt, nodeset, first_iteration = tries.pop(0)
            print(f"{tag}: no operating point, run again with {1e-9 / shunt:.0f} Gohm from every node"
                  f"{'' if nodeset else ', without the nodeset'}{'' if first_iteration else ', from gmin stepping'}", flush=True)
            tag = f"{name}_op{len(OPERATING_POINTS) - len(tries) - 1}"

        # A few seeds at -40 C stop on a reference edge at a 2 ps limit; 1 ps gets them through.
        elif not no_operating_point and max_step > 1e-12 and "timestep too small" in log:
            print(f"{tag}: timestep too small, run again with a 1 ps limit", flush=True)
            max_step, tag = 1e-12, f"{tag}_fine"
        else:
            raise error


def pacing(loads, nodes=None):
    """Centre of the first comparison, spacing of the comparisons and the time from each centre to its vctrl reading (s)."""
    if nodes is None:
        return (FIRST_EDGE, SPACING, SETTLED) if loads is None else (FIRST_EDGE, LOADED_SPACING, LOADED_READ)

    # At 0.2 V the stages at the lock band closed the 35 ps gap between one comparison's edge and the next one's
    # early edge at the 0.4 ns spacing, so the comparisons lie as far apart as with the core's loads on vctrl.
    return (NODES_FIRST_EDGE, LOADED_SPACING, SETTLED if loads is None else LOADED_READ)


def detected(time_points, up, dn, vdd, periods, name, loads=None, nodes=None):
    """Fail unless each comparison gave one up and one down pulse, both ended before vctrl is read."""
    first, spacing, read = pacing(loads, nodes)
    ups, downs = crossings(time_points, up, vdd / 2, "rise"), crossings(time_points, dn, vdd / 2, "rise")
    if len(ups) != periods or len(downs) != periods:
        raise MeasurementFailed(f"{name}: {len(ups)} up and {len(downs)} down pulses for {periods} comparisons")
    for k in range(periods):
        reading = first + spacing * k + read
        if numpy.interp(reading, time_points, up) > vdd / 2 or numpy.interp(reading, time_points, dn) > vdd / 2:
            raise MeasurementFailed(f"{name}: a pump pulse of comparison {k} lasts past the vctrl reading")


def timing(header, folder, cells, names, vctrl, vdd, loads=None, max_step=MAX_STEP, nodes=None):
    """Delays of the stimulus paths from one nominal run: drive to ring_p, ref_in to ref_p, the window driver, and
    ring_p to the detector's fb input through the ring replica."""
    delays = dict(GUESS)
    first = pacing(loads, nodes)[0]

    # guess cell2, cell3 and cell4 at the lock band, a tenth of the ring period each
    if nodes:
        delays["ring"] += 3 * RING_PERIOD / 10
    checked(transient(header, folder, cells, names, vctrl, [0.0], delays, "timing", loads, max_step, nodes)[0], "timing")
    time_points, (ring_p, out_p, ref_p, msel, up, dn) = spice.wrdata(Path(folder) / "edges.txt", 6)
    ring = crossings(time_points, ring_p, vdd / 2, "rise")
    ref = compared_edges(crossings(time_points, ref_p, vdd / 2, "rise"), nodes)
    window = crossings(time_points, msel, vdd / 2, "rise")
    if len(ring) != (NODES_RING_EDGES if nodes else RING_EDGES) or len(ref) != 1 or len(window) != 1:
        raise MeasurementFailed(f"timing run: {len(ring)} ring, {len(ref)} reference and {len(window)} window edges")
    delays["ring"] += ring[-1] - first
    delays["ref"] += ref[0] - first
    delays["window"] += window[0] - (first - RING_PERIOD / 4)
    time_points, (ring_p, fb_d, ref_d) = spice.wrdata(Path(folder) / "inputs.txt", 3)
    ring, fb = crossings(time_points, ring_p, vdd / 2, "rise"), crossings(time_points, fb_d, vdd / 2, "rise")
    count = NODES_RING_EDGES if nodes else RING_EDGES
    if len(ring) != count or len(fb) != count:
        raise MeasurementFailed(f"timing run: {len(ring)} ring and {len(fb)} fb_d edges")
    delays["inputs"] = fb[-1] - ring[-1]
    return delays


def inputs_skew(header, folder, cells, names, vctrl, delays, vdd, nodes, name):
    """fb_d less ref_d (s) at the detector's inputs for one comparison at zero programmed skew."""
    checked(transient(header, folder, cells, names, vctrl, [0.0], delays, name, None, MAX_STEP, nodes)[0], name)
    time_points, (ring_p, fb_d, ref_d) = spice.wrdata(Path(folder) / "inputs.txt", 3)
    fb, ref = crossings(time_points, fb_d, vdd / 2, "rise"), compared_edges(crossings(time_points, ref_d, vdd / 2, "rise"), nodes)
    count = NODES_RING_EDGES if nodes else RING_EDGES
    if len(fb) != count or len(ref) != 1:
        raise MeasurementFailed(f"{name}: {len(fb)} fb_d and {len(ref)} ref_d edges, not {count} and 1")
    return fb[-1] - ref[0]


def nominal_cells(parts, cells_of, path):
    """Subcircuit names and cell file of the bench's blocks without mismatch."""
    nominal = Mismatch(parts, None)
    nominal.device = lambda line, path=(): re.sub(r"(?i)\s+w\s*=\s*\S+", "", line.split(" $")[0])
    names = {key: nominal.copy(cell) for key, cell in cells_of}
    path.write_text(nominal.library() + "\n" + "\n".join(nominal.written) + "\n")
    return names, path
