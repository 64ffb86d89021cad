"""Select rows of the loop bench"""

import argparse
import json
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import loop as bench  # noqa: E402
from mdll import kit, loop, measure, spice  # noqa: E402

RUNS = ["short12", "short18", "stop_low", "stop_high"]


def prepare(corner, folder, select=None):
    """Corner header, leaf netlist and the levels with the cycle counter held idle, as the loop bench runs them.

    select replaces spice/sel_counter.spice, to try a select counter without touching the project's own.
    """
    header, netlist = loop.corner_files(corner, folder)
    idle = folder / "cycle_counter_idle.spice"
    idle.write_text(loop.idle_cycle_counter((ROOT / "spice" / "cycle_counter.spice").read_text()))
    levels = [str(idle if Path(level).name == "cycle_counter.spice" else ROOT / level) for level in loop.LEVELS]
    if select:
        levels = [str(Path(select).resolve()) if Path(level).name == "sel_counter.spice" else level for level in levels]
    return header, netlist, levels


def edge_report(run, waves, vdd):
    """Every msel edge after the restart with its distance to the input transitions before and after it."""
    select_rise = bench.after_restart(run, bench.edges(waves, "xcore.msel", vdd, "rise"))
    select_fall = bench.after_restart(run, bench.edges(waves, "xcore.msel", vdd, "fall"))
    inputs = numpy.sort(numpy.concatenate([bench.edges(waves, name, vdd, "both")
                                           for name in ("xcore.out_p", "xcore.out_n", "xcore.ref_p", "xcore.ref_n")]))
    rows = []
    for kind, times in (("rise", select_rise), ("fall", select_fall)):
        for time in times:
            index = numpy.searchsorted(inputs, time)
            before = time - inputs[index - 1] if index > 0 else numpy.inf
            after = inputs[index] - time if index < len(inputs) else numpy.inf
            rows.append((time, kind, before / run.ring_period, after / run.ring_period))
    return sorted(rows)


def main():
    parser = argparse.ArgumentParser(description="Loop runs for the select margin and the reference loss")
    parser.add_argument("runs", nargs="*", default=RUNS)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--out", default=str(ROOT / "build" / "loop_select"))
    parser.add_argument("--parallel", type=int, default=3)
    parser.add_argument("--select", help="select counter deck in place of spice/sel_counter.spice")
    parser.add_argument("--probe", nargs="*", default=[], help="more nodes to save, as xcore.xsel.xsel.q")
    args = parser.parse_args()
    loop.PROBES += [probe for probe in args.probe if probe not in loop.PROBES]
    folder = Path(args.out).resolve() / args.corner
    vdd = kit.corner(args.corner)["vdd"]
    cscale = kit.corner(args.corner)["params"]["cscale"]
    header, netlist, levels = prepare(args.corner, folder, args.select)
    for name in ["preset"] + args.runs:
        (folder / name).mkdir(parents=True, exist_ok=True)
        kit.spiceinit(folder / name)

    # Preset band, lock point and trim for each N
    presets = {}
    for n in (16, 12, 18):
        target = n / loop.REF_PERIOD
        band, vlock, kvco = loop.preset(target, header, netlist, levels[0], vdd, folder / "preset")
        presets[n] = (band, vlock, loop.trim_code(kvco, target, cscale))
        print(f"preset N {n}: band {band}, lock point {vlock:.4f} V, trim {presets[n][2]}", flush=True)

    # Runs as the loop bench makes them
    band, vlock, trim = presets[16]
    every = {f"short{n}": loop.Run(f"short{n}", n, presets[n][0], presets[n][2], presets[n][1], 10) for n in (12, 18)}
    every |= {f"stop_{level}": loop.Run(f"stop_{level}", 16, band, trim, vlock, 10, ref_stop=level, stop_after=5)
              for level in ("low", "high")}
    runs = [every[name] for name in args.runs]

    def simulate(run):
        print(f"running {run.name}", flush=True)
        try:
            waves, cpu, step = loop.simulate(run, header, netlist, levels, vdd, folder)
        except spice.SimulationFailed as failure:
            print(f"{run.name}: FAILED {failure}", flush=True)
            return failure
        print(f"{run.name}: {cpu / 60:.1f} minutes of CPU at a {step * 1e12:.2f} ps step limit", flush=True)
        return waves, cpu, step

    with ThreadPoolExecutor(args.parallel) as pool:
        results = dict(zip((run.name for run in runs), pool.map(simulate, runs)))

    # Figures of each run that ran
    figures = {}
    for run in runs:
        if isinstance(results[run.name], Exception):
            figures[run.name] = {"failed": str(results[run.name])}
            continue
        waves, cpu, step = results[run.name]
        entry = {"cpu_min": round(cpu / 60, 2), "step_ps": round(step * 1e12, 2)}
        if run.ref_stop:
            stopped = loop.FIRST_EDGE + (loop.ALIGN_PERIOD + 1 + run.stop_after) * loop.REF_PERIOD
            output = bench.edges(waves, "clk_out", vdd)
            entry["stalled"] = bool(measure.stall(output, run.ring_period, start=stopped, stop=waves["time"][-1]))
            after = output[output > stopped - run.ring_period]
            entry["longest_gap_periods"] = float(numpy.max(numpy.diff(after)) / run.ring_period)
            rises = bench.edges(waves, "xcore.msel", vdd, "rise")
            falls = bench.edges(waves, "xcore.msel", vdd, "fall")
            late = [(rise, falls[falls > rise][0]) for rise in rises if rise > stopped and numpy.any(falls > rise)]
            entry["msel_high_periods"] = [round(float((fall - rise) / run.ring_period), 3) for rise, fall in late]
        else:
            entry["sel_margin_pct"] = float(bench.margin(run, waves, vdd))
            entry["count_errors"] = int(bench.miscounts(run, waves, vdd))
            rows = edge_report(run, waves, vdd)
            entry["edges"] = [f"{time * 1e9:.3f} ns {kind}: {before * 100:.1f} % after, {after * 100:.1f} % before"
                              for time, kind, before, after in rows]
        figures[run.name] = entry
        print(f"{run.name}: " + json.dumps({key: value for key, value in entry.items() if key != "edges"}), flush=True)
    (folder / "figures.json").write_text(json.dumps(figures, indent=1))


if __name__ == "__main__":
    main()
