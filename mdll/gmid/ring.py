"""Rings of the sized cell in ngspice: stage loads, kicks for the ISF, control sweeps"""

import math

import numpy

from mdll import kit, measure, spice
from mdll.gmid.cell import BANK_CAPACITORS, BANK_SWITCHES

KICKS = 30
KICK_SHARE = 0.03
KICK_WIDTH = 2e-12
KICK_SPACING = 3.618


def subckt(fins, name="delay_cell"):
    """The cell as a SPICE subcircuit, device for device as in the schematic."""
    return "\n".join([
        f".subckt {name} vdd vss vctrl in_p in_n out_p out_n",
        f"Np1 out_n in_p vdd vdd pmos_lvt l=20n nfin={fins.inverter_p} {kit.junctions(fins.inverter_p)}",
        f"Nn1 out_n in_p src vss nmos_lvt l=20n nfin={fins.inverter_n} {kit.junctions(fins.inverter_n)}",
        f"Np2 out_p in_n vdd vdd pmos_lvt l=20n nfin={fins.inverter_p} {kit.junctions(fins.inverter_p)}",
        f"Nn2 out_p in_n src vss nmos_lvt l=20n nfin={fins.inverter_n} {kit.junctions(fins.inverter_n)}",
        f"Nlp1 out_n out_p vdd vdd pmos_lvt l=20n nfin={fins.latch_p} {kit.junctions(fins.latch_p)}",
        f"Nlp2 out_p out_n vdd vdd pmos_lvt l=20n nfin={fins.latch_p} {kit.junctions(fins.latch_p)}",
        f"Nln1 out_n out_p src vss nmos_lvt l=20n nfin={fins.latch_n} {kit.junctions(fins.latch_n)}",
        f"Nln2 out_p out_n src vss nmos_lvt l=20n nfin={fins.latch_n} {kit.junctions(fins.latch_n)}",
        f"Nf src vctrl vss vss nmos_lvt l=20n nfin={fins.footer} {kit.junctions(fins.footer)}",
        f"Nb src vdd vss vss nmos_lvt l=20n nfin={fins.bypass} {kit.junctions(fins.bypass)}",
        "CWsrc src 0 {0.15f*wire*cscale}",
        ".ends"])


TAP = """.subckt gmid_tap vdd vss in out
Np out in vdd vdd pmos_lvt l=20n nfin=2 asej=9.18e-16 adej=9.18e-16 psej=68n pdej=68n
Nn out in vss vss nmos_lvt l=20n nfin=2 asej=9.18e-16 adej=9.18e-16 psej=68n pdej=68n
.ends"""


def bank():
    """One side of the band bank with every switch open."""
    lines = [".subckt gmid_bank vss node"]
    for index, (capacitor, switch) in enumerate(zip(BANK_CAPACITORS, BANK_SWITCHES)):
        lines += [f"C{index} node x{index} {{{capacitor * 1e15:.4g}f*cscale}}",
                  f"N{index} x{index} vss vss vss nmos_lvt l=20n nfin={switch} {kit.junctions(switch)}",
                  f"CW{index} x{index} 0 {{0.15f*wire*cscale}}"]
    return "\n".join(lines + [".ends"])


def ring_lines(prefix, stages, vctrl, supply, cell="delay_cell"):
    """A ring of cells with crossed feedback; every output carries a tap inverter, 0.65 fF of wire and the open band bank."""
    lines = [f"V{prefix}c {prefix}_vctrl 0 {vctrl}"]
    for index in range(1, stages + 1):
        previous = index - 1 if index > 1 else stages
        in_p, in_n = (f"{prefix}_p{previous}", f"{prefix}_n{previous}") if index > 1 else (f"{prefix}_n{stages}", f"{prefix}_p{stages}")
        lines.append(f"X{prefix}c{index} {supply} 0 {prefix}_vctrl {in_p} {in_n} {prefix}_p{index} {prefix}_n{index} {cell}")
        for node in (f"{prefix}_p{index}", f"{prefix}_n{index}"):
            lines += [f"X{node}t vddt 0 {node} {node}_t gmid_tap", f"C{node}t {node}_t 0 {{0.5f*wire*cscale}}",
                      f"C{node}w {node} 0 {{0.65f*wire*cscale}}", f"X{node}b 0 {node} gmid_bank"]
    return lines


def _deck(title, corner, fins, body, stop, step, saves):
    return "\n".join([title, kit.header(corner), subckt(fins), TAP, bank(), "Vt vddt 0 {vdd}", *body,
                      ".options method=trap", f".tran {step:g} {stop:g} uic",
                      ".control", "run", f"wrdata waves.txt {' '.join(saves)}", ".endc", ".end"])


def _start(prefix, stages, vdd):
    return f".ic v({prefix}_p1)=0 v({prefix}_n1)={vdd}"


def ring_figures(time, out_p, out_n, supply_current, vdd, settle):
    """Frequency, mean cell current, swing and crossing of one ring after settle."""
    chosen = time > settle
    time, out_p, out_n = time[chosen], out_p[chosen], out_n[chosen]
    frequency = measure.frequency(time, out_p, vdd / 2)
    crossings = measure.crossings(time, out_p - out_n, 0.0, "both")
    if len(crossings) < 4:
        raise measure.MeasurementFailed("out_p and out_n cross fewer than four times")
    crossing = float(numpy.mean(numpy.interp(crossings, time, out_p)))
    edges = measure.crossings(time, out_p, vdd / 2, "rise")
    span = (time >= edges[0]) & (time <= edges[-1])
    return {"frequency": frequency, "current": float(-numpy.mean(supply_current[chosen][span])),
            "swing": float(out_p.max() - out_p.min()), "crossing": crossing}


def period_run(fins, folder, corner="tt", stages=4):
    """Period of the unkicked ring from a short run, so that the kicks can be spread over the phase."""
    vdd = float(kit.corner(corner)["vdd"])
    body = ["Vcb vddb 0 {vdd}"] + ring_lines("b", stages, vdd / 2, "vddb") + [_start("b", stages, vdd)]
    saves = [f"v(b_p{stages})", f"v(b_n{stages})", "i(vcb)"]
    folder.mkdir(parents=True, exist_ok=True)
    kit.spiceinit(folder)
    spice.run(_deck("gm/ID cell period", corner, fins, body, 1.6e-9, 0.5e-12, saves), folder, "period")
    time, (out_p, out_n, current) = spice.wrdata(folder / "waves.txt", len(saves))
    return 1 / ring_figures(time, out_p, out_n, current, vdd, 0.6e-9)["frequency"]


def isf_run(fins, folder, node_capacitance, swing, corner="tt", stages=4):
    """One transient of two rings, one kicked 30 times at spread phases: ISF samples and the unkicked ring's figures."""
    vdd = float(kit.corner(corner)["vdd"])
    period = period_run(fins, folder, corner, stages)
    charge = KICK_SHARE * node_capacitance * swing
    peak = 2 * charge / KICK_WIDTH
    settle = 1.0e-9
    times = [settle + (index + 1) * KICK_SPACING * period for index in range(KICKS)]
    points = ["0 0"]
    for start in times:
        points += [f"{start:.6e} 0", f"{start + KICK_WIDTH / 2:.6e} {peak:.6e}", f"{start + KICK_WIDTH:.6e} 0"]
    stop = times[-1] + KICK_SPACING * period
    body = ["Vca vdda 0 {vdd}", "Vcb vddb 0 {vdd}"]
    body += ring_lines("a", stages, vdd / 2, "vdda") + ring_lines("b", stages, vdd / 2, "vddb")
    body += [f"Ikick 0 a_p2 pwl({' '.join(points)})", _start("a", stages, vdd), _start("b", stages, vdd)]
    saves = ["v(a_p2)", f"v(a_p{stages})", f"v(b_p{stages})", f"v(b_n{stages})", "i(vcb)"]
    folder.mkdir(parents=True, exist_ok=True)
    kit.spiceinit(folder)
    spice.run(_deck("gm/ID cell ISF kicks", corner, fins, body, stop, 0.5e-12, saves), folder, "isf")
    time, (kicked_node, kicked, reference, reference_n, current) = spice.wrdata(folder / "waves.txt", len(saves))
    figures = ring_figures(time, reference, reference_n, current, vdd, settle)

    # shift of the kicked ring against the reference, read just before every kick
    edges_a = measure.crossings(time, kicked, vdd / 2, "rise")
    edges_b = measure.crossings(time, reference, vdd / 2, "rise")
    count = min(len(edges_a), len(edges_b))
    edges_a, edges_b = edges_a[:count], edges_b[:count]
    shift = edges_a - edges_b
    if abs(shift[0]) > 0.1 * period:
        raise measure.MeasurementFailed("kicked and reference rings did not start together")
    marks = times + [stop - 0.2 * period]
    before = [shift[edges_b < mark][-1] for mark in marks]
    node_edges = measure.crossings(time, kicked_node, vdd / 2, "rise")
    real_period = 1 / figures["frequency"]
    phases, isf = [], []
    for index, start in enumerate(times):
        last = node_edges[node_edges <= start]
        if not len(last):
            raise measure.MeasurementFailed(f"no rising edge of the kicked node before kick {index}")
        phases.append(2 * math.pi * (((start + KICK_WIDTH / 2 - last[-1]) / real_period) % 1.0))
        delta_phase = -2 * math.pi * (before[index + 1] - before[index]) / real_period
        isf.append(delta_phase * node_capacitance * swing / charge)
    return figures, numpy.array(phases), numpy.array(isf)


def isf_moments(phases, isf):
    """Gamma_rms and Gamma_dc over one period by the periodic trapezoid rule on the sorted samples."""
    order = numpy.argsort(phases)
    phase = numpy.concatenate((phases[order], [phases[order][0] + 2 * math.pi]))
    value = numpy.concatenate((isf[order], [isf[order][0]]))
    width = numpy.diff(phase)
    mean_square = numpy.sum(width * (value[:-1] ** 2 + value[1:] ** 2) / 2) / (2 * math.pi)
    mean = numpy.sum(width * (value[:-1] + value[1:]) / 2) / (2 * math.pi)
    return math.sqrt(mean_square), mean


def control_sweep(fins, folder, corner, points, stages=5, stop=None):
    """Several rings in one deck, one for each control voltage: frequency and cell current of each."""
    vdd = float(kit.corner(corner)["vdd"])
    stop = stop or (3.0e-9 if corner == "ss" else 2.2e-9)
    body, saves = [], []
    for index, vctrl in enumerate(points):
        prefix = f"r{index}"
        body += [f"V{prefix}s {prefix}_vdd 0 {{vdd}}"] + ring_lines(prefix, stages, vctrl, f"{prefix}_vdd") + [_start(prefix, stages, vdd)]
        saves += [f"v({prefix}_p{stages})", f"v({prefix}_n{stages})", f"i(v{prefix}s)"]
    folder.mkdir(parents=True, exist_ok=True)
    kit.spiceinit(folder)
    spice.run(_deck(f"gm/ID cell control sweep {corner}", corner, fins, body, stop, 1e-12, saves), folder, f"sweep_{corner}")
    time, waves = spice.wrdata(folder / "waves.txt", len(saves))
    return [ring_figures(time, waves[3 * index], waves[3 * index + 1], waves[3 * index + 2], vdd, 0.7e-9)
            for index in range(len(points))]
