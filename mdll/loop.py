"""Closed-loop runs of the core"""

import dataclasses
import math
import re
from pathlib import Path

import numpy

from mdll import kit, measure, spice

ROOT = Path(__file__).resolve().parent.parent
REF_PERIOD = 4e-9
REF_EDGE = 50e-12
FIRST_EDGE = 1e-9
ALIGN_PERIOD = 1
C_CTRL = 1e-12
G_TARGET = 0.09
PUMP_BASE = 6e-6
PUMP_STEP = 2e-6
# Step limit of the loop runs, in steps a ring cycle. Runs of the kit's model itself stopped at 3.3 ps and more,
# because ngspice retries a rejected step from an iterate that ran off; the bounded model holds such an iterate.
STEPS_PER_CYCLE = 50
# A run that still stops in "timestep too small" is run again with a charge tolerance of 3e-17 C for the step
# control. The default, 1e-14 C, is about a thousand times the charge of a 1-fin device, so the step is never
# shortened on the fastest nodes.
FINE_CHARGE = 3e-17
# The supply and the codes rise from 0 over SUPPLY_RAMP, as at power-up, and reach their levels long before the
# first reference edge
SUPPLY_RAMP = 100e-12
# Logic outputs from sources: their delay after a reference source edge, as refbuf and a flip-flop, and their edge.
# The logic's reset is released before the first reference edge.
LOGIC_DELAY = 100e-12
LOGIC_EDGE = 20e-12
LOGIC_RESET = 0.5e-9
LOGIC_CELLS = ["DFFASRHQNx1_ASAP7_75t_L", "NOR2x1_ASAP7_75t_L", "INVx1_ASAP7_75t_L"]
# Frequency step of one band code, near enough at every corner to start a search from a band found at another vctrl
BAND_STEP = 0.05
CELLS = ["refbuf", "injmux", "delay_cell", "d2s", "band_bank", "tspc_dff", "pfd", "cp", "bias", "vmon", "outbuf"]
LEVELS = ["spice/ring.spice", "spice/sel_counter.spice", "spice/cycle_counter.spice", "spice/pfd_inputs.spice",
          "spice/core.spice"]
# The detector's ring replica on out_n/out_p, for decks of the ring without the core
RING_REPLICA = ["Xreplica vdd 0 out_n out_p 0 vdd 0 vdd replica_p replica_n injmux",
                "Xreplica_bank 0 replica_p replica_n b0 b1 b2 b3 b4 b5 band_bank",
                "Cw_replica_p replica_p 0 {0.5f*wire*cscale}", "Cw_replica_n replica_n 0 {0.5f*wire*cscale}"]
PROBES = ["xcore.ref_p", "xcore.ref_n", "xcore.out_p", "xcore.out_n", "xcore.msel", "xcore.sel", "clk_out", "ref_clk",
          "xcore.vctrl", "xcore.ref_d", "xcore.fb_d", "xcore.up", "xcore.dn", "pfd_en", "align"]


@dataclasses.dataclass
class Run:
    name: str
    n: int
    band: int
    trim: int
    vctrl: float
    periods: int
    inject: bool = True
    ref_stop: str = ""
    stop_after: int = 0

    @property
    def ring_period(self):
        return REF_PERIOD / self.n

    @property
    def step(self):
        return self.ring_period / STEPS_PER_CYCLE


def n_code(n):
    """Select-counter code (n1, n0) for N = 12 + 2 (2 n1 + n0)."""
    if n not in (12, 14, 16, 18):
        raise ValueError(f"N is 12, 14, 16 or 18, not {n}")
    code = (n - 12) // 2
    return code >> 1, code & 1


def trim_code(kvco, f_out, cscale=1.0):
    """Pump trim that gives the target loop gain for a measured oscillator gain; Icp = 6 uA + 2 uA x code."""
    current = G_TARGET * C_CTRL * cscale * f_out * (1 / REF_PERIOD) / kvco
    return int(min(15, max(0, round((current - PUMP_BASE) / PUMP_STEP))))


def reference_pwl(run, vdd):
    """Reference from its source: 50 ps edges, high for the first half of each period, stopping where the run says."""
    points, level = [(0.0, 0.0)], 0.0
    periods = ALIGN_PERIOD + 1 + run.periods
    for period in range(periods + 1):
        rise = FIRST_EDGE + period * REF_PERIOD
        stopped = run.ref_stop and period > ALIGN_PERIOD + run.stop_after
        if stopped and run.ref_stop == "low":
            break
        points += [(rise, 0.0), (rise + REF_EDGE, vdd)]
        if stopped and run.ref_stop == "high":
            break
        fall = rise + REF_PERIOD / 2
        points += [(fall, vdd), (fall + REF_EDGE, 0.0)]
    return " ".join(f"{time:.6e} {value:.4f}" for time, value in points)


def stop_time(run):
    return FIRST_EDGE + (ALIGN_PERIOD + 1 + run.periods) * REF_PERIOD + 0.2e-9


def level_points(changes, level=0):
    """PWL text of a logic level that rises with the supply to level, then follows (time, 0 or 1) changes."""
    points = ["0 0", f"{SUPPLY_RAMP:.1e} {{{level}*vdd}}"]
    for time, value in changes:
        points += [f"{time:.6e} {{{level}*vdd}}", f"{time + LOGIC_EDGE:.6e} {{{value}*vdd}}"]
        level = value
    return " ".join(points)


def align_times():
    """Source times of the align step: inj_en after edge k, align after the falling edge that follows, and the compare
    flip-flop's input between edge k and edge k + 1, on which the flip-flop raises pfd_en."""
    edge = FIRST_EDGE + ALIGN_PERIOD * REF_PERIOD
    return {"inject": edge + LOGIC_DELAY, "align": edge + REF_PERIOD / 2 + LOGIC_DELAY, "compare_d": edge + REF_PERIOD / 4}


def source(name, changes, level=0):
    """A logic level from a source through 1 kohm, as level_points gives it."""
    return [f"V{name} {name}_source 0 PWL({level_points(changes, level)})", f"R{name} {name}_source {name} 1k"]


def logic_lines(run):
    """inj_en, align and pfd_en as the logic drives them.

    The sequencer raises inject on reference edge k and compare on edge k + 1, the edge that ends align and restarts
    the ring, so pfd_en follows ref_clk by a flip-flop's clock-to-output and the AND with restart_n. That path is
    built from the kit's cells on the core's ref_clk, from their schematics as the project's leaves are simulated:
    with the extracted cells a run at ss took 2.5 times the CPU a period. inj_en and the start of align meet no
    edge that the detector or the select counter takes, so sources stand in for their flip-flops, LOGIC_DELAY after
    the source's edge.
    """
    if not run.inject:
        return [line for name in ("inj_en", "align", "pfd_en") for line in source(name, [])]
    times = align_times()
    lines = source("inj_en", [(times["inject"], 1)]) + source("align_fall_n", [(times["align"], 0)], 1)
    lines += source("compare_d", [(times["compare_d"], 1)]) + source("logic_rst_n", [(LOGIC_RESET, 1)])
    lines += ["Xcompare ref_clk compare_d compare_n logic_rst_n vdd vdd 0 DFFASRHQNx1_ASAP7_75t_L",
              "Xpfd_en compare_n 0 vdd 0 pfd_en NOR2x1_ASAP7_75t_L",
              "Xcompare_q compare_n vdd 0 compare INVx1_ASAP7_75t_L",
              "Xalign align_fall_n compare vdd 0 align NOR2x1_ASAP7_75t_L",
              "Cw_compare_n compare_n 0 {0.15f*wire*cscale}", "Cw_compare compare 0 {0.15f*wire*cscale}",
              "Cw_pfd_en pfd_en 0 {0.5f*wire*cscale}", "Cw_align align 0 {0.5f*wire*cscale}"]
    return lines + ["", *[kit.schematic_cell(name) for name in LOGIC_CELLS]]


def deck(run, header, netlist, levels, vdd, max_step=None, charge=None):
    """One closed-loop run: the align step on edge k = ALIGN_PERIOD, the restart on the next edge, injection and the
    detector from then on."""
    n1, n0 = n_code(run.n)
    bands = [(run.band >> bit) & 1 for bit in range(6)]
    trims = [(run.trim >> bit) & 1 for bit in range(4)]
    static = {"rst_n": 1, "n0": n0, "n1": n1, "cnt_en": 0, "cnt_rst_n": 0, "pre": 0, "bias_en": 1, "cal_up": 0, "cal_dn": 0}
    static |= {f"b{bit}": value for bit, value in enumerate(bands)} | {f"t{bit}": value for bit, value in enumerate(trims)}
    lines = [f"* loop run {run.name}", f'.include "{header}"', f'.include "{netlist}"']
    lines += [f'.include "{level}"' for level in levels]
    lines += ["", "* Supply and reference", f"Vdd vdd 0 PWL(0 0 {SUPPLY_RAMP:.1e} {{vdd}})",
              f"Vref ref_source 0 PWL({reference_pwl(run, vdd)})",
              "Rref ref_source ref_in 50", "Cref ref_in 0 {0.5f*wire*cscale}"]

    # Drive the codes through a source resistance
    lines += ["", "* Codes"]
    for name, value in static.items():
        lines += source(name, [], value)
    lines += ["", "* Modes from the logic", *logic_lines(run)]

    # Core and load
    ports = ["vdd", "0", "ref_in", "rst_n", "n0", "n1", *[f"b{bit}" for bit in range(6)], *[f"t{bit}" for bit in range(4)],
             "inj_en", "align", "pfd_en", "cal_up", "cal_dn", "cnt_en", "cnt_rst_n", "pre", "bias_en", "ref_clk", "div", "near", "far",
             "vlow", "vhigh", *[f"count{bit}" for bit in range(10)], "clk_out"]
    lines += ["", "* Core", "Xcore " + " ".join(ports) + " core", "Cload clk_out 0 20f"]
    lines += [f".ic v(xcore.vctrl)={run.vctrl:.5f} v(xcore.tap1)=0"]

    # Start from rest: the operating point of the whole core does not converge at ff
    lines += [".options method=trap", ".options klu", ".option rshunt=1e10"] + ([f".options chgtol={charge:g}"] if charge else [])
    lines += [f".tran 1p {stop_time(run):.6e} 0 {max_step or run.step:.4e} uic"]
    lines += [".save " + " ".join(f"v({probe})" for probe in PROBES) + " i(vdd)", ".end"]
    return "\n".join(lines) + "\n"


def simulate(run, header, netlist, levels, vdd, folder, nice=0):
    """Run one deck and return its waveforms, the CPU seconds of its runs and its step limit.

    A run that stops in "timestep too small" is run again at the fine charge tolerance, and its CPU counts both.
    """
    folder = Path(folder) / run.name
    folder.mkdir(parents=True, exist_ok=True)
    kit.spiceinit(folder)
    try:
        spice.run(deck(run, header, netlist, levels, vdd), folder, "run", raw=True, nice=nice)
        return spice.read_raw(folder / "run.raw"), spice.CPU_SECONDS[str(folder / "run.log")], run.step
    except spice.SimulationFailed:
        if "timestep too small" not in (folder / "run.log").read_text(errors="replace").lower():
            raise
    spent = spice.CPU_SECONDS[str(folder / "run.log")]
    print(f"{run.name}: timestep too small, run again with a charge tolerance of {FINE_CHARGE:g} C", flush=True)
    spice.run(deck(run, header, netlist, levels, vdd, charge=FINE_CHARGE), folder, "run_fine", raw=True, nice=nice)
    return spice.read_raw(folder / "run_fine.raw"), spent + spice.CPU_SECONDS[str(folder / "run_fine.log")], run.step


def edges(waves, name, vdd, edge="rise"):
    return measure.crossings(waves["time"], waves[f"v({name})"], vdd / 2, edge)


def after_restart(run, values, delay=0.0):
    """Values from the restart edge on (later by delay): the align step releases the ring on the third reference edge."""
    start = FIRST_EDGE + (ALIGN_PERIOD + 1) * REF_PERIOD - run.ring_period + delay
    return values[values > start]


def ring_errors(run, waves, vdd):
    """Ring edge inside each select window against the reference edge, as the detector compares them (fb_d and
    ref_d behind the replicas of the mux), one value a period.

    The pair at the mux inputs (out_n against ref_p) has unlike edges and reads about 6 ps off the detector's zero,
    an offset that the model does not hold. Windows from the restart on count, the forced window of the align step
    itself excepted. Each window is widened by a quarter ring period on either side, because at ss the ring edge
    lands just before sel opens; the widened window is still shorter than a ring period, so it holds one ring edge.
    """
    reference = after_restart(run, edges(waves, "xcore.ref_d", vdd))
    rises = after_restart(run, edges(waves, "xcore.sel", vdd), REF_PERIOD / 2)
    falls = after_restart(run, edges(waves, "xcore.sel", vdd, "fall"), REF_PERIOD / 2)
    widen = run.ring_period / 4
    errors = measure.window_errors(reference, edges(waves, "xcore.fb_d", vdd), rises - widen, falls + widen)
    return rises[: len(errors)], errors


def corner_files(corner, folder):
    """Corner header and the leaf netlists in one file, as the loop bench takes them, for runs outside signoff."""
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.spice"
    header.write_text(kit.header(corner))
    parts = []
    for name in CELLS:
        path = ROOT / "build" / "netlists" / f"{name}.spice"
        if not path.exists():
            raise spice.SimulationFailed(f"{path} is missing; run make netlists")
        parts.append(path.read_text())
    netlist = folder / "cells.spice"
    netlist.write_text("\n".join(parts))
    return header, netlist


def idle_cycle_counter(text):
    """The cycle counter as a loop run holds it, from the text of spice/cycle_counter.spice.

    With cnt_en low the gated clock stays low and the ten count bits hold still, so they are left out with their
    wire and their outputs tied low; the tap buffer, the clear, the enable retime and the clock gate stay, and so
    does the counter's load on tap3. The bits' own draw is left out of the loop's power: 0.372 mW at tt without
    them against 0.427 mW with them in the CI run of 2026-12-21, so about 0.055 mW.
    """
    lines, bits, wires, inside = [], 0, 0, False
    for line in text.splitlines():
        words = line.split()
        if words[:2] == [".subckt", "cycle_counter"]:
            inside = True
        elif inside and re.match(r"(?i)^xb\d\s", line):
            bits += 1
            continue
        elif inside and re.match(r"(?i)^cw\d+\s+a\d\s", line):
            wires += 1
            continue
        elif inside and line.strip() == "* Ripple count":
            line = "* Ripple count left out: it holds still while cnt_en is low"
        elif inside and words[:1] == [".ends"]:
            lines += [f"Rtie{bit} count{bit} 0 1meg" for bit in range(10)]
            inside = False
        lines.append(line)
    if (bits, wires) != (10, 10):
        raise ValueError(f"the cycle counter has {bits} count bits and {wires} of their wires, not 10 and 10")
    return "\n".join(lines) + "\n"


def ring_deck(band, vctrl, header, netlist, ring, stop=3e-9):
    """The ring alone, free-running with the mux in its loop, every tap loaded by one tap buffer.

    out_n and out_p carry the ring replica of the multiplexer, its outputs on the band bank. The replica's d2s stage
    sits behind it and is left out.
    """
    lines = ["* free-running ring", f'.include "{header}"', f'.include "{netlist}"', f'.include "{ring}"', "",
             "* Tap buffer, the first stage of every block that takes a ring node",
             ".subckt tap_load vdd in", "Nn out in 0 0 nmos_lvt l=20n nfin=2 asej=9.18e-16 adej=9.18e-16 psej=68n pdej=68n", "Np out in vdd vdd pmos_lvt l=20n nfin=2 asej=9.18e-16 adej=9.18e-16 psej=68n pdej=68n",
             "Cw out 0 {0.5f*wire*cscale}", ".ends", "",
             "Vdd vdd 0 {vdd}", f"Vctrl vctrl 0 {vctrl:.5f}", "Vrefp ref_p 0 0", "Vrefn ref_n 0 {vdd}",
             "Vmsel msel 0 0", "Vmselb mselb 0 {vdd}"]
    lines += [f"Vb{bit} b{bit} 0 {{{(band >> bit) & 1}*vdd}}" for bit in range(6)]
    lines += ["Xring vdd 0 vctrl ref_p ref_n msel mselb out_p out_n tap1 tap2 tap3 tap4 tap1b b0 b1 b2 b3 b4 b5 ring"]
    for node in ("tap1", "tap2", "tap3", "tap4", "tap1b"):
        lines += [f"Xload_{node} vdd {node} tap_load", f"Cw_{node} {node} 0 {{0.5f*wire*cscale}}"]
    lines += [*RING_REPLICA, "Cw_out_n out_n 0 {0.5f*wire*cscale}"]
    # The core gives out_p a wire under each of its two names, out_p and tap4, so the preset's lock point does too
    lines += ["Cw_out_p out_p 0 {0.5f*wire*cscale}"]
    lines += [".ic v(tap1)=0", ".options method=trap", f".tran 0.5p {stop:.4e} 0 1p", ".save v(tap4)", ".end"]
    return "\n".join(lines) + "\n"


def ring_frequency(band, vctrl, header, netlist, ring, vdd, folder):
    """Free-running frequency of one band at one control voltage, from the periods after the first nanosecond.

    A short run serves the fast bands; a slow band at ss makes too few edges in it, so it runs again for longer.
    """
    name = f"ring_b{band}_v{round(vctrl * 1000)}"
    for stop in (3e-9, 10e-9):
        spice.run(ring_deck(band, vctrl, header, netlist, ring, stop), folder, name, raw=True)
        waves = spice.read_raw(Path(folder) / f"{name}.raw")
        edges = measure.crossings(waves["time"], waves["v(tap4)"], vdd / 2, "rise")
        edges = edges[edges > 1e-9]
        if len(edges) >= 4:
            return (len(edges) - 1) / (edges[-1] - edges[0])
    raise measure.MeasurementFailed(f"{name}: the ring made {len(edges)} edges after 1 ns in a {stop * 1e9:g} ns run")


def lock_band(target, header, netlist, ring, vdd, folder, vctrl=None, near=None):
    """Band nearest the target at vctrl (vdd/2 if not given) and its frequency there.

    Without near the band code is bisected. With near, a band found at another vctrl, the search steps from it,
    because the band lies a few codes away and each code moves the frequency by about 5 %.
    """
    vctrl = vdd / 2 if vctrl is None else vctrl
    runs = {}

    def centre(band):
        if band not in runs:
            runs[band] = ring_frequency(band, vctrl, header, netlist, ring, vdd, folder)
        return runs[band]

    if near is None:
        low, high = 0, 63
        while high - low > 1:
            middle = (low + high) // 2
            if centre(middle) > target:
                low = middle
            else:
                high = middle
    else:
        # jump by the codes that 5 % a code gives, then step until the target lies between two neighbouring codes
        jump = round(math.log(target / centre(near)) / math.log(1 + BAND_STEP))
        low = high = min(63, max(0, near - jump))
        while centre(low) < target and low > 0:
            high, low = low, low - 1
        while centre(high) > target and high < 63:
            low, high = high, high + 1
    band = min((low, high), key=lambda code: abs(centre(code) - target))
    return band, centre(band)


def preset(target, header, netlist, ring, vdd, folder):
    """Band nearest the target at vdd/2, the control voltage that reaches it, and the oscillator gain there."""
    band, centre = lock_band(target, header, netlist, ring, vdd, folder)
    step = 0.05
    above = ring_frequency(band, vdd / 2 + step, header, netlist, ring, vdd, folder)
    below = ring_frequency(band, vdd / 2 - step, header, netlist, ring, vdd, folder)
    kvco = (above - below) / (2 * step)
    if kvco <= 0:
        raise measure.MeasurementFailed(f"band {band}: the frequency does not rise with vctrl ({kvco:.3g} Hz/V)")
    vlock = vdd / 2 + (target - centre) / kvco
    return band, vlock, kvco
