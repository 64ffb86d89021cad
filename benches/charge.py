"""Comparison charge against the held pump current"""

import argparse
import sys
from pathlib import Path

# This folder comes first on sys.path when a bench runs as a script, and its model.py would hide the model package
sys.path[:] = [entry for entry in sys.path if Path(entry or ".").resolve() != Path(__file__).resolve().parent]

import numpy

from mdll import netlist as netlists, pfdcp, spice
from mdll.measure import MeasurementFailed, crossings
from model import fit
from model.parameters import FitError

# The fit's pulse runs and one more comparison late. Each comparison must come no earlier than the one before, or
# its passed ring edge runs into that comparison's compared edge.
SKEWS_PS = (-40.0, -20.0, -5.0, 5.0, 15.0)
NEAR = (2, 3)
LATE = (3, 4)
FAR = (0, 1)
PULSE_WIDTHS_PS = (20.0, 30.0, 60.0, 130.0)
GATES = ("up", "upb", "dn", "dnb")
SAVED = GATES + ("vctrl", "xcp.vdum", "xcp.sp", "xcp.sn", "xcp.vadj")
PUMP_LOADS = ("up", "upb", "dn", "dnb", "ibias", "vpre", "vctrl")
# A comparison's span: from before its earliest pulse to the vctrl reading after it
SPAN_BEFORE = 0.15e-9


def level_of(name, vdd):
    return {"low": fit.TRIP, "mid": vdd / 2, "high": vdd - fit.TRIP}[name]


def held_currents(header, netlist, folder, vdd, levels):
    """Trim-0 up and down currents held on (A) at each level, and C_ctrl, from the fit's own decks."""
    cases = [(0, level) for level in levels]
    c_ctrl = spice.measures(spice.run(fit.capacitance_deck(header, netlist, vdd), folder, "control_capacitance")).get("capacitance")
    if c_ctrl is None or not c_ctrl > 0:
        raise FitError("control_capacitance: no capacitance in the log")
    currents = {}
    for direction in ("up", "down"):
        log = spice.run(fit.pump_deck(header, netlist, vdd, direction, cases), folder, f"pump_{direction}")
        currents[direction] = [slope * c_ctrl for slope in fit.pump_slopes(log, direction, cases)]
    return currents["up"], currents["down"], c_ctrl


def full_deck(header, cells, names, vctrl, delays, max_step=pfdcp.MAX_STEP):
    """The static-phase bench's comparison deck, writing the pump's gates and inner nodes as well."""
    text = pfdcp.deck(header, cells, names, vctrl, list(SKEWS_PS), delays, max_step)
    vectors = " ".join(f"v({name})" for name in SAVED)
    saves = "save v(ring_p) v(out_p) v(ref_p) v(msel) v(up) v(dn) v(vctrl)"
    writes = "wrdata edges.txt v(ring_p) v(out_p) v(ref_p) v(msel) v(up) v(dn)"
    if saves not in text or writes not in text:
        raise spice.SimulationFailed("the comparison deck no longer has the save and wrdata lines that this bench extends")
    text = text.replace(saves, f"save v(ring_p) v(out_p) v(ref_p) v(msel) {vectors}")
    return text.replace(writes, f"{writes}\nwrdata pump.txt {vectors}")


def full_run(header, folder, cells, names, vctrl, delays, name):
    """Log of the comparison run, run again at a 1 ps limit if it stopped on timestep too small, as the bench does."""
    try:
        return spice.run(full_deck(header, cells, names, vctrl, delays), folder, name)
    except spice.SimulationFailed:
        if "timestep too small" not in (Path(folder) / f"{name}.log").read_text().lower():
            raise
    print(f"{name}: timestep too small, run again with a 1 ps limit", flush=True)
    return spice.run(full_deck(header, cells, names, vctrl, delays, 1e-12), folder, f"{name}_fine")


def pump_deck(header, cells, names, vctrl, drives, stop, reads):
    """Pump and bias alone, their switch gates driven by ideal sources."""
    lines = [
        "Pump driven by ideal sources",
        f".include {header}",
        f".include {cells}",
        "Vdd vdd 0 {vdd}",
        "Vss vss 0 0",
        *pfdcp.TIE_CELLS,
        f"Xbias vdd vss high ibias vpre {names['bias']}",
        f"Xcp vdd vss up upb dn dnb ibias low low low low low vpre vctrl {names['cp']}",
        *[f"V{pin} {pin} 0 pwl({pfdcp.pwl(points)})" for pin, points in drives.items()],
        *[f"Cw_{net} {net} 0 {{0.5f*wire*cscale}}" for net in PUMP_LOADS],
        f".ic v(vctrl)={vctrl}",
        ".options method=trap",
        ".option rshunt=1e10",
        ".control",
        f"save {' '.join(f'v({name})' for name in SAVED)}",
        f"tran 1p {stop:.4e} 0 {pfdcp.MAX_STEP:.1e}",
        *[f"meas tran vctrl_{k} find v(vctrl) at={when:.4e}" for k, when in enumerate(reads)],
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def readings(log, names, name):
    """Values of the named measures in a log, failing on any that is missing or failed."""
    values = spice.measures(pfdcp.checked(log, name))
    try:
        return numpy.array([values[key] for key in names])
    except KeyError as missing:
        raise spice.SimulationFailed(f"{name}: no {missing.args[0]} in the log") from None


def edges_in(time_points, wave, level, edge, starts, stops, name):
    """The one crossing of level in each span, failing where a span holds none or more than one."""
    found = crossings(time_points, wave, level, edge)
    chosen = []
    for start, stop in zip(starts, stops):
        inside = found[(found > start) & (found < stop)]
        if len(inside) != 1:
            raise MeasurementFailed(f"{name}: {len(inside)} {edge} crossings in a comparison, not one")
        chosen.append(inside[0])
    return numpy.array(chosen)


def widths(time_points, wave, level, rising, starts, stops, name):
    """Start (s) and width (s) of the one pulse in each span, between its crossings of level; rising for a pulse that goes high."""
    first, second = ("rise", "fall") if rising else ("fall", "rise")
    opens = edges_in(time_points, wave, level, first, starts, stops, name)
    closes = edges_in(time_points, wave, level, second, starts, stops, name)
    if numpy.any(closes <= opens):
        raise MeasurementFailed(f"{name}: a pulse ends before it starts")
    return opens, closes - opens


def slope(values, skews, pair):
    first, second = pair
    if skews[second] == skews[first]:
        raise MeasurementFailed("two comparisons at one skew give no slope")
    return (values[second] - values[first]) / (skews[second] - skews[first])


def recorded_drives(time_points, columns, starts, stops, vdd):
    """PWL points of the detector's up, upb, dn and dnb inside each comparison, held at their idle levels between."""
    drives = {}
    for pin, wave in zip(GATES, columns):
        idle = 0.0 if pin in ("up", "dn") else vdd
        points = [(0.0, idle)]
        for start, stop in zip(starts, stops):
            inside = (time_points > start) & (time_points < stop)
            points += [(start, idle)] + list(zip(time_points[inside], wave[inside])) + [(stop, idle)]
        drives[pin] = points
    return drives


def trapezoid(starts, widths_s, edge, vdd, high):
    """PWL points of pulses whose width at vdd/2 is given, with linear edges of edge from rail to rail."""
    idle, active = (0.0, vdd) if high else (vdd, 0.0)
    points = [(0.0, idle)]
    for start, width in zip(starts, widths_s):
        if not width > edge / 2:
            raise MeasurementFailed(f"a pulse of {width * 1e12:.2f} ps is too short for a {edge * 1e12:.2f} ps edge")
        points += [(start - edge / 2, idle), (start + edge / 2, active), (start + width - edge / 2, active), (start + width + edge / 2, idle)]
    return points


def edge_time(time_points, wave, vdd, starts, stops, name):
    """Mean rail-to-rail rise time of the pulses, from their 20 to 80 % rise."""
    lows = edges_in(time_points, wave, 0.2 * vdd, "rise", starts, stops, name)
    highs = edges_in(time_points, wave, 0.8 * vdd, "rise", starts, stops, name)
    return float(numpy.mean(highs - lows)) / 0.6


def charges_of(levels, c_ctrl):
    return numpy.diff(levels) * c_ctrl


def main(corner, out, level_names):
    out = Path(out).resolve()
    header, netlist = fit.signoff_or_local(corner, out, None, None)
    vdd, temperature, cscale = fit.corner_values(corner, header)
    levels = [level_of(name, vdd) for name in level_names]
    print(f"charge at {corner}: vdd {vdd:g} V, {temperature:g} C, vctrl {', '.join(f'{level:.3f}' for level in levels)} V", flush=True)

    # held currents and the control node
    up, down, c_ctrl = held_currents(header, netlist, out, vdd, levels)
    print(f"C_ctrl {c_ctrl * 1e12:.4f} pF", flush=True)

    # stimulus of the static-phase bench
    parts = netlists.source_netlist(Path(netlist), pfdcp.BLOCKS)
    names, cells = pfdcp.nominal_cells(parts, pfdcp.CELLS, out / "cells_nominal.spice")
    delays = pfdcp.timing(header, out, cells.name, names, vdd / 2, vdd)
    centres = numpy.array([pfdcp.FIRST_EDGE + pfdcp.SPACING * k for k in range(len(SKEWS_PS))])
    starts, stops = centres - SPAN_BEFORE, centres + pfdcp.SETTLED
    reads = numpy.concatenate([[pfdcp.FIRST_EDGE - pfdcp.SETTLED], stops])
    stop_time = centres[-1] + pfdcp.SETTLED + 20e-12
    keys = [f"vctrl_{k}" for k in range(len(reads))]

    for name, level, held_up, held_down in zip(level_names, levels, up, down):
        held = (held_up + held_down) / 2
        tag = f"{name}_{corner}"
        print(f"vctrl {level:.3f} V: held up {held_up * 1e6:.3f} uA, down {held_down * 1e6:.3f} uA", flush=True)

        # detector and pump with the bench's real edges
        log = full_run(header, out, cells.name, names, level, delays, f"full_{tag}")
        charges = charges_of(readings(log, ["vctrl_start"] + keys[:-1], f"full_{tag}"), c_ctrl)
        time_points, columns = spice.wrdata(out / "pump.txt", len(SAVED))
        edge_points, (ring_p, out_p, *_) = spice.wrdata(out / "edges.txt", 6)
        skews = pfdcp.skews_at_mux(edge_points, ring_p, out_p, vdd / 2, len(SKEWS_PS)) * 1e12
        gates = dict(zip(SAVED, columns))
        pulses = {pin: widths(time_points, gates[pin], vdd / 2, pin in ("up", "dn"), starts, stops, f"{tag} {pin}") for pin in GATES}
        width = {pin: pulses[pin][1] * 1e12 for pin in GATES}
        difference = width["up"] - width["dn"]
        edge = edge_time(time_points, gates["up"], vdd, starts, stops, f"{tag} up")
        print(f"  skews at the mux {', '.join(f'{s:+.2f}' for s in skews)} ps", flush=True)
        for pin in GATES:
            print(f"  {pin} widths {', '.join(f'{w:.2f}' for w in width[pin])} ps", flush=True)
        print(f"  charges {', '.join(f'{q * 1e18:.2f}' for q in charges)} aC, up edge {edge * 1e12:.2f} ps rail to rail", flush=True)
        for label, pair in (("near", NEAR), ("late", LATE), ("far", FAR)):
            print(f"  {label} pair: width gain {slope(difference, skews, pair):.4f}, charge per ps over held {slope(charges, skews, pair) * 1e12 / held:.4f}, "
                  f"charge per ps of width difference over held {slope(charges, difference, pair) * 1e12 / held:.4f}", flush=True)

        # the same gate waveforms into the pump alone
        drives = recorded_drives(time_points, [gates[pin] for pin in GATES], starts, stops, vdd)
        log = spice.run(pump_deck(header, cells.name, names, level, drives, stop_time, reads), out, f"replay_{tag}")
        replay = charges_of(readings(log, keys, f"replay_{tag}"), c_ctrl)
        print(f"  replay charges {', '.join(f'{q * 1e18:.2f}' for q in replay)} aC, near pair {slope(replay, skews, NEAR) * 1e12 / held:.4f} "
              f"and late pair {slope(replay, skews, LATE) * 1e12 / held:.4f} of held per ps", flush=True)

        # trapezoids of the measured widths and edge
        ideal = {}
        for pin in GATES:
            opens, spans = pulses[pin if pin in ("up", "dn") else pin[:2]]
            ideal[pin] = trapezoid(opens, spans, edge, vdd, pin in ("up", "dn"))
        log = spice.run(pump_deck(header, cells.name, names, level, ideal, stop_time, reads), out, f"ideal_{tag}")
        trap = charges_of(readings(log, keys, f"ideal_{tag}"), c_ctrl)
        print(f"  ideal-pulse charges {', '.join(f'{q * 1e18:.2f}' for q in trap)} aC, near pair {slope(trap, difference, NEAR) * 1e12 / held:.4f} "
              f"and late pair {slope(trap, difference, LATE) * 1e12 / held:.4f} of held per ps of width difference", flush=True)

        # single up and single down pulses of growing width
        gains = {}
        for pin, current in (("up", held_up), ("dn", held_down)):
            count = len(PULSE_WIDTHS_PS)
            spans = numpy.array(PULSE_WIDTHS_PS) * 1e-12
            single = {key: [(0.0, 0.0 if key in ("up", "dn") else vdd)] for key in GATES}
            single[pin] = trapezoid(centres[:count], spans, edge, vdd, True)
            single[pin + "b"] = trapezoid(centres[:count], spans, edge, vdd, False)
            log = spice.run(pump_deck(header, cells.name, names, level, single, reads[count] + 1e-12, reads[: count + 1]), out, f"single_{pin}_{tag}")
            alone = numpy.abs(charges_of(readings(log, keys[: count + 1], f"single_{pin}_{tag}"), c_ctrl))
            gains[pin] = numpy.diff(alone) / numpy.diff(spans) / current
            print(f"  single {pin} pulses {', '.join(f'{w:g}' for w in PULSE_WIDTHS_PS)} ps: {', '.join(f'{q * 1e18:.2f}' for q in alone)} aC, "
                  f"charge per ps of width over held {', '.join(f'{g:.4f}' for g in gains[pin])}", flush=True)

        # figures of this level
        print(f"pulse_gain_{name} = {slope(charges, skews, NEAR) * 1e12 / held:.4f}")
        print(f"late_gain_{name} = {slope(charges, skews, LATE) * 1e12 / held:.4f}")
        print(f"width_gain_{name} = {slope(difference, skews, NEAR):.4f}")
        print(f"pump_gain_{name} = {slope(charges, difference, NEAR) * 1e12 / held:.4f}")
        print(f"near_width_{name}_ps = {(width['up'][NEAR[0]] + width['dn'][NEAR[0]] + width['up'][NEAR[1]] + width['dn'][NEAR[1]]) / 4:.2f}", flush=True)
    print(f"ngspice CPU {sum(spice.CPU_SECONDS.values()):.1f} s", flush=True)
    return 0


if __name__ == "__main__":
    parser = argparse.ArgumentParser(description="comparison charge against the held pump current")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--out", default=None)
    parser.add_argument("--levels", nargs="+", default=["mid", "low", "high"], choices=["low", "mid", "high"])
    arguments = parser.parse_args()
    try:
        sys.exit(main(arguments.corner, arguments.out or f"build/charge/{arguments.corner}", arguments.levels))
    except (spice.SimulationFailed, MeasurementFailed, FitError) as failure:
        print(f"charge bench error: {failure}", file=sys.stderr)
        sys.exit(1)
