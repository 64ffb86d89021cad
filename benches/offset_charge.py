"""Switch-event charge against the balance amplifier's offset"""

import argparse
import re
import sys
from pathlib import Path

# This folder comes first on sys.path when a bench runs as a script, and its model.py would hide the model package
sys.path[:] = [entry for entry in sys.path if Path(entry or ".").resolve() != Path(__file__).resolve().parent]

import numpy

from mdll import kit, spice
from mdll.measure import MeasurementFailed
from mdll.netlist import source_netlist
from mdll.pfdcp import SIGMA_ONE_FIN, fins
from model import fit
from model.parameters import FitError

CODE = 0
PULSES = ("up", "down", "both")
# A comparison at zero skew leaves up and down on together for about the detector's reset overlap
WIDTH = 20e-12
EDGE = 10e-12
SWITCH = 0.4e-9
# Charge summed from BEFORE ahead of the switch to AFTER behind it, less the idle current over that span
BEFORE = 50e-12
AFTER = 0.4e-9
BASELINE = (0.15e-9, 0.35e-9)
STEP = 1e-12

DRIVE = """\
Vdd vdd 0 {{vdd}}
Vss vss 0 0
Vhigh high_src 0 {{vdd}}
Nlow_p low high_src vdd vdd pmos_lvt l=20n nfin=2 {j2}
Nlow_n low high_src vss vss nmos_lvt l=20n nfin=2 {j2}
Xbias vdd vss high_src ibias vpre bias
Vt0 t0 0 {t0}
Vt1 t1 0 {t1}
Vt2 t2 0 {t2}
Vt3 t3 0 {t3}
Vhold vctrl 0 {level}
Vos vos vctrl 0
* up and down each through two inverters from their sources
Vup_src up_src 0 {up}
Nup1_p upb up_src vdd vdd pmos_lvt l=20n nfin=2 {j2}
Nup1_n upb up_src vss vss nmos_lvt l=20n nfin=2 {j2}
Nup2_p up upb vdd vdd pmos_lvt l=20n nfin=4 {j4}
Nup2_n up upb vss vss nmos_lvt l=20n nfin=4 {j4}
Vdn_src dn_src 0 {dn}
Ndn1_p dnb dn_src vdd vdd pmos_lvt l=20n nfin=2 {j2}
Ndn1_n dnb dn_src vss vss nmos_lvt l=20n nfin=2 {j2}
Ndn2_p dn dnb vdd vdd pmos_lvt l=20n nfin=4 {j4}
Ndn2_n dn dnb vss vss nmos_lvt l=20n nfin=4 {j4}
Xcp vdd vss up upb dn dnb ibias t0 t1 t2 t3 low vpre vctrl vos cp_offset
Cw_up up 0 {{0.5f*wire*cscale}}
Cw_upb upb 0 {{0.5f*wire*cscale}}
Cw_dn dn 0 {{0.5f*wire*cscale}}
Cw_dnb dnb 0 {{0.5f*wire*cscale}}
Cw_ibias ibias 0 {{0.5f*wire*cscale}}
"""


def device_nodes(line):
    """Name and drain, gate, source, body of a device line."""
    words = line.split()
    if len(words) < 6:
        raise spice.SimulationFailed(f"device line too short: {line}")
    return words[0], words[1:5]


def with_offset_port(parts):
    """The pump as cp_offset, its balance amplifier's vctrl inputs taken from an extra port vos."""
    if "cp" not in parts:
        raise spice.SimulationFailed("the netlist has no .subckt cp")
    header, body = parts["cp"]
    words = header.split()
    lines = [" ".join([words[0], "cp_offset", *words[2:], "vos"])]
    moved = []
    for line in body:
        if line[:1] in "Nn":
            name, (drain, gate, source, bulk) = device_nodes(line)
            if gate.lower() == "vctrl":
                line = re.sub(r"^(\S+\s+\S+\s+)vctrl(\s)", r"\1vos\2", line, flags=re.I)
                moved.append(name)
        lines.append(line)
    if not moved:
        raise spice.SimulationFailed("no device of cp takes vctrl on its gate, so the amplifier's input was not found")
    lines.append(".ends cp_offset")
    return "\n".join(lines) + "\n", moved


def pulse_source(start, width, vdd):
    """PWL of a high pulse of width at vdd/2 from start."""
    return (f"pwl(0 0 {start - EDGE / 2:.4e} 0 {start + EDGE / 2:.4e} {vdd:g} "
            f"{start + width - EDGE / 2:.4e} {vdd:g} {start + width + EDGE / 2:.4e} 0)")


def drive(kind, level, vdd):
    on = pulse_source(SWITCH, WIDTH, vdd)
    bits = {f"t{bit}": f"{vdd:g}" if CODE >> bit & 1 else "0" for bit in range(4)}
    return DRIVE.format(up=on if kind in ("up", "both") else "0", dn=on if kind in ("down", "both") else "0",
                        level=f"{level:.5g}", j2=kit.junctions(2), j4=kit.junctions(4), **bits)


def charge_deck(header, cells, kind, level, vdd, offsets):
    """One pulse kind at one level, run once for each offset of the amplifier's input."""
    lines = [f"* switch-event charge, {kind}", f".include {header}", f".include {cells}", drive(kind, level, vdd),
             ".options method=gear reltol=1e-5 abstol=1e-14 chgtol=1e-19", ".option rshunt=1e10", ".control"]
    for index, offset in enumerate(offsets):
        lines += [f"alter vos dc = {offset:.6e}",
                  f"tran 1p {SWITCH + AFTER:.4e} 0 {STEP:.1e}",
                  f"meas tran total_{index} integ i(vhold) from={SWITCH - BEFORE:.4e} to={SWITCH + AFTER:.4e}",
                  f"meas tran idle_{index} avg i(vhold) from={BASELINE[0]:.4e} to={BASELINE[1]:.4e}",
                  f"meas tran dummy_{index} find v(xcp.vdum) at={BASELINE[1]:.4e}"]
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def event_charges(values, count):
    """Charge into vctrl (C) of each run, the idle current's share of the span removed."""
    span = BEFORE + AFTER
    found = []
    for index in range(count):
        try:
            total, idle = values[f"total_{index}"], values[f"idle_{index}"]
        except KeyError as missing:
            raise MeasurementFailed(f"no {missing.args[0]} in the log") from None
        charge = total - idle * span
        if not numpy.isfinite(charge):
            raise MeasurementFailed(f"run {index}: charge is not finite")
        found.append(charge)
    return numpy.array(found)


def slope(offsets, charges):
    """Least-squares charge per volt of offset, from three or more runs."""
    offsets, charges = numpy.asarray(offsets, dtype=float), numpy.asarray(charges, dtype=float)
    if offsets.shape != charges.shape or len(offsets) < 2 or numpy.ptp(offsets) == 0:
        raise MeasurementFailed("need two or more runs at different offsets")
    if not numpy.all(numpy.isfinite(charges)):
        raise MeasurementFailed("a charge is not finite")
    return numpy.polyfit(offsets, charges, 1)[0]


def shift_deck(header, cells, devices, level, vdd):
    """Operating points of the idle pump with one device at a time shifted by its one-sigma threshold."""
    lines = ["* balance offset by device", f".include {header}", f".include {cells}", drive("none", level, vdd), ".option rshunt=1e10", ".control",
             "op", "let base = v(xcp.vdum) - v(vctrl)", "print base"]
    for index, (name, sigma) in enumerate(devices):
        target = f"@n.xcp.{name.lower()}[delvtrand]"
        lines += [f"alter {target} = {sigma:.6e}", "op", f"let offset_{index} = v(xcp.vdum) - v(vctrl)",
                  f"print offset_{index}", f"alter {target} = 0"]
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def offset_sigma(shifts):
    """Root-sum-square of the one-sigma shifts of vdum - vctrl."""
    shifts = numpy.asarray(shifts, dtype=float)
    if shifts.ndim != 1 or not len(shifts) or not numpy.all(numpy.isfinite(shifts)):
        raise MeasurementFailed("offset shifts must be one finite value a device")
    return float(numpy.sqrt(numpy.sum(shifts ** 2)))


def main(corner, out, temperature, source):
    out = Path(out).resolve()
    header = out / "header.spice"
    out.mkdir(parents=True, exist_ok=True)
    header.write_text(kit.header(corner, temperature))
    kit.spiceinit(out)
    vdd, temperature, _ = fit.corner_values(corner, header)
    paths = [Path(source) / f"{cell}.spice" for cell in ("cp", "bias")]
    missing = [str(path) for path in paths if not path.exists()]
    if missing:
        raise FitError(f"no netlist {', '.join(missing)}; run make netlists")
    netlist = out / "netlists.spice"
    netlist.write_text("".join(path.read_text() for path in paths))
    parts = source_netlist(netlist, ("cp", "bias"))
    pump, inputs = with_offset_port(parts)
    cells = out / "cells.spice"
    cells.write_text(netlist.read_text() + pump)
    devices = [(name, SIGMA_ONE_FIN / numpy.sqrt(fins(line))) for line in parts["cp"][1] if line[:1] in "Nn"
               for name in [line.split()[0]]]
    levels = [fit.TRIP, vdd / 2, vdd - fit.TRIP]
    print(f"offset charge at {corner}: vdd {vdd:g} V, {temperature:g} C, code {CODE}, amplifier inputs {', '.join(inputs)}", flush=True)

    # Sigma of the balance offset, device by device
    rows = []
    for level in levels:
        log = spice.run(shift_deck(header, cells, devices, level, vdd), out, f"shift_{level * 1000:.0f}mV")
        values = spice.measures(log)
        try:
            shifts = numpy.array([values[f"offset_{index}"] - values["base"] for index in range(len(devices))])
        except KeyError as missing:
            raise MeasurementFailed(f"shift run at {level:.3f} V: no {missing.args[0]}") from None
        sigma = offset_sigma(shifts)
        order = numpy.argsort(-numpy.abs(shifts))[:4]
        largest = ", ".join(f"{devices[k][0]} {shifts[k] * 1e3:+.2f}" for k in order)
        print(f"vctrl {level:.3f} V: sigma(vdum - vctrl) {sigma * 1e3:.2f} mV; largest (mV) {largest}", flush=True)

        # Charge of one event against the offset at 0 and +-1 sigma
        offsets = [-sigma, 0.0, sigma]
        for kind in PULSES:
            log = spice.run(charge_deck(header, cells, kind, level, vdd, offsets), out, f"charge_{kind}_{level * 1000:.0f}mV")
            values = spice.measures(log)
            charges = event_charges(values, len(offsets))
            gain = slope(offsets, charges)
            moved = (charges[2] - charges[0]) / 2
            print(f"vctrl {level:.3f} V, {kind:5s}: charge {charges[1] * 1e18:8.2f} aC at 0, "
                  f"{(charges[0] - charges[1]) * 1e18:+.3f} / {(charges[2] - charges[1]) * 1e18:+.3f} aC at -/+ sigma; "
                  f"{gain * 1e15:.3f} fF, so {abs(moved) * 1e18:.3f} aC a sigma", flush=True)
            rows.append((level, kind, sigma, gain, moved))
    worst = max(rows, key=lambda row: abs(row[4]))
    print(f"worst: vctrl {worst[0]:.3f} V, {worst[1]}, {abs(worst[4]) * 1e18:.3f} aC a sigma")
    print(f"offset_charge_ac = {abs(worst[4]) * 1e18:.3f}")
    used = sum(spice.CPU_SECONDS.values())
    print(f"ngspice CPU {used / 60:.1f} minutes")
    return 0


if __name__ == "__main__":
    parser = argparse.ArgumentParser(description="switch-event charge against the balance amplifier's offset")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--temp", type=float, default=None, help="temperature in place of the corner's own")
    parser.add_argument("--out", default=None)
    parser.add_argument("--netlists", default=str(kit.ROOT / "build" / "netlists"), help="folder of cp.spice and bias.spice")
    arguments = parser.parse_args()
    try:
        sys.exit(main(arguments.corner, arguments.out or f"build/offset_charge/{arguments.corner}", arguments.temp, arguments.netlists))
    except (spice.SimulationFailed, MeasurementFailed, FitError) as failure:
        print(f"offset charge error: {failure}", file=sys.stderr)
        sys.exit(1)
