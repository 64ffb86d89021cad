"""Block runs and the fitted loop parameters"""

import math
import os
import resource
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy

from mdll import kit, loop, measure, netlist as netlists, pfdcp, spice
from mdll.ring import RING, SELECT_COUNTER
from model import sources
from model.parameters import REF_PERIOD, FitError, Parameters, Ring, RingTable

BLOCKS = ("refbuf", "injmux", "delay_cell", "band_bank", "tspc_dff", "pfd", "cp", "bias", "vmon")
RING_ENDS = (0, 63)
RING_BANDS_OTHER = (0, 16, 32, 63)
LOCK_NS = (12, 14, 16, 18)
# N = 16 first, from the end bands alone, then the other lock bands with three or more bands run
LOCK_ORDER = (16, 12, 18, 14)
SELECT_INJECTED = 1
SELECT_RELEASED = 1
SELECT_FREE = 1
SELECT_STEP = 2.5e-12
SELECT_EARLY = 40e-12
# The reference's first falling edge, and the run's end after the released window's Nth ring edge
SELECT_FALL = 0.3e-9
SELECT_TAIL = 0.5e-9
STEP_SHARES = (1 / 50, 1 / 100)
STEP_RUN = 3e-9
FAR_SKEWS_PS = (-40.0, -20.0)
# Step limits of the comparisons: the main loop run's, a 50th of the ring period at N = 16, and half of it
PULSE_STEPS = (loop.REF_PERIOD / 16 / loop.STEPS_PER_CYCLE, loop.REF_PERIOD / 32 / loop.STEPS_PER_CYCLE)
# Periods held at the low end before and after the ramps, where the ring is slowest
RAMP_SETTLE = 3
RAMP_PERIODS = 32
RAMP_SPAN = 0.06
RAMP_NEAREST = 5
# Step limit of the ramps as a share of the ring period at vdd/2; the ring runs up to 1.3 times faster at the top.
# A 50th reads the frequency 0.2 % and the gain at vdd/2 0.6 % lower, which moved three lock bands by one code at ff.
RAMP_STEP = 1 / 78
PUMP_TRIMS = (0, 5, 10, 15)
# The pump runs start from their operating point, so the switch comes soon after pre lets go. A 10 ps limit
# reads the same currents as 2 ps, within 0.04 %, at a quarter of the CPU.
PUMP_SWITCH = 0.4e-9
PUMP_STEP = 10e-12
TRIP = 0.2
# A sweep in 10 ps steps out to 60 ps, which reaches far at ss, then each flag's change halved down to 2.5 ps,
# which shows whether the near window is centred. Offset and overlap are means over the even sweep alone.
SKEWS_PS = tuple(step * 10.0 for step in range(-6, 7))
SKEW_RESOLUTION_PS = 2.5
SPACING = 0.4e-9
FIRST = 0.6e-9
RING_HALF = 62.5e-12
# Kicks every other period, ten phases a node: the ten nodes in 200 periods, about 60 s of CPU at tt
KICK_PHASES = 10
KICK_CYCLES = 2
KICK_START = 2.5e-9
# Every node's ISF from 0.1 fC lay within 3 % of that from 0.2 fC at tt, so the kicks are small enough
KICK_CHARGE = 0.1e-15
# Ring stages, their inputs and their outputs (p, n) as the ISF deck names them; the multiplexer passes the ring
RING_STAGES = (("mux", ("out_n", "out_p"), ("xring.mux_p", "xring.mux_n")),
               ("cell1", ("xring.mux_p", "xring.mux_n"), ("tap1", "tap1b")),
               ("cell2", ("tap1", "tap1b"), ("tap2", "xring.cell2_n")),
               ("cell3", ("tap2", "xring.cell2_n"), ("tap3", "xring.cell3_n")),
               ("cell4", ("tap3", "xring.cell3_n"), ("out_p", "out_n")))
KICK_WIDTH = 2e-12
VMON_PERIODS = 10
VMON_SPAN = 0.035
# Step limits of the vmon run in turn. At ff, -40 C a clock edge stops it in "timestep too small" at 5 ps, and
# 3.3 ps takes it through with the same trip points at two thirds of the CPU of 2.5 ps.
VMON_STEPS = (5e-12, 3.3e-12, 2.5e-12)
# MODEL_FIT_PARALLEL=1 keeps the fit to one ngspice run at a time on a shared machine
PARALLEL = int(os.environ.get("MODEL_FIT_PARALLEL", "2"))
NOISE_FREQUENCIES = "dec 10 1k 10g"
# .noise stops in "too many iterations" when its input source has no AC value, so each deck gets one of its own
QUIET_INPUT = ["Vquiet quiet 0 dc 0 ac 1", "Rquiet quiet 0 1k"]


def log(text):
    print(text, flush=True)


def cpu_of(folder, name):
    return spice.CPU_SECONDS.get(str(Path(folder) / f"{name}.log"), 0.0)


def run(deck, folder, name):
    """One ngspice run with its CPU time printed."""
    text = spice.run(deck, folder, name)
    log(f"  {name}: {cpu_of(folder, name):.1f} s of ngspice CPU")
    return text


def checked(log_text, name):
    """The log, unless a measure in it found nothing (notes on gmin and source stepping are not failures)."""
    try:
        return pfdcp.checked(log_text, name)
    except pfdcp.MeasurementFailed as failure:
        raise FitError(str(failure)) from None


def signoff_or_local(corner, folder, header, netlist):
    """Header and cell netlist: signoff's when given, else the kit's corner and build/netlists."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    kit.spiceinit(folder)
    if header is None:
        header = folder / "header.spice"
        header.write_text(kit.header(corner))
    if netlist is None:
        paths = [kit.ROOT / "build" / "netlists" / f"{cell}.spice" for cell in BLOCKS]
        missing = [str(path) for path in paths if not path.exists()]
        if missing:
            raise FitError(f"no netlist {', '.join(missing)}; run make netlists")
        text = "".join(path.read_text() for path in paths)
        text += "".join(kit.cell(name) for name in kit.cells_used(text))
        netlist = folder / "cells.spice"
        netlist.write_text(text)
    netlists.source_netlist(Path(netlist), BLOCKS)
    return Path(header), Path(netlist)


def corner_values(corner, header):
    """vdd, temperature and cscale from the header's lines."""
    values = {}
    for line in Path(header).read_text().splitlines():
        words = line.replace("=", " ").split()
        if len(words) >= 3 and words[0].lower() == ".param":
            values[words[1].lower()] = words[2]
        elif len(words) >= 2 and words[0].lower() == ".temp":
            values["temp"] = words[1]
    try:
        return float(values["vdd"]), float(values["temp"]), float(values.get("cscale", 1.0))
    except (KeyError, ValueError):
        raise FitError(f"the header of {corner} gives no vdd or temperature") from None


# Ring frequency against band and vctrl
def ring_points(vdd):
    return [round(value, 4) for value in numpy.arange(0.15, vdd - 0.15 + 1e-9, 0.025)]


def loaded_ring(header, netlist, band, vctrl):
    """The loop's free-running ring deck without its analysis lines, vctrl from the source given.

    Its taps carry a tap buffer and a wire each, as in the core; the ring bench's lighter taps run about
    5 % faster at tt (4.19 against 4.00 GHz for band 14 at 0.348 V).
    """
    text = loop.ring_deck(band, 0.0, header, netlist, RING)
    lines = [line for line in text.splitlines()[1:] if not line.startswith((".tran", ".save", ".options")) and line.strip() != ".end"]
    return "\n".join(f"Vctrl vctrl 0 {vctrl}" if line.startswith("Vctrl vctrl 0 ") else line for line in lines)


def ramp_deck(header, netlist, vdd, band, period, temperature, name):
    """The ring with vctrl ramped slowly up over the fine range and down again."""
    low, high = 0.11, vdd - 0.11
    settle = RAMP_SETTLE * period
    apex = settle + RAMP_PERIODS * period
    stop = settle + 2 * RAMP_PERIODS * period + RAMP_SETTLE * period
    ramp = f"pwl(0 {low:.4f} {settle:.5e} {low:.4f} {apex:.5e} {high:.4f} {stop - RAMP_SETTLE * period:.5e} {low:.4f})"
    step = period * RAMP_STEP
    lines = [f"* ring frequency over vctrl, band {band}", loaded_ring(header, netlist, band, ramp), ".options method=trap",
             ".control", "save v(out_p) v(vctrl)"]
    if temperature is not None:
        lines.append(f"option temp={temperature:g}")
    lines += [f"tran {step:.4g} {stop:.5e} 0 {step:.4g} uic", f"wrdata {name}.txt v(out_p) v(vctrl)", "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n", settle, apex


def ramp_curve(path, vdd, settle, apex, points):
    """Frequency at each vctrl point, the mean of the rising and the falling ramp, each from a local quadratic.

    The ring's delay lags vctrl by a fraction of a period, which reads about 0.7 % slow on a rising ramp of
    9 mV a period at tt; the falling ramp lags the other way, so the mean cancels it.
    """
    time_points, (out_p, vctrl) = spice.wrdata(path, 2)
    edges = measure.crossings(time_points, out_p, vdd / 2, "rise")
    edges = edges[edges > settle * 0.5]
    if len(edges) < 20:
        raise FitError(f"{path.name}: {len(edges)} ring edges on the ramp")
    middle = (edges[1:] + edges[:-1]) / 2
    levels = numpy.interp(middle, time_points, vctrl)
    periods = numpy.diff(edges)
    values = []
    for point in points:
        found = []
        for side in (middle < apex, middle > apex):
            chosen = numpy.nonzero(side)[0]
            near = chosen[numpy.argsort(numpy.abs(levels[chosen] - point))[:RAMP_NEAREST]]
            if len(near) < RAMP_NEAREST or numpy.abs(levels[near] - point).max() > RAMP_SPAN:
                raise FitError(f"{path.name}: fewer than {RAMP_NEAREST} periods within {RAMP_SPAN * 1e3:.0f} mV of {point:.3f} V on one ramp")
            curve = numpy.polynomial.Polynomial.fit(levels[near], periods[near], 2)
            found.append(curve(point))
        values.append(2 / sum(found))
    return values


def probe(header, netlist, folder, vdd, other, name, band=0, guess=None):
    """Period of one band at vdd/2 from a short run, to size its ramp: band 0 over 1.5 ns, another band over
    eight periods of its guess at an 80th of it."""
    tran = "tran 1.5p 1.5n 0 1.5p uic" if guess is None else f"tran {guess / 80:.4g} {8 * guess:.4e} 0 {guess / 80:.4g} uic"
    lines = [f"* ring probe, band {band}", loaded_ring(header, netlist, band, f"{vdd / 2:.4f}"), ".options method=trap", ".control", "save v(out_p)", *([f"option temp={other:g}"] if other is not None else []),
             tran, f"wrdata {name}.txt v(out_p)", "quit", ".endc", ".end"]
    run("\n".join(lines) + "\n", folder, name)
    time_points, (out_p,) = spice.wrdata(Path(folder) / f"{name}.txt", 1)
    return 1 / measure.frequency(time_points, out_p, vdd / 2, skip=2, least=3)


def ring_table(header, netlist, folder, vdd, temperature, bands, name, other=None):
    """Frequency over band codes and vctrl points, one ramp of vctrl a band, each run sized from the bands before it."""
    points = ring_points(vdd)
    measured = {0: probe(header, netlist, folder, vdd, other, f"{name}_probe")}
    rows = []
    for band in bands:
        known = sorted(measured)
        if len(known) == 1:
            guess = measured[0] * (1 + 0.055 * band)
        else:
            first, second = known[-2], known[-1]
            guess = measured[second] + (measured[second] - measured[first]) * (band - second) / (second - first)
        row = ramp_row(header, netlist, folder, vdd, band, guess, other, f"{name}_b{band}")
        rows.append(row)
        measured[band] = 1 / row[len(points) // 2]
    table = RingTable(temperature, list(bands), points, rows)
    worst, rms = table.residual()
    law = "a + one weight a band bit + q band^2" if len(bands) > 8 else "a + b band + q band^2"
    log(f"ring at {temperature:g} C: period = {law} at each vctrl point, monotone cubic in vctrl, "
        f"residual {100 * rms:.2f} % rms, {100 * worst:.2f} % worst")
    return table


def ramp_row(header, netlist, folder, vdd, band, guess, other, name):
    deck, settle, apex = ramp_deck(header, netlist, vdd, band, guess, other, name)
    run(deck, folder, name)
    return ramp_curve(Path(folder) / f"{name}.txt", vdd, settle, apex, ring_points(vdd))


def step_slowing(header, netlist, folder, vdd, band, vctrl, period):
    """Relative change of the ring's frequency per square of the step limit over the ring period.

    ngspice's trapezoidal steps slow the ring with the square of the step limit (at tt, band 14 by 0.07 % at
    2.5 ps and 0.31 % at 5 ps against 1 ps), so the table, which the ramps take at RAMP_STEP of a period at vdd/2,
    can be moved to the step of a loop run. Two short runs at vctrl held, a 50th and a 100th of a period.
    """
    frequencies = []
    for share in STEP_SHARES:
        name = f"ring_step{round(1 / share)}"
        deck = loop.ring_deck(band, vctrl, header, netlist, RING, STEP_RUN)
        deck = deck.replace(f".tran 0.5p {STEP_RUN:.4e} 0 1p", f".tran 0.5p {STEP_RUN:.4e} 0 {share * period:.4e}")
        spice.run(deck, folder, name, raw=True)
        log(f"  {name}: {cpu_of(folder, name):.1f} s of ngspice CPU")
        waves = spice.read_raw(Path(folder) / f"{name}.raw")
        edges = measure.crossings(waves["time"], waves["v(tap4)"], vdd / 2, "rise")
        edges = edges[edges > 1e-9]
        if len(edges) < 6:
            raise FitError(f"{name}: {len(edges)} ring edges after 1 ns")
        frequencies.append((len(edges) - 1) / (edges[-1] - edges[0]))
    slowing = slowing_of(frequencies, STEP_SHARES)
    coarse, fine = STEP_SHARES
    log(f"ring band {band} at {vctrl:.3f} V: {frequencies[0] * 1e-9:.4f} GHz at a step of a {round(1 / coarse)}th of its period, "
        f"{frequencies[1] * 1e-9:.4f} GHz at a {round(1 / fine)}th")
    return slowing


def slowing_of(frequencies, shares):
    """Relative frequency change per (step / period)^2 from two runs at the step shares given."""
    (coarse_frequency, fine_frequency), (coarse, fine) = frequencies, shares
    if not (coarse_frequency > 0 and fine_frequency > 0) or coarse == fine:
        raise FitError(f"ring step runs gave {coarse_frequency!r} and {fine_frequency!r} Hz at step shares {coarse!r} and {fine!r}")
    return float((coarse_frequency / fine_frequency - 1) / (coarse ** 2 - fine ** 2))


def nearest_band(ring, target, vdd):
    return min(range(64), key=lambda code: abs(ring.frequency(code, vdd / 2) - target))


def end_guess(rows, points, band):
    """Period at vdd/2 of a band between the two end bands, straight in band code."""
    low, high = (1 / rows[end][len(points) // 2] for end in RING_ENDS)
    return low + (high - low) * (band - RING_ENDS[0]) / (RING_ENDS[1] - RING_ENDS[0])


def lock_table(header, netlist, folder, vdd, temperature, name="ring"):
    """The end bands, then the band nearest N times the reference at vdd/2 for each N in LOCK_ORDER.

    The loop works in the lock bands, and the band law misses an unmeasured band by up to 1.4 %, which moves the
    lock point by several mV, so each is run. Each is sought with every band run so far, the first one straight
    in band code between the ends, and a band that a later run shows nearer is run as well.
    """
    points = ring_points(vdd)
    bottom, top = RING_ENDS
    period = probe(header, netlist, folder, vdd, None, f"{name}_probe", bottom)
    rows = {bottom: ramp_row(header, netlist, folder, vdd, bottom, period, None, f"{name}_b{bottom}")}

    # Size the top band from a probe of its own. A ramp sized from the guess alone, 25 % long at ff, runs at too
    # coarse a step and stops in "timestep too small".
    guess = (1 + 0.055 * top) / rows[bottom][len(points) // 2]
    period = probe(header, netlist, folder, vdd, None, f"{name}_probe{top}", top, guess)
    rows[top] = ramp_row(header, netlist, folder, vdd, top, period, None, f"{name}_b{top}")

    # Run the nearest unmeasured band of the first N that lacks one, until every N has its own
    while True:
        table = RingTable(temperature, sorted(rows), points, [rows[band] for band in sorted(rows)])
        if len(rows) == len(RING_ENDS):
            nearest = {n: min(range(64), key=lambda code: abs(1 / end_guess(rows, points, code) - n / REF_PERIOD)) for n in LOCK_ORDER}
            guess = lambda code: end_guess(rows, points, code)
        else:
            ring = Ring(table)
            nearest = {n: nearest_band(ring, n / REF_PERIOD, vdd) for n in LOCK_ORDER}
            guess = lambda code: ring.period(code, vdd / 2)
        wanted = [band for band in nearest.values() if band not in rows]
        if not wanted:
            break
        band = wanted[0]
        law = guess(band)
        rows[band] = ramp_row(header, netlist, folder, vdd, band, law, None, f"{name}_b{band}")
        log(f"ring band {band} run for the loop: {rows[band][len(points) // 2] * 1e-9:.4f} GHz near vdd/2, "
            f"the bands run before gave {1e-9 / law:.4f} GHz at vdd/2")
    worst, rms = table.residual()
    form = "a + one weight a band bit + q band^2" if len(rows) > 8 else "a + b band + q band^2"
    log(f"ring at {temperature:g} C: bands {', '.join(map(str, table.bands))}, lock bands "
        f"{', '.join(f'{nearest[n]} for N = {n}' for n in LOCK_NS)}; period = {form} at each vctrl point, monotone cubic in vctrl, "
        f"residual {100 * rms:.2f} % rms, {100 * worst:.2f} % worst")
    return table


# Select window and its self-timed release
def select_deck(header, netlist, vdd, band, vctrl):
    """Reference buffer, ring and select counter at N = 16 with vctrl held: two injected windows, then the
    reference stays low and the next windows end on the self-timed release, and last a window with injection off,
    as the calibration pulses see it.

    The align step and the loads follow the loop runs: the select counter on tap1, tap1b and tap2, a tap
    buffer each for the cycle counter, the output buffer and the detector, and a wire on every net between them.
    """
    # Start with the reference high, so that the align step comes on its first falling edge
    first, edge = SELECT_FALL - REF_PERIOD / 2, 50e-12
    points = [f"0 {vdd:.4f}"]
    for index in range(SELECT_INJECTED + 2):
        rise = first + index * REF_PERIOD
        if index:
            points += [f"{rise:.5e} 0", f"{rise + edge:.5e} {vdd:.4f}"]
        points += [f"{rise + REF_PERIOD / 2:.5e} {vdd:.4f}", f"{rise + REF_PERIOD / 2 + edge:.5e} 0"]
    align_on = first + REF_PERIOD / 2 + 0.1e-9
    align_off = first + REF_PERIOD + 25e-12 + edge / 2

    # Drop inj_en once the released window has closed; the select counter latches it before the next window
    injection_off = first + (SELECT_INJECTED + 1 + SELECT_RELEASED) * REF_PERIOD + SELECT_TAIL
    stop = injection_off + SELECT_FREE * REF_PERIOD
    n1, n0 = 1, 0
    codes = {f"b{bit}": (band >> bit) & 1 for bit in range(6)} | {"n0": n0, "n1": n1, "rst_n": 1}
    lines = ["* select window and release against the ring edge", f".include {header}", f".include {netlist}",
             f".include {RING}", f".include {SELECT_COUNTER}", f".include {pfdcp.INPUTS}",
             ".subckt tap_load vdd in", "Nn out in 0 0 nmos_lvt l=20n nfin=2 asej=9.18e-16 adej=9.18e-16 psej=68n pdej=68n", "Np out in vdd vdd pmos_lvt l=20n nfin=2 asej=9.18e-16 adej=9.18e-16 psej=68n pdej=68n",
             "Cw out 0 {0.5f*wire*cscale}", ".ends",
             "Vdd vdd 0 {vdd}", f"Vctrl vctrl 0 {vctrl:.5f}",
             f"Vref ref_source 0 pwl({' '.join(points)})", "Rref ref_source ref_in 50", "Cref ref_in 0 {0.5f*wire*cscale}",
             *[f"V{name} {name} 0 {{{value}*vdd}}" for name, value in codes.items()],
             f"Valign align_source 0 pwl(0 0 {align_on:.5e} 0 {align_on + 20e-12:.5e} {{vdd}} {align_off:.5e} {{vdd}} {align_off + 20e-12:.5e} 0)",
             "Ralign align_source align 1k",
             f"Vinj inj_source 0 pwl(0 0 {align_on:.5e} 0 {align_on + 20e-12:.5e} {{vdd}} {injection_off:.5e} {{vdd}} {injection_off + 20e-12:.5e} 0)",
             "Rinj inj_source inj_en 1k",
             "Xrefbuf vdd 0 ref_in ref_p ref_n ref_clk refbuf",
             "Xring vdd 0 vctrl ref_p ref_n msel mselb out_p out_n tap1 tap2 tap3 tap4 tap1b b0 b1 b2 b3 b4 b5 ring",
             "Xsel vdd 0 vctrl b0 b1 b2 b3 b4 b5 tap1 tap2 tap3 tap4 tap1b rst_n n0 n1 inj_en align ref_clk sel msel mselb div sel_counter",
             "* the detector's replicas on ref_p/ref_n and out_n/out_p, as in the core; without them the ring ran 2 % fast at ff",
             "Xinputs vdd 0 ref_p ref_n out_p out_n b0 b1 b2 b3 b4 b5 ref_d fb_d pfd_inputs",
             *[f"Xload_{node} vdd {node} tap_load" for node in ("tap3", "tap4", "sel", "ref_clk", "ref_d", "fb_d")],
             *[f"Cw_{node} {node} 0 {{0.5f*wire*cscale}}" for node in
               ("ref_p", "ref_n", "ref_clk", "msel", "mselb", "sel", "out_p", "out_n", "tap1", "tap2", "tap3", "tap4", "tap1b")],
             ".ic v(tap1)=0", ".options method=trap", ".control", "save v(ref_p) v(out_n) v(msel) v(sel)",
             f"tran 1p {stop:.5e} 0 {SELECT_STEP:.3e} uic", "wrdata select.txt v(ref_p) v(out_n) v(msel) v(sel)", "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n", first + REF_PERIOD


def select_timing(header, netlist, folder, vdd, band, vctrl):
    """Select skew and release in ring periods, how far the ring's next edge leads a full ring period after an
    injected edge and after a release (s), the ring's period with the select counter's own loads (s), and the
    charge of a calibration pulse over Icp T/2.

    Each window's Nth ring edge is the first out_n rise after msel rises. An injected edge is timed from ref_p
    and a released one from the msel fall, each to the next out_n rise.
    """
    deck, restart = select_deck(header, netlist, vdd, band, vctrl)
    run(deck, folder, "select")
    time_points, (ref_p, out_n, msel, sel) = spice.wrdata(Path(folder) / "select.txt", 4)
    level = vdd / 2
    rings = measure.crossings(time_points, out_n, level, "rise")
    references = measure.crossings(time_points, ref_p, level, "rise")
    opens = measure.crossings(time_points, msel, level, "rise")
    closes = measure.crossings(time_points, msel, level, "fall")
    opens = opens[opens > restart + 0.5e-9]
    references = references[references > restart + 0.5e-9]
    figures = select_figures(rings, references, opens, closes)
    sel_rises = measure.crossings(time_points, sel, level, "rise")
    sel_falls = measure.crossings(time_points, sel, level, "fall")
    return (*figures, cal_charge(rings, sel_rises, sel_falls, closes[-1] if len(closes) else None))


def select_figures(rings, references, opens, closes):
    """(skew, release, injection lead, release lead, ring period) from the edges of a select run; see select_timing.

    The ring period is the free-running one before the last window, after an injected edge.
    """
    rings, references = numpy.asarray(rings, float), numpy.asarray(references, float)
    if len(opens) != SELECT_INJECTED + SELECT_RELEASED:
        raise FitError(f"select: {len(opens)} windows opened after the restart, not {SELECT_INJECTED + SELECT_RELEASED}")
    if len(references) != SELECT_INJECTED:
        raise FitError(f"select: {len(references)} reference edges after the restart, not {SELECT_INJECTED}")
    skews, releases, leads = [], [], {"injected": [], "released": []}
    for index, opened in enumerate(opens):
        closed = [time for time in closes if time > opened]
        edge = rings[rings > opened]
        free = rings[(rings > opened - 3e-9) & (rings < opened - 0.3e-9)]
        if not closed or len(edge) < 2 or len(free) < 4:
            raise FitError(f"select: window {index} has no close or too few ring edges around it")
        period = float((free[-1] - free[0]) / (len(free) - 1))
        skews.append(0.25 - (edge[0] - opened) / period)
        injected = index < SELECT_INJECTED
        trigger = references[index] if injected else closed[0]
        if injected and not opened < trigger < closed[0]:
            raise FitError(f"select: the reference edge of window {index} is outside it")
        if not injected:
            releases.append((closed[0] - opened) / period)
        after = rings[rings > trigger + 20e-12]
        if not len(after):
            raise FitError(f"select: no ring edge after window {index}")
        leads["injected" if injected else "released"].append(period - (after[0] - trigger))
    skew, release = float(numpy.mean(skews)), float(numpy.mean(releases))
    injection_lead, release_lead = float(numpy.mean(leads["injected"])), float(numpy.mean(leads["released"]))
    log(f"select: msel rises {0.25 - skew:.3f} ring periods before the ring edge (skew {skew:+.3f}) and releases "
        f"{release:.3f} ring periods after rising; the next ring edge leads a full period by {injection_lead * 1e12:.1f} ps "
        f"after an injected edge and by {release_lead * 1e12:.1f} ps after a release")
    return skew, release, injection_lead, release_lead, period


def cal_charge(rings, sel_rises, sel_falls, last_close):
    """Charge of one calibration pulse over Icp T/2: sel's width over half the ring period, from the window
    with injection off that follows the last msel fall.

    The pulse is as wide as sel, which opens on the tap1b rise and closes on the tap1 rise. T is the free
    ring's period just before the window.
    """
    rings = numpy.asarray(sources.series(rings, "select ring edges", least=4), float)
    rises = numpy.asarray(sel_rises, float)
    falls = numpy.asarray(sel_falls, float)
    if last_close is None or not numpy.isfinite(last_close):
        raise FitError("select: no msel fall before the window with injection off")
    rises = rises[rises > last_close]
    if len(rises) != SELECT_FREE:
        raise FitError(f"select: sel rose {len(rises)} times after the last msel fall, not {SELECT_FREE}")
    after = falls[falls > rises[0]]
    free = rings[(rings > rises[0] - 3e-9) & (rings < rises[0] - 0.3e-9)]
    if not len(after) or len(free) < 4:
        raise FitError("select: the window with injection off has no sel fall or too few ring edges before it")
    width, period = float(after[0] - rises[0]), float((free[-1] - free[0]) / (len(free) - 1))
    if not 0 < width < period:
        raise FitError(f"select: sel is high for {width * 1e12:.1f} ps in a ring period of {period * 1e12:.1f} ps")
    charge = width / (period / 2)
    log(f"select: with injection off sel is high for {width * 1e12:.1f} ps of a {period * 1e12:.1f} ps ring period, "
        f"so a calibration pulse carries {charge:.3f} times Icp T/2")
    return charge


# Pump slope and current against trim and vctrl
PUMP_DRIVE = """\
Vdd vdd 0 {{vdd}}
Vhigh high_src 0 {{vdd}}
Nlow_p low high_src vdd vdd pmos_lvt l=20n nfin=2 asej=9.18e-16 adej=9.18e-16 psej=68n pdej=68n
Nlow_n low high_src 0 0 nmos_lvt l=20n nfin=2 asej=9.18e-16 adej=9.18e-16 psej=68n pdej=68n
Nhigh_p high low vdd vdd pmos_lvt l=20n nfin=2 asej=9.18e-16 adej=9.18e-16 psej=68n pdej=68n
Nhigh_n high low 0 0 nmos_lvt l=20n nfin=2 asej=9.18e-16 adej=9.18e-16 psej=68n pdej=68n
Xbias vdd 0 high ibias vpre_bias bias
{bits}
Vlevel level 0 {level}
* up or down through two inverters from its source
Vswitch switch_src 0 {switch}
Nsw1_p switch_b switch_src vdd vdd pmos_lvt l=20n nfin=2 asej=9.18e-16 adej=9.18e-16 psej=68n pdej=68n
Nsw1_n switch_b switch_src 0 0 nmos_lvt l=20n nfin=2 asej=9.18e-16 adej=9.18e-16 psej=68n pdej=68n
Nsw2_p switch switch_b vdd vdd pmos_lvt l=20n nfin=4 asej=1.836e-15 adej=1.836e-15 psej=136n pdej=136n
Nsw2_n switch switch_b 0 0 nmos_lvt l=20n nfin=4 asej=1.836e-15 adej=1.836e-15 psej=136n pdej=136n
Xcp vdd 0 {up} {upb} {dn} {dnb} ibias t0 t1 t2 t3 pre level vctrl cp
Cw_up switch 0 {{0.5f*wire*cscale}}
Cw_upb switch_b 0 {{0.5f*wire*cscale}}
Cw_ibias ibias 0 {{0.5f*wire*cscale}}
Cw_vctrl vctrl 0 {{0.5f*wire*cscale}}
"""


def capacitance_deck(header, netlist, vdd):
    """The idle pump's vctrl node: its impedance at 100 MHz gives the capacitance that the pump charges."""
    lines = ["* control node capacitance", f".include {header}", f".include {netlist}", "Vdd vdd 0 {vdd}",
             "Xbias vdd 0 vdd ibias vpre bias", "Xcp vdd 0 0 vdd 0 vdd ibias 0 0 0 0 0 vpre vctrl cp",
             "Cw_vctrl vctrl 0 {0.5f*wire*cscale}", "Vlevel level 0 {vdd/2}", "Rlevel level vctrl 1g", "Iprobe 0 vctrl dc 0 ac 1",
             ".control", "ac lin 1 100meg 100meg", "let capacitance = 1 / (2 * pi * 1e8 * mag(v(vctrl)))", "print capacitance",
             "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def pump_drive(direction, level):
    """The pump with up or down switched on at PUMP_SWITCH, the other held off, and the trim bits from sources."""
    pins = {"up": ("switch", "switch_b", "low", "high"), "down": ("low", "high", "switch", "switch_b")}[direction]
    bits = "\n".join(f"Vt{bit} t{bit}_src 0 0\nRt{bit} t{bit}_src t{bit} 1k" for bit in range(4))
    switch = f"pwl(0 0 {PUMP_SWITCH:.4e} 0 {PUMP_SWITCH + 20e-12:.4e} {{vdd}})"
    return PUMP_DRIVE.format(bits=bits, level=level, switch=switch, up=pins[0], upb=pins[1], dn=pins[2], dnb=pins[3])


def pump_deck(header, netlist, vdd, direction, cases):
    """Up or down held on: the slope of vctrl after the pre switch lets go."""
    release = PUMP_SWITCH - 0.2e-9
    lines = [f"* pump {direction} slope", f".include {header}", f".include {netlist}", pump_drive(direction, cases[0][1])]
    lines += [f"Vpre pre_src 0 pwl(0 {{vdd}} {release:.4e} {{vdd}} {release + 20e-12:.4e} 0)", "Rpre pre_src pre 1k"]
    lines += [".options method=trap", ".option rshunt=1e10", ".control"]
    for index, (trim, level) in enumerate(cases):
        lines += [f"alter vt{bit} dc = {vdd if trim >> bit & 1 else 0:g}" for bit in range(4)]
        lines += [f"alter vlevel dc = {level:.5g}"]
        lines += [f"tran 2p {PUMP_SWITCH + 1.2e-9:.4e} 0 {PUMP_STEP:.1e}",
                  f"meas tran early_{index} find v(vctrl) at={PUMP_SWITCH + 0.3e-9:.4e}",
                  f"meas tran late_{index} find v(vctrl) at={PUMP_SWITCH + 1.1e-9:.4e}",
                  f"meas tran start_{index} find v(vctrl) at={PUMP_SWITCH - 50e-12:.4e}"]
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def pump_slopes(log, direction, cases):
    """|dvctrl/dt| (V/s) of each (trim, level) case of a pump run, checked for its start and its sign."""
    values = spice.measures(checked(log, f"pump_{direction}"))
    slopes = []
    for index, (trim, level) in enumerate(cases):
        try:
            slope = (values[f"late_{index}"] - values[f"early_{index}"]) / 0.8e-9
            start = values[f"start_{index}"]
        except KeyError as missing:
            raise FitError(f"pump_{direction}: no {missing.args[0]} in the log") from None
        if abs(start - level) > 5e-3:
            raise FitError(f"pump_{direction}: vctrl started at {start:.4f} V, not {level:.4f} V")
        sign = 1 if direction == "up" else -1
        if sign * slope <= 0:
            raise FitError(f"pump {direction}, trim {trim}, {level:.3f} V: vctrl moves the wrong way ({slope:.3g} V/s)")
        slopes.append(abs(slope))
    return slopes


def pump(header, netlist, folder, vdd, pool):
    levels = [TRIP, vdd / 2, vdd - TRIP]
    cases = [(trim, level) for trim in PUMP_TRIMS for level in levels]
    decks = {f"pump_{direction}": pump_deck(header, netlist, vdd, direction, cases) for direction in ("up", "down")}
    decks["control_capacitance"] = capacitance_deck(header, netlist, vdd)
    logs = dict(zip(decks, pool.map(lambda item: run(item[1], folder, item[0]), decks.items())))
    c_ctrl = spice.measures(logs["control_capacitance"]).get("capacitance")
    if c_ctrl is None or not c_ctrl > 0:
        raise FitError("control_capacitance: no capacitance in the log")
    log(f"C_ctrl = {c_ctrl * 1e12:.3f} pF from the impedance of the idle pump's vctrl node at 100 MHz")
    tables = {direction: numpy.array(pump_slopes(logs[f"pump_{direction}"], direction, cases)) for direction in ("up", "down")}
    result = {}
    for direction, slopes in tables.items():
        currents = (slopes * c_ctrl).reshape(len(PUMP_TRIMS), len(levels))
        result[direction] = currents.tolist()
        for column, level in enumerate(levels):
            line = numpy.polynomial.Polynomial.fit(PUMP_TRIMS, currents[:, column], 1).convert()
            residual = numpy.abs(line(numpy.array(PUMP_TRIMS)) - currents[:, column]).max()
            log(f"pump {direction} at {level:.3f} V: Icp = {line.coef[0] * 1e6:.2f} uA + {line.coef[1] * 1e6:.2f} uA x trim, "
                f"worst residual {residual * 1e9:.0f} nA")
    return levels, result["up"], result["down"], c_ctrl


# Detector overlap, offset, near and far
def detector_deck(header, netlist, vdd, skews, name):
    centres = [FIRST + SPACING * index for index in range(len(skews))]
    edge = 20e-12

    def pulses(times, width):
        points = ["0 0"]
        for time in times:
            points += [f"{time - edge / 2:.5e} 0", f"{time + edge / 2:.5e} {{vdd}}",
                       f"{time + width - edge / 2:.5e} {{vdd}}", f"{time + width + edge / 2:.5e} 0"]
        return " ".join(points)

    # Lead each source by the two inverters that drive the detector
    lead = 12e-12
    reference = [centre - skew * 1e-12 - lead for centre, skew in zip(centres, skews)]
    ring = [centre - lead for centre in centres]
    window = [centre - RING_HALF - lead for centre in centres]
    lines = ["* detector: pulse widths, near and far against skew", f".include {header}", f".include {netlist}",
             "Vdd vdd 0 {vdd}",
             "Vhigh high_src 0 {vdd}",
             "Nlow_p low high_src vdd vdd pmos_lvt l=20n nfin=2 asej=9.18e-16 adej=9.18e-16 psej=68n pdej=68n", "Nlow_n low high_src 0 0 nmos_lvt l=20n nfin=2 asej=9.18e-16 adej=9.18e-16 psej=68n pdej=68n",
             "Nhigh_p high low vdd vdd pmos_lvt l=20n nfin=2 asej=9.18e-16 adej=9.18e-16 psej=68n pdej=68n", "Nhigh_n high low 0 0 nmos_lvt l=20n nfin=2 asej=9.18e-16 adej=9.18e-16 psej=68n pdej=68n",
             f"Vref ref_src 0 pwl({pulses(reference, 0.2e-9)})",
             f"Vfb fb_src 0 pwl({pulses(ring, RING_HALF * 2)})",
             f"Vsel sel_src 0 pwl({pulses(window, RING_HALF * 2)})",
             "Ven en_src 0 pwl(0 0 0.2n 0 0.22n {vdd})"]
    for net in ("ref", "fb", "sel", "en"):
        lines += [f"N{net}1_p {net}_b {net}_src vdd vdd pmos_lvt l=20n nfin=2 asej=9.18e-16 adej=9.18e-16 psej=68n pdej=68n", f"N{net}1_n {net}_b {net}_src 0 0 nmos_lvt l=20n nfin=2 asej=9.18e-16 adej=9.18e-16 psej=68n pdej=68n",
                  f"N{net}2_p {net}_in {net}_b vdd vdd pmos_lvt l=20n nfin=4 asej=1.836e-15 adej=1.836e-15 psej=136n pdej=136n", f"N{net}2_n {net}_in {net}_b 0 0 nmos_lvt l=20n nfin=4 asej=1.836e-15 adej=1.836e-15 psej=136n pdej=136n",
                  f"Cw_{net} {net}_in 0 {{0.5f*wire*cscale}}"]
    lines += ["Xpfd vdd 0 ref_in fb_in sel_in en_in low low up upb dn dnb near far pfd",
              "Xbias vdd 0 high ibias vpre bias",
              "Xcp vdd 0 up upb dn dnb ibias low low low low low vpre vctrl cp",
              "Vhold vctrl 0 {vdd/2}",
              "Cnear near 0 {1f*cscale}", "Cfar far 0 {1f*cscale}",
              *[f"Cw_{net} {net} 0 {{0.5f*wire*cscale}}" for net in ("up", "upb", "dn", "dnb", "ibias", "vpre")],
              ".nodeset v(xpfd.ref_q)=0 v(xpfd.fb_q)=0 v(up)=0 v(dn)=0",
              ".options method=trap", ".option rshunt=1e10",
              ".control", "save v(ref_in) v(fb_in) v(sel_in) v(up) v(dn) v(near) v(far)",
              f"tran 1p {centres[-1] + SPACING:.4e} 0 2p",
              f"wrdata {name}.txt v(ref_in) v(fb_in) v(sel_in) v(up) v(dn) v(near) v(far)", "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n", centres


def thresholds(skews, flags, name):
    """Skews on either side of zero where a flag changes, (early, late) in s; None where it never changes."""
    skews, flags = numpy.asarray(skews, float), numpy.asarray(flags, bool)
    result = []
    for side in (-1, 1):
        chosen = numpy.nonzero(side * skews > 0)[0]
        order = chosen[numpy.argsort(side * skews[chosen])]
        changes = [index for previous, index in zip(order, order[1:]) if flags[previous] != flags[index]]
        if len(changes) > 1:
            raise FitError(f"{name} changes {len(changes)} times on one side")
        if not changes:
            result.append(None)
            continue
        index = int(numpy.nonzero(order == changes[0])[0][0])
        result.append(abs(0.5 * (skews[order[index - 1]] + skews[order[index]])))
    return tuple(result)


def window_end(skews, flags, side, edge):
    """A near window's end on one side; where near never changes there, the end of the skews tried.

    Near high at every skew of a side gives the largest skew tried, a lower bound of the window's end, and near
    low at every one gives zero. Both are logged, because the detector's window is then wider or narrower than
    the comparisons show.
    """
    if edge is not None:
        return edge
    skews, flags = numpy.asarray(skews, float), numpy.asarray(flags, bool)
    chosen = side * skews > 0
    reach = float(numpy.max(side * skews[chosen]))
    if all(flags[chosen]):
        log(f"detector: near stays high out to {side * reach * 1e12:+.1f} ps, taken as the window's end, a lower bound")
        return reach
    log(f"detector: near stays low at every {'early' if side < 0 else 'late'} skew tried, so that side of the window is taken as zero")
    return 0.0


def comparisons(header, netlist, folder, vdd, programmed, name):
    """Measured skew, up and down widths and the near and far flags of one detector run."""
    deck, centres = detector_deck(header, netlist, vdd, programmed, name)
    run(deck, folder, name)
    time_points, (ref, fb, sel, up, dn, near, far) = spice.wrdata(Path(folder) / f"{name}.txt", 7)
    level = vdd / 2
    ref_edges = measure.crossings(time_points, ref, level, "rise")
    fb_edges = measure.crossings(time_points, fb, level, "rise")
    if len(ref_edges) != len(centres) or len(fb_edges) != len(centres):
        raise FitError(f"{name}: {len(ref_edges)} reference and {len(fb_edges)} ring edges for {len(centres)} comparisons")
    up_rise, up_fall = measure.crossings(time_points, up, level, "rise"), measure.crossings(time_points, up, level, "fall")
    dn_rise, dn_fall = measure.crossings(time_points, dn, level, "rise"), measure.crossings(time_points, dn, level, "fall")
    skews, widths, near_flags, far_flags = [], [], [], []
    for index, centre in enumerate(centres):
        low, high = centre - SPACING / 2, centre + SPACING / 2

        def width(rises, falls):
            inside = rises[(rises > low) & (rises < high)]
            after = falls[falls > inside[0]] if len(inside) == 1 else []
            if len(inside) != 1 or not len(after) or after[0] > high:
                raise FitError(f"{name}: comparison {index} gave {len(inside)} pulses")
            return after[0] - inside[0]

        skews.append(fb_edges[index] - ref_edges[index])
        widths.append((width(up_rise, up_fall), width(dn_rise, dn_fall)))
        sample = centre + 0.28e-9
        near_flags.append(numpy.interp(sample, time_points, near) > level)
        far_flags.append(numpy.interp(sample, time_points, far) > level)
    return numpy.array(skews), numpy.array(widths), numpy.array(near_flags), numpy.array(far_flags)


def halfway(programmed, near, far):
    """Programmed skews halfway between neighbours whose near or far flag differs, while they lie more than
    SKEW_RESOLUTION_PS apart."""
    order = numpy.argsort(programmed)
    found = []
    for first, second in zip(order, order[1:]):
        gap = programmed[second] - programmed[first]
        if gap > SKEW_RESOLUTION_PS + 1e-9 and (near[first] != near[second] or far[first] != far[second]):
            found.append(float(programmed[first] + gap / 2))
    return found


def detector(header, netlist, folder, vdd):
    skews, widths, near_flags, far_flags = comparisons(header, netlist, folder, vdd, SKEWS_PS, "detector")
    offset = float(numpy.mean(skews - (widths[:, 0] - widths[:, 1])))
    overlap = float(numpy.mean((widths.sum(axis=1) - numpy.abs(skews - offset)) / 2))

    # Halve the steps where a flag changes
    programmed = numpy.array(SKEWS_PS)
    for stage in range(1, 10):
        extra = halfway(programmed, near_flags, far_flags)
        if not extra:
            break
        # A flag near its threshold follows the comparisons before it. Start each run as the sweep starts, and lead
        # each new skew with the one 2.5 ps before it, as in a 2.5 ps sweep; only the new skews are kept.
        led = [SKEWS_PS[0], *(skew + shift for skew in extra for shift in (-SKEW_RESOLUTION_PS, 0.0))]
        more_skews, _, more_near, more_far = (found[2::2] for found in comparisons(header, netlist, folder, vdd, led, f"detector_{stage}"))
        programmed = numpy.concatenate([programmed, extra])
        skews = numpy.concatenate([skews, more_skews])
        near_flags = numpy.concatenate([near_flags, more_near])
        far_flags = numpy.concatenate([far_flags, more_far])
    near_window = thresholds(skews, near_flags, "near")
    far_window = thresholds(skews, far_flags, "far")
    if not any(near_flags):
        raise FitError(f"near never rises over {SKEWS_PS[0]} to {SKEWS_PS[-1]} ps")
    near_window = tuple(window_end(skews, near_flags, side, edge) for side, edge in zip((-1, 1), near_window))
    log(f"detector: {len(skews)} skews, overlap {overlap * 1e12:.1f} ps, offset {offset * 1e12:+.2f} ps, near from "
        f"{-near_window[0] * 1e12:.1f} to {near_window[1] * 1e12:.1f} ps, far beyond "
        + ", ".join("never" if value is None else f"{sign}{value * 1e12:.1f} ps" for sign, value in zip("-+", far_window)))
    return overlap, offset, near_window, far_window


# Charge per ps of skew with real edges
def pulse_gains(header, netlist, folder, vdd, cscale, c_ctrl, levels, held, half_step=True):
    """Net charge per ps of skew of comparisons with the core's loads on vctrl, over the held pump current, near
    the zero and far from it on the early side, and the pulse reach, as lists over the levels at the loop's step
    limit; and the same three figures at vdd/2 at half that step, or None without half_step.

    The comparisons run through the reference buffer, the mux and delay-cell replicas at trim 0, with the ring's
    cell2, the select counter's replica stages and vmon on vctrl and nothing holding it but C_ctrl. Two of them lie
    5 ps either side of the zero at each level, two more at 40 and 20 ps early, and a first comparison at 40 ps
    early is left out. Its charge runs from a reading before any reference edge, where vmon and the reference
    buffer sit in another state than at every later reading, and it carried 8 to 32 aC more or less than the next
    one at tt. held is the trim-0 current at each level. The deck turns vctrl steps into charge with the drawn
    1 pF, so the charge is taken again with the measured C_ctrl.
    """
    work = Path(folder) / "pulse"
    work.mkdir(parents=True, exist_ok=True)
    kit.spiceinit(work)
    parts = netlists.source_netlist(Path(netlist), pfdcp.BLOCKS)
    names, cells = pfdcp.nominal_cells(parts, pfdcp.CELLS, work / "cells_nominal.spice")
    loads = pfdcp.CoreLoads(str(Path(netlist).resolve()))
    delays = pfdcp.timing(header, work, cells.name, names, vdd / 2, vdd, loads, PULSE_STEPS[1])

    # Every level at the loop's step, vdd/2 again at half of it
    runs = [(PULSE_STEPS[0], level, current) for level, current in zip(levels, held)]
    if half_step:
        runs.append((PULSE_STEPS[1], levels[1], held[1]))
    figures = []
    for step, level, current in runs:
        name = f"pulse_{round(level * 1000)}_{step * 1e12:g}ps".replace(".", "p")
        skews = [FAR_SKEWS_PS[0], *FAR_SKEWS_PS, *pfdcp.SKEWS_PS]
        charges, skews, _ = pfdcp.comparison(header, work, cells.name, names, level, skews, delays, name, cscale, vdd, loads, step)
        charges, skews = charges[1:], skews[1:]

        gains = []
        for pair in (slice(2, 4), slice(0, 2)):
            slope = (charges[pair][1] - charges[pair][0]) / (skews[pair][1] - skews[pair][0]) * 1e12 * c_ctrl / (1e-12 * cscale)
            if not slope > 0:
                raise FitError(f"{name}: the net charge does not rise with the skew ({slope:.3g} A)")
            gains.append(float(slope / current))
        figures.append((*gains, reach_of(skews[2:4], charges[2:4], skews[0:2], charges[0:2], name)))
        log(f"detector pulses at {level:.3f} V and a {step * 1e12:g} ps step, core loads on vctrl: charge per ps of skew over the "
            f"held trim-0 current {gains[0]:.3f} near the zero and {gains[1]:.3f} 20 to 40 ps early, pulse reach {figures[-1][2] * 1e12:.2f} ps")
    spent = sum(seconds for log_path, seconds in spice.CPU_SECONDS.items() if log_path.startswith(str(work)))
    log(f"  pulse: {spent:.1f} s of ngspice CPU")
    near, far, reaches = (list(column) for column in zip(*figures[:len(levels)]))
    return (near, far, reaches), figures[-1] if half_step else None


def reach_of(near_skews, near_charges, far_skews, far_charges, name):
    """Skew (s) from the zero of the near line back to where it meets the far line, from two comparisons on each.

    Skews are in ps, and a reach is only taken on the early (negative) side of the zero, where the far
    comparisons lie. The far slope holds from the inner far comparison out, so the knee lies no farther from the
    zero than that comparison. Lines that meet beyond it, on the late side or never (at ff with the core's loads
    at a 5 ps step) give that distance, and the log says so.
    """
    values = [sources.series(part, f"{name} {label}", least=2) for part, label in
              ((near_skews, "near skews"), (near_charges, "near charges"), (far_skews, "far skews"), (far_charges, "far charges"))]
    if any(len(part) != 2 for part in values):
        raise FitError(f"{name}: a line needs exactly two comparisons")
    (s0, s1), (c0, c1), (s2, s3), (c2, c3) = values
    if s0 == s1 or s2 == s3:
        raise FitError(f"{name}: two comparisons at one skew give no line")
    near_slope, far_slope = (c1 - c0) / (s1 - s0), (c3 - c2) / (s3 - s2)
    if not near_slope > 0:
        raise FitError(f"{name}: the near line (slope {near_slope:.3g}) has no zero")
    zero = s0 - c0 / near_slope
    inner = zero - max(s2, s3)
    if not inner > 0:
        raise FitError(f"{name}: the far comparisons lie {-inner:+.2f} ps from the zero, not on its early side")
    reach = None
    if near_slope != far_slope:
        meeting = (c2 - c0 + near_slope * s0 - far_slope * s2) / (near_slope - far_slope)
        reach = zero - meeting
    if reach is None or not 0 < reach <= inner:
        log(f"{name}: the near and far lines meet "
            + ("nowhere" if reach is None else f"{-reach:+.2f} ps from the zero")
            + f", so the reach is taken to the inner far comparison, {inner:.2f} ps early")
        reach = inner
    return float(reach) * 1e-12


# Leakage, vpre and the vmon trip points
def vpre_deck(header, netlist):
    return "\n".join(["* bias: vpre", f".include {header}", f".include {netlist}", "Vdd vdd 0 {vdd}",
                      "Xbias vdd 0 vdd ibias vpre bias",
                      "Xcp vdd 0 0 vdd 0 vdd ibias 0 0 0 0 0 vpre vctrl cp", "Rctrl vctrl 0 1g",
                      ".control", "op", "let vpre_level = v(vpre)", "print vpre_level", ".endc", ".end"]) + "\n"


def vmon_deck(header, netlist, vdd, step=5e-12):
    ramp = VMON_PERIODS * REF_PERIOD
    low = f"0 {TRIP - VMON_SPAN:.4f} {ramp:.4e} {TRIP + VMON_SPAN:.4f}"
    high = f"{ramp + 1e-12:.4e} {vdd - TRIP - VMON_SPAN:.4f} {2 * ramp:.4e} {vdd - TRIP + VMON_SPAN:.4f}"
    lines = ["* vmon: trip points from two slow ramps", f".include {header}", f".include {netlist}", "Vdd vdd 0 {vdd}",
             f"Vclock clock_src 0 pulse(0 {{vdd}} 0.5n 50p 50p {REF_PERIOD / 2 - 50e-12:.4e} {REF_PERIOD:.4e})",
             "Nck1_p clock_b clock_src vdd vdd pmos_lvt l=20n nfin=2 asej=9.18e-16 adej=9.18e-16 psej=68n pdej=68n", "Nck1_n clock_b clock_src 0 0 nmos_lvt l=20n nfin=2 asej=9.18e-16 adej=9.18e-16 psej=68n pdej=68n",
             "Nck2_p ref_clk clock_b vdd vdd pmos_lvt l=20n nfin=4 asej=1.836e-15 adej=1.836e-15 psej=136n pdej=136n", "Nck2_n ref_clk clock_b 0 0 nmos_lvt l=20n nfin=4 asej=1.836e-15 adej=1.836e-15 psej=136n pdej=136n",
             "Cw_clock_b clock_b 0 {0.5f*wire*cscale}", "Cw_ref_clk ref_clk 0 {0.5f*wire*cscale}",
             f"Vctrl vctrl_src 0 pwl({low} {high})", "Rctrl vctrl_src vctrl 100",
             "Xvmon vdd 0 ref_clk vctrl vlow vhigh vmon", "Clow vlow 0 {1f*cscale}", "Chigh vhigh 0 {1f*cscale}",
             "* a 20 ps step limit ends in timestep too small on the clock's first edge",
             ".options method=trap", ".control", "save v(vctrl) v(vlow) v(vhigh)",
             f"tran 1p {2 * ramp:.4e} 0 {step:.2e}", "wrdata vmon.txt v(vctrl) v(vlow) v(vhigh)", "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def vmon(header, netlist, folder, vdd):
    for index, (step, name) in enumerate(zip(VMON_STEPS, ("vmon", "vmon_fine", "vmon_finer"))):
        try:
            run(vmon_deck(header, netlist, vdd, step), folder, name)
            break
        except spice.SimulationFailed:
            if index + 1 == len(VMON_STEPS) or "timestep too small" not in (Path(folder) / f"{name}.log").read_text(errors="replace").lower():
                raise
            log(f"  {name}: {cpu_of(folder, name):.1f} s of ngspice CPU, timestep too small at a {step * 1e12:g} ps limit, "
                f"run again at {VMON_STEPS[index + 1] * 1e12:g} ps")
    time_points, (vctrl, vlow, vhigh) = spice.wrdata(Path(folder) / "vmon.txt", 3)
    edges = 0.5e-9 + REF_PERIOD * numpy.arange(2 * VMON_PERIODS)
    level = numpy.interp(edges, time_points, vctrl)
    low = numpy.interp(edges + 1e-9, time_points, vlow) > vdd / 2
    high = numpy.interp(edges + 1e-9, time_points, vhigh) > vdd / 2
    trips = []
    for flags, span, name in ((low, slice(0, VMON_PERIODS), "vlow"), (high, slice(VMON_PERIODS, None), "vhigh")):
        flags, levels = flags[span], level[span]
        changes = numpy.nonzero(flags[1:] != flags[:-1])[0]
        if len(changes) != 1:
            raise FitError(f"{name} changes {len(changes)} times over its ramp")
        trips.append(float((levels[changes[0]] + levels[changes[0] + 1]) / 2))
    log(f"vmon: vlow below {trips[0]:.4f} V, vhigh above {trips[1]:.4f} V")
    return trips


def leakage(header, netlist, folder, vdd):
    levels = [TRIP, vdd / 2, vdd - TRIP]
    names = (("bias", "bias"), ("cp", "cp"))
    values = []
    for level in levels:
        name = f"leak_{round(level * 1000)}"
        values.append(pfdcp.leakage(header, str(folder), str(netlist), names, level, name))
        log(f"  {name}: {cpu_of(folder, name):.1f} s of ngspice CPU")
    log("leakage into vctrl, pump idle: " + ", ".join(f"{value * 1e12:+.1f} pA at {level:.3f} V" for level, value in zip(levels, values)))
    return levels, values


# Noise sources and the ISF
def kick_points(times):
    """PWL points of triangular kicks of KICK_CHARGE centred on the given times; the peak is twice the mean current."""
    height = 2 * KICK_CHARGE / KICK_WIDTH
    points = [(0.0, 0.0)]
    for time in times:
        points += [(time - KICK_WIDTH / 2, 0.0), (time, height), (time + KICK_WIDTH / 2, 0.0)]
    return points


def isf_deck(header, netlist, vdd, band, vctrl, period):
    """The ring free-running, with small charge kicks into every ring node, each node's phases spread over a
    cycle and staggered against the other nodes'."""
    nodes = [node for stage in RING_STAGES for node in stage[2]]
    kicks = []

    # Kick one node at all its phases before the next, so that a period guessed 0.1 % off drifts a node's phases
    # by 0.02 of a cycle, not by a third over the whole run; a spare period after each node keeps an edge
    # between its last kick and the next node's first
    for index in range(KICK_PHASES * len(nodes)):
        node, phase = divmod(index, KICK_PHASES)
        share = (phase + (node + 0.5) / len(nodes)) / KICK_PHASES
        kicks.append((KICK_START + (index * KICK_CYCLES + node + share) * period, nodes[node]))
    stop = kicks[-1][0] + (KICK_CYCLES + 1) * period
    lines = ["* ring ISF from charge kicks", loaded_ring(header, netlist, band, f"{vctrl:.5f}")]
    for number, node in enumerate(nodes):
        points = kick_points([time for time, kicked in kicks if kicked == node])
        lines.append(f"Ikick{number} 0 {node} pwl({' '.join(f'{time:.6e} {value:.5e}' for time, value in points)})")
    vectors = " ".join(f"v({node})" for node in nodes)
    lines += [".options method=trap", ".control", f"save {vectors}",
              f"tran 1p {stop:.5e} 0 2p uic", f"wrdata isf.txt {vectors}", "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n", kicks


def isf(header, netlist, folder, vdd, band, vctrl, period):
    """h(phase) in s/C at every ring node, and the levels of the node's driving stage just before each kick.

    Returns the fitted period and, for each node, its phases, its ISF and the levels of the stage's two inputs,
    the node itself and the stage's other output, in the order of the phases.
    """
    deck, kicks = isf_deck(header, netlist, vdd, band, vctrl, period)
    run(deck, folder, "isf")
    nodes = [node for stage in RING_STAGES for node in stage[2]]
    time_points, waves = spice.wrdata(Path(folder) / "isf.txt", len(nodes))
    waves = dict(zip(nodes, waves))
    edges = measure.crossings(time_points, waves["out_p"], vdd / 2, "rise")
    times = numpy.array([time for time, _ in kicks])
    phases, sensitivity, fitted = sources.impulse_sensitivity(edges, times, KICK_CHARGE, period, KICK_START - 3 * period, least=1)

    # Each node's kicks with its stage's levels just before them
    found = {}
    for _, inputs, outputs in RING_STAGES:
        for own, other in (outputs, outputs[::-1]):
            chosen = numpy.array([node == own for _, node in kicks])
            held = [waves[name] for name in (*inputs, own, other)]
            levels = numpy.array([numpy.interp(times[chosen] - KICK_WIDTH, time_points, wave) for wave in held]).T
            order = numpy.argsort(phases[chosen])
            found[own] = (phases[chosen][order], sensitivity[chosen][order], levels[order])
    log(f"ISF at {len(nodes)} ring nodes: {KICK_PHASES} kicks of {KICK_CHARGE * 1e15:.2f} fC each, period {fitted * 1e12:.2f} ps, h rms "
        + ", ".join(f"{node.split('.')[-1]} {math.sqrt(sources.cycle_mean(value[0], value[1] ** 2)) * 1e-3:.3f}" for node, value in found.items())
        + " ps/fC")
    return fitted, found


def stage_noise_deck(header, netlist, band, vctrl, stage, cases):
    """Noise current into each held output of one ring stage with its band bank, at the stage's levels at each kick.

    cases holds (own output, levels of the two inputs, own and other output) in turn; every node is held.
    """
    name, _, outputs = stage
    first = cases[0][1]
    lines = [f"* {name}: output noise current at bias points over the cycle", f".include {header}", f".include {netlist}",
             "Vdd vdd 0 {vdd}", f"Vctrl vctrl 0 {vctrl:.5f}", *(f"Vb{bit} b{bit} 0 {{{(band >> bit) & 1}*vdd}}" for bit in range(6)),
             f"Vin_a in_a 0 {first[0]:.5f}", f"Vin_b in_b 0 {first[1]:.5f}", f"Vout_p out_p 0 {first[2]:.5f}", f"Vout_n out_n 0 {first[3]:.5f}",
             "Hsense_p sense_p 0 Vout_p 1", "Rsense_p sense_p 0 1meg", "Hsense_n sense_n 0 Vout_n 1", "Rsense_n sense_n 0 1meg",
             "Xbank 0 out_p out_n b0 b1 b2 b3 b4 b5 band_bank", *QUIET_INPUT]
    if name == "mux":
        # Ring selected, reference held low as between injections
        lines += ["Xstage vdd 0 in_a in_b 0 vdd 0 vdd out_p out_n injmux"]
    else:
        lines += ["Xstage vdd 0 vctrl in_a in_b out_p out_n delay_cell"]
    lines.append(".control")
    for index, (own, level) in enumerate(cases):
        side = "p" if own == outputs[0] else "n"
        held = level if side == "p" else (level[0], level[1], level[3], level[2])
        lines += [f"alter {source} dc = {value:.5f}" for source, value in zip(("vin_a", "vin_b", "vout_p", "vout_n"), held)]
        lines += ["op", f"noise v(sense_{side}) vquiet {NOISE_FREQUENCIES}", f"setplot noise{2 * index + 1}",
                  f"wrdata {name}_n{index}.txt onoise_spectrum", "setplot const"]
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def pump_noise_deck(header, netlist, vdd, level):
    """Noise current into a held vctrl with up and down both on, as in the overlap of every comparison."""
    lines = ["* pump and bias: noise current into vctrl", f".include {header}", f".include {netlist}", "Vdd vdd 0 {vdd}",
             "Xbias vdd 0 vdd ibias vpre bias", "Xcp vdd 0 vdd 0 vdd 0 ibias 0 0 0 0 0 vpre vctrl cp",
             f"Vhold vctrl 0 {level:.4f}", "Hsense sense 0 Vhold 1", "Rsense sense 0 1meg", *QUIET_INPUT,
             "* no operating point at ff, -40 C without shunts; 10 Gohm adds 1.6e-30 A^2/Hz, far below the pump's own",
             ".option rshunt=1e10",
             ".control", "op", f"noise v(sense) vquiet {NOISE_FREQUENCIES}", "setplot noise1", "wrdata pump_n.txt onoise_spectrum",
             "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def reference_noise_deck(header, netlist, vdd):
    """Reference buffer from its 50 ohm source: the first stage's noise at its switching point, and its slew."""
    lines = ["* reference buffer: noise at the switching point and slew", f".include {header}", f".include {netlist}",
             "Vdd vdd 0 {vdd}", "Vref ref_src 0 dc {vdd/2}", "Rref ref_src ref_in 50", "Cref ref_in 0 {0.5f*wire*cscale}",
             "Xrefbuf vdd 0 ref_in ref_p ref_n ref_clk refbuf",
             "Cw_p ref_p 0 {0.5f*wire*cscale}", "Cw_n ref_n 0 {0.5f*wire*cscale}", "Cw_clk ref_clk 0 {3f*cscale}", *QUIET_INPUT,
             ".control",
             f"dc vref 0 {vdd:g} 1m", f"meas dc trip when v(xrefbuf.a)={vdd / 2:g}", "alter vref dc = $&trip", "op",
             f"noise v(xrefbuf.a) vquiet {NOISE_FREQUENCIES}", "setplot noise1", "wrdata reference_n.txt onoise_spectrum", "setplot const",
             f"alter @vref[pulse] = [ 0 {vdd:g} 0.2n 50p 50p 1n 4n ]",
             "tran 0.5p 0.6n 0 0.5p", "let slope = deriv(v(xrefbuf.a))",
             f"meas tran slew find slope when v(xrefbuf.a)={vdd / 2:g} fall=1",
             "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def spectrum(path):
    frequency, (values,) = spice.wrdata(path, 1)
    if not numpy.all(numpy.isfinite(values)) or numpy.any(values < 0):
        raise FitError(f"{path} holds noise that is not a finite positive number")
    return frequency, values ** 2


def noise_sources(header, netlist, folder, vdd, band, vctrl, period, pool):
    """ISF of every ring node with the noise of its own stage, the pump and bias on vctrl, and the reference buffer."""
    work = Path(folder)
    jobs = {"isf": lambda: isf(header, netlist, work, vdd, band, vctrl, period),
            "pump_noise": lambda: run(pump_noise_deck(header, netlist, vdd, vdd / 2), work, "pump_noise"),
            "reference_noise": lambda: run(reference_noise_deck(header, netlist, vdd), work, "reference_noise")}
    results = dict(zip(jobs, pool.map(lambda job: job(), jobs.values())))
    _, found = results["isf"]

    # Each stage's noise current into its held outputs at each kick's bias point, white and flicker parts
    nodes = {}
    for stage in RING_STAGES:
        name, _, outputs = stage
        cases = [(own, level) for own in outputs for level in found[own][2]]
        run(stage_noise_deck(header, netlist, band, vctrl, stage, cases), work, f"{name}_noise")
        parts = numpy.array([sources.white_and_flicker(*spectrum(work / f"{name}_n{index}.txt")) for index in range(len(cases))])
        for side, own in enumerate(outputs):
            chosen = slice(side * len(found[own][0]), (side + 1) * len(found[own][0]))
            nodes[own.split(".")[-1]] = {"phase": found[own][0].tolist(), "isf_s_per_c": found[own][1].tolist(),
                                         "white": parts[chosen, 0].tolist(), "flicker": parts[chosen, 1].tolist()}

    # Every node's ISF with its own noise
    kappa = sources.ring_kappa(nodes)
    flicker_dc = sources.ring_flicker(nodes)
    for node, value in nodes.items():
        log(f"  {node}: white {min(value['white']):.3g} to {max(value['white']):.3g} A^2/Hz, kappa share "
            f"{sources.ring_kappa({node: value}) ** 2 / kappa ** 2 * 100:.1f} %")
    log(f"ring: kappa {kappa:.4g} s^0.5 from {len(nodes)} nodes, flicker coefficient {flicker_dc:.4g} (estimate from the ISF and .noise)")

    # Pump and bias, and the reference buffer
    frequency, current = spectrum(work / "pump_n.txt")
    pump_white, pump_flicker = sources.white_and_flicker(frequency, current)
    frequency, voltage = spectrum(work / "reference_n.txt")
    values = spice.measures(results["reference_noise"])
    if "slew" not in values:
        raise FitError("reference_noise: no slew in the log")
    reference_jitter = sources.reference_jitter(frequency, voltage, values["slew"])
    log(f"pump on vctrl: white {pump_white:.3g} A^2/Hz, flicker {pump_flicker:.3g} A^2; "
        f"reference buffer jitter {reference_jitter * 1e15:.1f} fs rms (estimate)")
    return {"ring_kappa": kappa, "ring_flicker": flicker_dc, "ring_band": band, "ring_vctrl": vctrl, "ring_nodes": nodes,
            "pump_white": pump_white, "pump_flicker": pump_flicker, "reference_jitter": reference_jitter}


def lock_point(table, target, vdd):
    """Band nearest the target at vdd/2 and the vctrl that reaches it, from the fitted ring."""
    ring = Ring(table)
    band = nearest_band(ring, target, vdd)
    grid = numpy.linspace(0.15, vdd - 0.15, 281)
    vctrl = float(grid[numpy.argmin([abs(ring.frequency(band, v) - target) for v in grid])])
    return band, vctrl, ring.period(band, vctrl)


def core_scale(tables, band, vctrl, period, slowing):
    """Scale the ring tables in place to the select run's ring, which carries the select counter, the cycle counter's
    and output buffer's tap buffers and the detector as the core does; return the scale.

    The ramps' ring has a tap buffer on every tap and runs about 0.1 % slower at every corner. The select run's
    step limit is SELECT_STEP, so the table is first moved to that step with the step slowing.
    """
    share = SELECT_STEP / period
    table_period = 1 / (Ring(tables[0]).frequency(band, vctrl) * (1 + slowing * (share ** 2 - RAMP_STEP ** 2)))
    scale = table_period / period
    if not 0.97 < scale < 1.03:
        raise FitError(f"select: the ring runs {100 * (scale - 1):+.2f} % against the ramps at band {band}, {vctrl:.3f} V")
    for table in tables:
        table.frequency = (numpy.asarray(table.frequency) * scale).tolist()
    log(f"ring tables scaled by {scale:.5f} to the ring with the core's loads in the select run")
    return scale


def early_vctrl(table, band, vdd, n=16):
    """vctrl at which the ring's Nth edge comes SELECT_EARLY before the next reference edge."""
    ring = Ring(table)
    grid = numpy.linspace(0.15, vdd - 0.15, 561)
    return float(grid[numpy.argmin([abs(n * ring.period(band, v) - REF_PERIOD + SELECT_EARLY) for v in grid])])


# Block figures at a temperature end
def end_header(header, folder, temperature):
    """A copy of the corner's header in a folder of its own, with its .temp line set to the temperature."""
    try:
        return kit.header_at(header, folder, temperature)
    except spice.SimulationFailed as failure:
        raise FitError(str(failure)) from None


def spent_under(folder):
    """ngspice CPU (s) of every run whose log lies in the folder or below it."""
    prefix = str(Path(folder)) + os.sep
    return sum(seconds for log_path, seconds in spice.CPU_SECONDS.items() if log_path.startswith(prefix))


def fit_end(header, netlist, folder, vdd, cscale, temperature, pool):
    """The pump, C_ctrl, detector, pulse gains, leakage and vmon trips at another temperature, by the corner's
    own functions on a copy of its header."""
    work = Path(folder) / f"end_{round(temperature)}c"
    end = end_header(header, work, temperature)
    log(f"blocks at {temperature:g} C, in {work.name}")
    levels, up, down, c_ctrl = pump(end, netlist, work, vdd, pool)
    overlap, offset, near_window, far_window = detector(end, netlist, work, vdd)
    held = [(a + b) / 2 for a, b in zip(up[0], down[0])]
    (pulse_gain, far_gain, pulse_reach), _ = pulse_gains(end, netlist, work, vdd, cscale, c_ctrl, levels, held, half_step=False)
    _, leak = leakage(end, netlist, work, vdd)
    vlow_trip, vhigh_trip = vmon(end, netlist, work, vdd)
    cpu = spent_under(work)
    log(f"blocks at {temperature:g} C: {cpu / 60:.2f} minutes of ngspice CPU")
    return dict(temperature=float(temperature), pump_up=up, pump_down=down, c_ctrl=c_ctrl, offset=offset, overlap=overlap,
                near_window=near_window, far_window=far_window, pulse_gain=pulse_gain, far_gain=far_gain,
                pulse_reach=pulse_reach, leakage=leak, vlow_trip=vlow_trip, vhigh_trip=vhigh_trip), cpu


def fit_corner(corner, folder, header=None, netlist=None, temperatures=None):
    """Run the block decks of one corner and return the fitted parameters."""
    folder = Path(folder)
    header, netlist = signoff_or_local(corner, folder, header, netlist)
    vdd, temperature, cscale = corner_values(corner, header)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    log(f"fit at {corner}: vdd {vdd:g} V, {temperature:g} C, cells from {netlist.name}")
    others = [float(other) for other in temperatures or () if float(other) != temperature]
    if temperatures and len(others) < len(temperatures):
        log(f"fit at {corner}: {temperature:g} C is the corner's own temperature, so it is fitted once")
    with ThreadPoolExecutor(PARALLEL) as pool:
        ring_job = pool.submit(lock_table, header, netlist, folder, vdd, temperature)
        pump_levels, up, down, c_ctrl = pump(header, netlist, folder, vdd, pool)
        overlap, offset, near_window, far_window = detector(header, netlist, folder, vdd)
        held = [(a + b) / 2 for a, b in zip(up[0], down[0])]
        (pulse_gain, far_gain, pulse_reach), half_step = pulse_gains(header, netlist, folder, vdd, cscale, c_ctrl, pump_levels, held)
        leak_levels, leak = leakage(header, netlist, folder, vdd)
        vlow_trip, vhigh_trip = vmon(header, netlist, folder, vdd)
        text = run(vpre_deck(header, netlist), folder, "vpre")
        vpre = spice.measures(text).get("vpre_level")
        if vpre is None:
            raise FitError("vpre: no level in the log")

        # Fit the blocks again at each other temperature while the corner's ring runs
        ends, end_cpu = [], {}
        for other in others:
            end, end_cpu[other] = fit_end(header, netlist, folder, vdd, cscale, other, pool)
            ends.append(end)
        tables = [ring_job.result()]
        band, vctrl, period = lock_point(tables[0], 16 / REF_PERIOD, vdd)
        select_job = pool.submit(select_timing, header, netlist, folder, vdd, band, early_vctrl(tables[0], band, vdd))
        slowing = step_slowing(header, netlist, folder, vdd, band, vctrl, period)
        for other in others:
            tables.append(ring_table(header, netlist, folder, vdd, other, RING_BANDS_OTHER, f"ring_{round(other)}c", other=other))
            names = [f"ring_{round(other)}c_probe", *(f"ring_{round(other)}c_b{code}" for code in RING_BANDS_OTHER)]
            ring_cpu = sum(cpu_of(folder, name) for name in names)
            end_cpu[other] += ring_cpu
            log(f"temperature end {other:g} C: {end_cpu[other] / 60:.2f} minutes of ngspice CPU, "
                f"{ring_cpu / 60:.2f} of them for the ring")
        noise = noise_sources(header, netlist, folder, vdd, band, vctrl, period, pool)
        select_skew, release, injection_lead, release_lead, select_period, cal_charge = select_job.result()
        scale = core_scale(tables, band, early_vctrl(tables[0], band, vdd), select_period, slowing)
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = used.ru_utime + used.ru_stime - before.ru_utime - before.ru_stime
    log(f"fit at {corner}: {cpu / 60:.2f} minutes of ngspice CPU")
    return Parameters(corner=corner, vdd=vdd, temperature=temperature, rings=tables,
                      pump_trims=list(PUMP_TRIMS), pump_vctrl=pump_levels, pump_up=up, pump_down=down, c_ctrl=c_ctrl,
                      leakage_vctrl=leak_levels, leakage=leak, overlap=overlap, offset=offset,
                      near_window=near_window, far_window=far_window, vpre=vpre, vlow_trip=vlow_trip, vhigh_trip=vhigh_trip,
                      select_skew=select_skew, release=release, injection_lead=injection_lead, release_lead=release_lead, ring_step=RAMP_STEP, step_slowing=slowing,
                      reference_jitter=noise["reference_jitter"], ring_kappa=noise["ring_kappa"], pulse_gain=pulse_gain, far_gain=far_gain, pulse_reach=pulse_reach, noise=noise,
                      ends=ends, cal_charge=cal_charge, source=f"fitted at {corner} from schematic netlists",
                      runs={"cpu_s": cpu, "ring_scale": scale, "end_cpu_s": {f"{other:g}": seconds for other, seconds in end_cpu.items()},
                            "pulse_half_step": dict(zip(("step", "vctrl", "pulse_gain", "far_gain", "pulse_reach"),
                                                        (PULSE_STEPS[1], pump_levels[1], *half_step)))})


if __name__ == "__main__":
    name = sys.argv[1] if len(sys.argv) > 1 else "tt"
    try:
        parameters = fit_corner(name, kit.ROOT / "build" / "fit" / name)
    except (spice.SimulationFailed, measure.MeasurementFailed, FitError) as failure:
        print(f"fit failed: {failure}")
        sys.exit(1)
    path = kit.ROOT / "build" / "fit" / name / "parameters.json"
    parameters.save(path)
    print(f"parameters written to {path}")
