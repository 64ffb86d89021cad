"""Count window on transistors"""

import argparse
import json
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from mdll import kit, loop, measure, spice  # noqa: E402

N = 16
PERIODS = 64
TRIM = 3
BITS = 10
WRAP = 1 << BITS
TOLERANCE = 1.0
LEVELS = [ROOT / level for level in loop.LEVELS]

# Reference edges are numbered from the first at loop.FIRST_EDGE. The clear starts on edge CLEAR_EDGE, so the ring
# and the select counter have run for two periods before it.
CLEAR_EDGE = 2
# A count bit read between these shares of vdd is neither low nor high
LOW_LEVEL = 0.3
HIGH_LEVEL = 0.7
SAVED = ["cnt_en", "cnt_rst_n", "xcore.tap3", "xcore.xcycle.gck", "xcore.xcycle.enb"] + [f"count{bit}" for bit in range(BITS)]


class DeckError(RuntimeError):
    pass


# Timing of the window

def edge_time(index):
    return loop.FIRST_EDGE + index * loop.REF_PERIOD


def window_times(periods):
    """Source times of the clear, the enable's rise and fall, and the reference edge on which the count is read."""
    clear = edge_time(CLEAR_EDGE) + loop.LOGIC_DELAY
    start = edge_time(CLEAR_EDGE + 1) + loop.LOGIC_DELAY
    stop = edge_time(CLEAR_EDGE + 1 + periods) + loop.LOGIC_DELAY
    return {"clear": clear, "start": start, "stop": stop, "read_edge": edge_time(CLEAR_EDGE + 2 + periods)}


def run_for(band, vdd, periods):
    """A loop run without injection that reaches one reference period past the read."""
    simulated = CLEAR_EDGE + 3 + periods - loop.ALIGN_PERIOD - 1
    return loop.Run("window", N, band, TRIM, vdd / 2, simulated, inject=False)


# Deck

def replace_source(text, name, points):
    """Swap the PWL of one of the loop deck's code sources, keeping its source resistance."""
    pattern = re.compile(rf"(?m)^V{name} {name}_source 0 PWL\(.*\)$")
    if len(pattern.findall(text)) != 1:
        raise DeckError(f"the loop deck has no single source for {name}")
    return pattern.sub(lambda _: f"V{name} {name}_source 0 PWL({points})", text)


def deck(run, header, netlist, levels, vdd, periods, max_step=None, charge=None):
    """The loop deck of run with its counter driven through one window, pre high and the count bits saved."""
    text = loop.deck(run, header, netlist, levels, vdd, max_step, charge)
    times = window_times(periods)

    # Clear for one period, then count for the window
    text = replace_source(text, "cnt_rst_n", loop.level_points([(times["clear"], 0), (times["start"], 1)], 1))
    text = replace_source(text, "cnt_en", loop.level_points([(times["start"], 1), (times["stop"], 0)]))

    # Hold vctrl at vpre, as during band search
    text = replace_source(text, "pre", loop.level_points([], 1))

    if not text.endswith(".end\n"):
        raise DeckError("the loop deck does not end in .end")
    return text[: -len(".end\n")] + ".save " + " ".join(f"v({name})" for name in SAVED) + "\n.end\n"


def simulate(run, header, netlist, levels, vdd, periods, folder, max_step=None):
    """Run the deck; a run that stops in "timestep too small" is run again at the loop runs' fine charge tolerance."""
    folder.mkdir(parents=True, exist_ok=True)
    kit.spiceinit(folder)
    step = max_step or run.step
    try:
        spice.run(deck(run, header, netlist, levels, vdd, periods, step), folder, "run", raw=True)
        return spice.read_raw(folder / "run.raw"), spice.CPU_SECONDS[str(folder / "run.log")], step, folder / "run.sp"
    except spice.SimulationFailed:
        if "timestep too small" not in (folder / "run.log").read_text(errors="replace").lower():
            raise
    spent = spice.CPU_SECONDS[str(folder / "run.log")]
    print(f"timestep too small at a {step * 1e12:.2f} ps limit, run again with a charge tolerance of {loop.FINE_CHARGE:g} C", flush=True)
    spice.run(deck(run, header, netlist, levels, vdd, periods, step, loop.FINE_CHARGE), folder, "run_fine", raw=True)
    cpu = spent + spice.CPU_SECONDS[str(folder / "run_fine.log")]
    return spice.read_raw(folder / "run_fine.raw"), cpu, step, folder / "run_fine.sp"


def ring_at_step(band, vctrl, header, netlist, ring, vdd, folder, step):
    """The ring alone as loop.ring_frequency runs it, but with the window run's step limit in place of 1 ps."""
    text = loop.ring_deck(band, vctrl, header, netlist, ring, 10e-9)
    line = ".tran 0.5p 1.0000e-08 0 1p"
    if text.count(line) != 1:
        raise DeckError("the ring deck has no single transient line")
    name = f"ring_b{band}_step{step * 1e12:g}ps"
    spice.run(text.replace(line, f".tran 0.5p 1.0000e-08 0 {step:.4e}"), folder, name, raw=True)
    waves = spice.read_raw(Path(folder) / f"{name}.raw")
    edges = measure.crossings(waves["time"], vector(waves, "tap4"), vdd / 2, "rise")
    return measure.frequency(waves["time"], vector(waves, "tap4"), vdd / 2, skip=int(numpy.sum(edges <= 1e-9)))


# Measurements

def vector(waves, name):
    try:
        return waves[f"v({name})"]
    except KeyError:
        raise measure.MeasurementFailed(f"the run saved no v({name})") from None


def count_value(levels, vdd):
    """Count from the voltages of count0 to count9, least significant first."""
    levels = numpy.asarray(levels, dtype=float)
    if levels.shape != (BITS,):
        raise measure.MeasurementFailed(f"{levels.size} count bits, not {BITS}")
    if not numpy.all(numpy.isfinite(levels)):
        raise measure.MeasurementFailed("a count bit is not a number")
    middle = (levels > LOW_LEVEL * vdd) & (levels < HIGH_LEVEL * vdd)
    if numpy.any(middle):
        bit = int(numpy.argmax(middle))
        raise measure.MeasurementFailed(f"count{bit} reads {levels[bit]:.3f} V, neither low nor high")
    return int(sum(1 << bit for bit, level in enumerate(levels) if level >= HIGH_LEVEL * vdd))


def read_count(waves, time, vdd):
    """Count at one instant, from the saved count bits."""
    axis = waves["time"]
    if not axis[0] <= time <= axis[-1]:
        raise measure.MeasurementFailed(f"the run ends at {axis[-1] * 1e9:.3f} ns, before the read at {time * 1e9:.3f} ns")
    return count_value([numpy.interp(time, axis, vector(waves, f"count{bit}")) for bit in range(BITS)], vdd)


def expected_count(frequency, window):
    """What the counter shows after counting a ring at frequency for window seconds, before rounding."""
    if not numpy.isfinite(frequency) or frequency <= 0 or not window > 0:
        raise measure.MeasurementFailed(f"no expected count for {frequency} Hz over {window} s")
    return float(frequency * window % WRAP)


def difference(count, expected):
    """count - expected on the counter's circle, between -512 and 512."""
    if isinstance(count, bool) or not isinstance(count, (int, numpy.integer)) or not 0 <= count < WRAP:
        raise measure.MeasurementFailed(f"count {count!r} is not a {BITS}-bit value")
    return float((count - expected + WRAP / 2) % WRAP - WRAP / 2)


def first_after(edges, time, name):
    later = edges[edges > time]
    if not len(later):
        raise measure.MeasurementFailed(f"no {name} edge after {time * 1e9:.3f} ns")
    return float(later[0])


def figures(waves, vdd, periods, ring_frequency):
    """Count, expected count and the run's own view of the window."""
    half = vdd / 2
    axis = waves["time"]
    times = window_times(periods)
    window = periods * loop.REF_PERIOD

    # Read one reference period after the window, on ref_clk as the logic does, and again at the end
    read = first_after(measure.crossings(axis, vector(waves, "ref_clk"), half, "rise"), times["read_edge"], "ref_clk")
    count = read_count(waves, read, vdd)
    later = read_count(waves, axis[-1], vdd)
    expected = expected_count(ring_frequency, window)
    found = {"count": count, "count_at_end": later, "expected": round(expected, 3),
             "difference": round(difference(count, expected), 3), "read_ns": round(read * 1e9, 4)}

    # Check msel over the clear, the window and the read
    span = (axis >= times["clear"]) & (axis <= read)
    msel = vector(waves, "xcore.msel")[span]
    found["msel_max_mv"] = round(float(msel.max()) * 1e3, 2)
    sel = measure.crossings(axis[span], vector(waves, "xcore.sel")[span], half, "rise")
    found["sel_windows"] = len(sel)

    # Measure the ring and the gated clock between the enable's edges, for the diagnosis of a miss
    taps = measure.crossings(axis, vector(waves, "xcore.tap3"), half, "rise")
    inside = taps[(taps > times["start"]) & (taps < times["stop"])]
    if len(inside) < 3:
        raise measure.MeasurementFailed(f"{len(inside)} tap3 edges in the window")
    found["run_ghz"] = round(float((len(inside) - 1) / (inside[-1] - inside[0])) / 1e9, 6)
    found["ring_ghz"] = round(ring_frequency / 1e9, 6)
    gated = measure.crossings(axis, vector(waves, "xcore.xcycle.gck"), half, "rise")
    found["gated_edges"] = int(numpy.count_nonzero((gated > times["clear"]) & (gated <= read)))
    vctrl = vector(waves, "xcore.vctrl")[(axis >= times["start"]) & (axis <= times["stop"])]
    found["vctrl_mv"] = [round(float(value) * 1e3, 2) for value in (vctrl.min(), vctrl.mean(), vctrl.max())]
    return found


def judge(found, vdd):
    """Problems with the figures of one run, none if it met the limit."""
    problems = []
    for name in ("count", "count_at_end", "expected", "difference", "msel_max_mv"):
        if not isinstance(found.get(name), (int, float)) or isinstance(found.get(name), bool) or not numpy.isfinite(found[name]):
            return [f"no figure {name}"]
    if abs(found["difference"]) > TOLERANCE:
        problems.append(f"count {found['count']} against {found['expected']:.3f} expected, off by {found['difference']:+.3f}")
    if found["count_at_end"] != found["count"]:
        problems.append(f"count moved from {found['count']} to {found['count_at_end']} after the read")
    if found["msel_max_mv"] >= vdd / 2 * 1e3:
        problems.append(f"msel reached {found['msel_max_mv']:.1f} mV in the window")
    return problems


# Table of the corners

def load(path):
    """One corner's result, or a failed result that says why none could be read."""
    path = Path(path)
    try:
        result = json.loads(path.read_text())
    except (OSError, ValueError) as failure:
        return {"corner": path.parent.name, "failed": f"no result read from {path}: {failure.__class__.__name__}"}
    if not isinstance(result, dict) or "corner" not in result:
        return {"corner": path.parent.name, "failed": f"{path} holds no corner"}
    return result


def state(result):
    if result.get("failed"):
        return f"failed: {result['failed']}"
    problems = judge(result, result.get("vdd", 0.0))
    return "missed: " + "; ".join(problems) if problems else "met"


def row(result):
    def value(name, form="{}"):
        return form.format(result[name]) if name in result else ""

    run = result["corner"]
    if "deck" in result:
        run = (f"`{result['deck']}`, {result['corner']}, schematic, {result.get('step_ps', '?')} ps step limit, "
               f"commit {result.get('commit', 'unknown')}")
    cells = [result["corner"], value("band"), value("ring_ghz", "{:.4f}"), value("expected", "{:.2f}"), value("count"),
             value("difference", "{:+.2f}"), value("gated_edges"), value("run_ghz", "{:.4f}"), value("msel_max_mv", "{:.1f}"),
             value("cpu_min", "{:.1f}"), state(result), run]
    return "| " + " | ".join(str(cell) for cell in cells) + " |"


def table(results):
    lines = ["| Corner | Band | Ring alone (GHz) | Expected | Count | Difference | Gated clock edges | Ring in the run (GHz) "
             "| Highest msel (mV) | CPU (min) | State | Run |",
             "|---|---|---|---|---|---|---|---|---|---|---|---|"]
    return "\n".join(lines + [row(result) for result in results]) + "\n"


def write_table(page, results):
    """Replace the body of the page's Results section with the table."""
    page = Path(page)
    text = page.read_text()
    match = re.search(r"(?ms)^## Results\n(.*?)(?=^## |\Z)", text)
    if not match:
        raise DeckError(f"{page} has no Results section")
    body = "\n" + table(results) + "\n"
    page.write_text(text[: match.start(1)] + body + text[match.end(1):])


def tabulate(page, folders):
    results = [load(Path(folder) / "result.json") for folder in folders]
    write_table(page, results)
    for result in results:
        print(f"{result['corner']}: {state(result)}")
    return 0 if all(state(result) == "met" for result in results) else 1


# Run at one corner

def commit():
    found = subprocess.run(["git", "describe", "--always", "--dirty", "--abbrev=7"], cwd=ROOT, capture_output=True, text=True)
    return found.stdout.strip() or "unknown"


def prepare(corner, folder):
    """Corner header and leaf netlists, as the loop bench takes them."""
    return loop.corner_files(corner, folder)


def measure_corner(corner, folder, periods, max_step=None):
    entry = kit.corner(corner)
    vdd = entry["vdd"]
    result = {"corner": corner, "vdd": vdd, "periods": periods, "commit": commit()}
    header, netlist = prepare(corner, folder)
    levels = [str(level) for level in LEVELS]

    # Find the preset band for N = 16 and the ring alone at vdd/2
    preset = folder / "ring"
    preset.mkdir(parents=True, exist_ok=True)
    kit.spiceinit(preset)
    band, vlock, kvco = loop.preset(N / loop.REF_PERIOD, header, netlist, levels[0], vdd, preset)
    frequency = loop.ring_frequency(band, vdd / 2, header, netlist, levels[0], vdd, preset)
    result |= {"band": band, "vctrl": vdd / 2, "kvco_ghz_per_v": round(kvco / 1e9, 4)}
    print(f"{corner}: preset band {band}, ring alone {frequency / 1e9:.4f} GHz at {vdd / 2:.4f} V, "
          f"lock point {vlock:.4f} V, gain {kvco / 1e9:.3f} GHz/V", flush=True)

    # Run the window on the whole core
    run = run_for(band, vdd, periods)
    print(f"{corner}: running the core through a {periods}-period window, {loop.ALIGN_PERIOD + 1 + run.periods} reference periods",
          flush=True)
    waves, cpu, step, path = simulate(run, header, netlist, levels, vdd, periods, folder / "window", max_step)
    result |= {"deck": str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path),
               "step_ps": round(step * 1e12, 3), "cpu_min": round(cpu / 60, 2)}
    print(f"{corner}: {cpu / 60:.1f} minutes of CPU at a {step * 1e12:.2f} ps step limit", flush=True)
    result |= figures(waves, vdd, periods, frequency)

    # Run the ring alone at the run's step limit, which sets part of the ring's frequency in the run
    result["ring_step_ghz"] = round(ring_at_step(band, vdd / 2, header, netlist, levels[0], vdd, preset, step) / 1e9, 6)
    return result


def main():
    parser = argparse.ArgumentParser(description="One count window of the whole core on transistors, injection off")
    parser.add_argument("--corner", default="tt", choices=("tt", "ss", "ff"))
    parser.add_argument("--periods", type=int, default=PERIODS, help="reference periods in the window")
    parser.add_argument("--out", help="run folder, build/count_window/CORNER unless given")
    parser.add_argument("--step", type=float, help="largest time step in ps; the loop runs' 50 steps a ring cycle unless given")
    parser.add_argument("--table", nargs="+", metavar=("PAGE", "FOLDER"), help="write the results of these run folders into PAGE")
    args = parser.parse_args()
    if args.table:
        if len(args.table) < 2:
            parser.error("--table takes a page and at least one run folder")
        return tabulate(args.table[0], args.table[1:])

    folder = Path(args.out or ROOT / "build" / "count_window" / args.corner).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "result.json").unlink(missing_ok=True)
    try:
        result = measure_corner(args.corner, folder, args.periods, args.step and args.step * 1e-12)
    except (spice.SimulationFailed, measure.MeasurementFailed, DeckError) as failure:
        result = {"corner": args.corner, "periods": args.periods, "commit": commit(), "failed": str(failure)}
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    result["cpu_all_min"] = round((used.ru_utime + used.ru_stime) / 60, 2)
    (folder / "result.json").write_text(json.dumps(result, indent=1) + "\n")

    for name, value in result.items():
        print(f"{name} = {value}")
    verdict = state(result)
    print(f"count window at {args.corner}: {verdict}")
    return 0 if verdict == "met" else 1


if __name__ == "__main__":
    sys.exit(main())
