"""Closed-loop bench on transistors"""

import os
import resource
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

# This folder comes first on sys.path when a bench runs as a script, and its model.py would hide the model package
sys.path[:] = [entry for entry in sys.path if Path(entry or ".").resolve() != Path(__file__).resolve().parent]

import numpy

from mdll import loop, measure, spice
from mdll.loop import after_restart, edges, ring_errors
from model import cache, compare
from model.parameters import FitError

SETTLED = 20
TOLERANCE = 2e-12
# Runs at a time; MDLL_LOOP_PARALLEL lowers it on a shared machine
PARALLEL = int(os.environ.get("MDLL_LOOP_PARALLEL", "3"))
START_OFFSET = 0.01

# Run lengths in reference periods after the restart. The main run left the 2 ps band by period 27 at the
# slowest corner (ff) in the CI run of 3ba2cba, so 50 periods hold the 20 settled ones with three to spare,
# in which the remaining error falls by (1 - g)^3, about 0.6 at g = 0.14.
MAIN_PERIODS = 50
# The N = 12 and 18 runs start at their lock points. At ss, N = 18 their select margin was still falling at the
# ninth period of a ten-period run, so they keep ten periods.
SHORT_PERIODS = 10
# The reference stops two periods after the restart, once the detector has compared, and the run goes on for five
# periods more. The logic's watchdog clears inj_en and pfd_en about four periods after the last reference edge
# (two for its synchronizer, two silent), and the deck holds them on throughout.
STOP_AFTER = 2
# Node of the spur and the settled error: the output buffer's input (tap4), see locked_run
OUTPUT = "xcore.out_p"
STOP_PERIODS = STOP_AFTER + 5


def margin(run, waves, vdd, start=None):
    """Least distance of a select edge from a transition at either mux input, in percent of the ring period.

    Only edges after start count (default: the restart). The main run starts 10 mV off its lock point,
    where the ring edge lies beyond the window for dozens of periods, so it is judged once settled.
    """
    select = after_restart(run, edges(waves, "xcore.msel", vdd, "both"))
    if start is not None:
        select = select[select > start]
    inputs = numpy.concatenate([edges(waves, name, vdd, "both") for name in ("xcore.out_p", "xcore.out_n", "xcore.ref_p", "xcore.ref_n")])
    return measure.sel_margin(select, after_restart(run, inputs), run.ring_period)


def held(run, waves, vdd):
    """up and dn pulses from the restart on that outlast a ring period. A select window is half a ring period wide,
    so such a pulse is a comparison that no window ended, a latch set by an edge that the window did not bracket."""
    start = after_restart(run, waves["time"])[0]
    return sum(measure.held_pulses(waves["time"], waves[f"v(xcore.{name})"], vdd / 2, run.ring_period, start)
               for name in ("up", "dn"))


def miscounts(run, waves, vdd):
    reference = after_restart(run, edges(waves, "xcore.ref_p", vdd))
    return measure.count_errors(reference, edges(waves, "clk_out", vdd), run.n)


def plot(path, run, waves, reference, errors):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as pyplot

    figure, (top, bottom) = pyplot.subplots(2, 1, sharex=True, figsize=(6.4, 4.8))
    top.plot(waves["time"] * 1e9, waves["v(xcore.vctrl)"] * 1e3)
    top.set_ylabel("vctrl (mV)")
    bottom.plot(reference * 1e9, numpy.asarray(errors) * 1e12, ".-")
    bottom.set_ylabel("ring edge - reference (ps)")
    bottom.set_xlabel("time (ns)")
    top.set_title(f"Lock transient, N = {run.n}, band {run.band}, trim {run.trim} (transistors)")
    figure.tight_layout()
    figure.savefig(path, dpi=90)
    pyplot.close(figure)


def main(header, netlist, folder, vdd, cscale, levels=loop.LEVELS):
    """Presets, then the five runs, PARALLEL at a time, then the figures.

    A transistor cycle counter among the levels is held idle, as cnt_en holds it in every run here.
    """
    if any(Path(level).name == "cycle_counter.spice" for level in levels):
        idle = Path(folder) / "cycle_counter_idle.spice"
        idle.write_text(loop.idle_cycle_counter(Path(loop.ROOT, "spice", "cycle_counter.spice").read_text()))
        print("cycle counter held idle, as cnt_en keeps it in a loop run: its ten count bits are left out")
        levels = [idle if Path(level).name == "cycle_counter.spice" else level for level in levels]

    # Preset band, lock point and trim for each N
    presets = {}
    for n in (16, 12, 18):
        target = n / loop.REF_PERIOD
        band, vlock, kvco = loop.preset(target, header, netlist, levels[0], vdd, folder / "preset")
        presets[n] = (band, vlock, loop.trim_code(kvco, target, cscale))
        print(f"preset N {n}: band {band}, lock point {vlock:.4f} V, oscillator gain {kvco / 1e9:.3f} GHz/V, trim {presets[n][2]}")

    # Runs from the align step
    band, vlock, trim = presets[16]
    runs = [loop.Run("main", 16, band, trim, vlock + START_OFFSET, MAIN_PERIODS)]
    runs += [loop.Run(f"short{n}", n, presets[n][0], presets[n][2], presets[n][1], SHORT_PERIODS) for n in (12, 18)]
    runs += [loop.Run(f"stop_{level}", 16, band, trim, vlock, STOP_PERIODS, ref_stop=level, stop_after=STOP_AFTER)
             for level in ("low", "high")]
    levels = [str(Path(level).resolve()) for level in levels]
    print(f"{len(runs)} runs, {PARALLEL} at a time, at a step limit of a {loop.STEPS_PER_CYCLE}th of the ring period")

    def simulate(run):
        print(f"running {run.name}: N {run.n}, band {run.band}, trim {run.trim}, vctrl {run.vctrl:.4f} V, {run.periods} periods")
        sys.stdout.flush()
        try:
            # the main run is the longest of a whole signoff run; the short runs yield to it
            waves, cpu, step = loop.simulate(run, header, netlist, levels, vdd, folder, 0 if run.name == "main" else spice.YIELD)
        except spice.SimulationFailed as failure:
            return failure
        simulated = loop.ALIGN_PERIOD + 1 + run.periods
        print(f"run {run.name}: {simulated} reference periods at a {step * 1e12:.2f} ps step limit, "
              f"{cpu / simulated:.1f} s of CPU a period, {cpu / 60:.1f} minutes of CPU")
        sys.stdout.flush()
        return waves

    with ThreadPoolExecutor(PARALLEL) as pool:
        results = dict(zip((run.name for run in runs), pool.map(simulate, runs)))
    named = {run.name: run for run in runs}
    failed = {name: result for name, result in results.items() if isinstance(result, Exception)}
    for name, failure in failed.items():
        print(f"{name}: the run failed, so the figures that take it are not printed: {failure}")

    # Each group of figures is printed only if all of its runs ran; signoff then reports the others as not measured
    figures = {}
    if not {"main", "short12", "short18"} & failed.keys():
        figures |= locked_run(named, results, vdd, folder)
    if not {"stop_low", "stop_high"} & failed.keys():
        figures |= reference_loss(named, results, vdd)
    if "main" not in failed:
        try:
            figures |= model_agreement(named["main"], results["main"], header, netlist, folder, vdd)
        except (spice.SimulationFailed, measure.MeasurementFailed, FitError) as failure:
            print(f"model agreement: the fit or the model failed, so model_error_pct is missing: {failure}")

    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"ngspice CPU time of the bench: {(used.ru_utime + used.ru_stime) / 60:.1f} minutes")
    for name, value in figures.items():
        print(f"{name} = {value}")
    if failed:
        print(f"loop bench: {len(failed)} of {len(runs)} runs failed ({', '.join(failed)}); their figures are missing")


def output_figures(waves, node, vdd, reference, n, start, stop):
    """Spur (dBc), settled error (s) and the spur that 20 log10(f_out x error) gives, from node's rising edges
    from start to stop."""
    output = edges(waves, node, vdd)
    output = output[(output >= start) & (output < stop)]
    f_out = n / loop.REF_PERIOD
    spur = measure.spur_dbc(output, 1 / loop.REF_PERIOD, f_out)
    settled_error = measure.injected_error(output, reference, n, SETTLED - 1)
    return spur, settled_error, 20 * numpy.log10(f_out * max(abs(settled_error), 1e-15))


def locked_run(named, results, vdd, folder):
    """Lock, count, spur, power and select margin from the main run and the two short runs."""
    main_run, waves = named["main"], results["main"]
    counted = sum(miscounts(named[name], results[name], vdd) for name in ("main", "short12", "short18"))
    held_pulses = {name: held(named[name], results[name], vdd) for name in ("main", "short12", "short18")}
    print("pulses longer than a ring period from the restart on: " + ", ".join(f"{name} {count}" for name, count in held_pulses.items()))

    # A window without its one ring edge means that the windows have left the ring's Nth edge, so the run is unlocked
    try:
        windows, errors = ring_errors(main_run, waves, vdd)
        locked, final = measure.settled(errors, TOLERANCE, SETTLED)
        plot(folder / "lock_transient.png", main_run, waves, windows, errors)
        print(f"main: final error {final * 1e12:.3f} ps, last errors " + " ".join(f"{value * 1e12:.2f}" for value in errors[-5:]))
    except measure.MeasurementFailed as failure:
        locked = False
        print(f"main: not locked, the ring errors cannot be read: {failure}")

    # Spur, settled error at the output and power over the settled periods. Both are taken at the output buffer's
    # input (tap4, the ring's out_p). The buffer's last stages switch in about 15 ps, so at the runs' 5 ps step its
    # computed delay follows the time grid's phase against the edge: 23.6 to 24.9 ps in a run of the buffer alone
    # at ff, none at 1 ps. The reference source's corners reset that phase at each reference rise and fall, which
    # left a 0.9 ps period at mid reference period in clk_out at ff that the ring's nodes do not have. The buffer's
    # real delay is fixed, so its input carries the output's timing; clk_out's figures are printed beside.
    reference = after_restart(main_run, edges(waves, "xcore.ref_p", vdd))
    settle_start = reference[-SETTLED - 1]
    settle_stop = reference[-1]
    figures = {"locked": int(locked and counted == 0), "count_errors": counted, "held_pulses": sum(held_pulses.values())}
    for node in ("clk_out", OUTPUT):
        try:
            spur, settled_error, formula = output_figures(waves, node, vdd, reference, main_run.n, settle_start, settle_stop)
        except measure.MeasurementFailed as failure:
            print(f"main: no spur or settled error at {node}: {failure}")
            continue
        print(f"main: injected period at {node} {settled_error * 1e12:+.3f} ps against the ring's own, "
              f"first sideband by 20 log10(f_out x error) {formula:.2f} dBc, measured {spur:.2f} dBc")
        if node == OUTPUT:
            figures |= {"spur_dbc": f"{spur:.3f}", "settled_error_ps": f"{settled_error * 1e12:.3f}",
                        "spur_formula_gap_db": f"{abs(spur - formula):.3f}"}
    power = measure.mean_power(waves["time"], waves["i(vdd)"], vdd, settle_start, settle_stop)
    figures["power_mw"] = f"{power * 1e3:.4f}"

    # Select margin over the runs from the align step
    try:
        least = min([margin(main_run, waves, vdd, settle_start)] + [margin(named[name], results[name], vdd) for name in ("short12", "short18")])
        figures["sel_margin_pct"] = f"{least:.3f}"
    except measure.MeasurementFailed as failure:
        print(f"no select margin: {failure}")
    return figures


def model_agreement(run, waves, header, netlist, folder, vdd):
    """The model fitted to this corner's block runs, started from the main run's preset state, against its settling."""
    corner = os.environ.get("SIGNOFF_CORNER", "this corner")
    parameters = cache.fit_corner(corner, Path(folder) / "model", header, netlist, temperatures=cache.ENDS)
    _, errors = ring_errors(run, waves, vdd)
    model = compare.model_response(parameters, run.n, run.band, run.trim, compare.start_vctrl(waves), len(errors),
                                   compare.run_step(waves))
    result = compare.agreement(errors, model, compare.settled_reach(parameters, waves))
    compare.report(result, "model agreement: ")
    return {"model_error_pct": f"{result['model_error_pct']:.3f}"}


def reference_loss(named, results, vdd):
    """Of the two runs whose reference stops, those in which clk_out stalls."""
    stalls = 0
    for name in ("stop_low", "stop_high"):
        run = named[name]
        stopped = loop.FIRST_EDGE + (loop.ALIGN_PERIOD + 1 + run.stop_after) * loop.REF_PERIOD
        output = edges(results[name], "clk_out", vdd)
        stalled = measure.stall(output, run.ring_period, start=stopped, stop=results[name]["time"][-1])
        print(f"{name}: clk_out {'stalls' if stalled else 'keeps running'} after the reference stops")
        stalls += int(stalled)
    return {"ref_loss_stalls": stalls}


if __name__ == "__main__":
    try:
        header, netlist, folder = spice.signoff_files()
        main(header, netlist, folder, spice.corner_value("vdd"), spice.corner_value("cscale"))
    except (spice.SimulationFailed, measure.MeasurementFailed) as failure:
        print(f"loop bench failed: {failure}")
        sys.exit(1)
