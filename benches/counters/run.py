"""Counter benches"""

import argparse
import json
import resource
import sys
import time
from pathlib import Path

import numpy

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from mdll import kit, measure, spice  # noqa: E402

HERE = Path(__file__).resolve().parent
BANDS = "b0 b1 b2 b3 b4 b5"
SELECT = ROOT / "spice" / "sel_counter.spice"
EXTRA_PROBES = []


class BenchFailed(RuntimeError):
    pass


# Measurements

def edges(time, value, level):
    """Rising and falling crossings of one waveform."""
    return measure.crossings(time, value, level, "rise"), measure.crossings(time, value, level, "fall")


def windows_per_period(period_edges, window_edges):
    """Ring periods between consecutive window starts, counted as period edges in [start, next start)."""
    period_edges = numpy.asarray(period_edges, dtype=float)
    window_edges = numpy.asarray(window_edges, dtype=float)
    if len(window_edges) < 2:
        raise measure.MeasurementFailed(f"{len(window_edges)} windows, need at least 2")
    if not (numpy.all(numpy.isfinite(window_edges)) and numpy.all(numpy.isfinite(period_edges))):
        raise measure.MeasurementFailed("edge times are not finite")
    if numpy.any(numpy.diff(window_edges) <= 0):
        raise measure.MeasurementFailed("window starts are not in time order")
    return [int(numpy.count_nonzero((period_edges >= start) & (period_edges < stop)))
            for start, stop in zip(window_edges[:-1], window_edges[1:])]


def edge_margins(select_edges, input_edges, period):
    """For every select edge, the time to the nearest input transition as a share of the ring period."""
    select_edges = numpy.asarray(select_edges, dtype=float)
    input_edges = numpy.sort(numpy.asarray(input_edges, dtype=float))
    if not len(select_edges):
        raise measure.MeasurementFailed("no select edges")
    if len(input_edges) < 2:
        raise measure.MeasurementFailed("fewer than two input transitions")
    if not period > 0:
        raise measure.MeasurementFailed(f"ring period {period} is not positive")
    if not (numpy.all(numpy.isfinite(select_edges)) and numpy.all(numpy.isfinite(input_edges))):
        raise measure.MeasurementFailed("edge times are not finite")
    index = numpy.searchsorted(input_edges, select_edges)
    before = input_edges[numpy.clip(index - 1, 0, len(input_edges) - 1)]
    after = input_edges[numpy.clip(index, 0, len(input_edges) - 1)]
    nearest = numpy.minimum(numpy.abs(select_edges - before), numpy.abs(after - select_edges))
    return nearest / period


def edge_offsets(select_edges, input_edges, period):
    """For every select edge, its distance from the middle of the input transitions on either side, as a share of the ring period."""
    select_edges = numpy.asarray(select_edges, dtype=float)
    input_edges = numpy.sort(numpy.asarray(input_edges, dtype=float))
    if not len(select_edges):
        raise measure.MeasurementFailed("no select edges")
    index = numpy.searchsorted(input_edges, select_edges)
    if numpy.any(index == 0) or numpy.any(index == len(input_edges)):
        raise measure.MeasurementFailed("a select edge has no input transition on one side")
    middle = (input_edges[index - 1] + input_edges[index]) / 2
    return (select_edges - middle) / period


def count_value(bits, level):
    """Unsigned value of a list of bit voltages, least significant first."""
    bits = numpy.asarray(bits, dtype=float)
    if not len(bits) or not numpy.all(numpy.isfinite(bits)):
        raise measure.MeasurementFailed("count bits missing or not finite")
    return int(sum(1 << index for index, bit in enumerate(bits) if bit > level))


# Decks

def ring_lines(ring, vctrl):
    """Ring subcircuit text and the instance line for the chosen ring."""
    if ring == "standin":
        return (HERE / "standin_ring.spice").read_text(), "ring_standin"
    path = ROOT / "spice" / "ring.spice"
    if not path.exists():
        raise BenchFailed(f"{path} does not exist")
    return path.read_text(), "ring"


def leaf_netlists(ring):
    """Leaf netlists that the benches need."""
    names = ["tspc_dff", "delay_cell", "band_bank"] + (["injmux"] if ring == "real" else [])
    text = ""
    for name in names:
        path = ROOT / "build" / "netlists" / f"{name}.spice"
        if not path.exists():
            raise BenchFailed(f"{path} is missing; run make build/netlists/{name}.spice")
        text += path.read_text()
    return text


def pwl(points):
    return "pwl(" + " ".join(f"{time:.6e} {value}" for time, value in points) + ")"


def level_source(name, node, changes, vdd, edge=20e-12):
    """A logic level into node through 50 ohm, changes as [(time, 0 or 1)]."""
    points = [(0.0, vdd * changes[0][1])]
    state = changes[0][1]
    for when, value in changes[1:]:
        points += [(when, vdd * state), (when + edge, vdd * value)]
        state = value
    return f"V{name} {node}_src 0 {pwl(points)}\nR{name} {node}_src {node} {{50*rscale}}\nC{name} {node} 0 {{0.5f*wire*cscale}}\n"


def reference_source(vdd, period, count, start, stop_low=None, edge=50e-12):
    """Reference pulses from start, count periods, held low after stop_low if given."""
    points = [(0.0, 0.0)]
    for index in range(count):
        rise = start + index * period
        if stop_low is not None and rise >= stop_low:
            break
        points += [(rise, 0.0), (rise + edge, vdd), (rise + period / 2, vdd), (rise + period / 2 + edge, 0.0)]
    return f"Vref ref_src 0 {pwl(points)}\nRref ref_src ref_in {{50*rscale}}\nCref ref_in 0 {{0.5f*wire*cscale}}\n"


def ring_bench(corner, ring, cring, vctrl, band, body, stop, probes, step="1p"):
    """A deck with the ring, the reference buffer stand-in and a body of sources and blocks."""
    entry = kit.corner(corner)
    ring_text, ring_name = ring_lines(ring, vctrl)
    bits = " ".join(str(bit) for bit in band)
    wires = "\n".join(f"Cw_{net} {net} 0 {{0.5f*wire*cscale}}" for net in
                      "ref_p ref_n msel mselb out_p out_n tap1 tap2 tap3 tap4 tap1b".split())
    return f"""counter bench
{kit.header(corner)}
.param cring={cring}
{leaf_netlists(ring)}
{ring_text}
{(HERE / "standin_ring.spice").read_text() if ring != "standin" else ""}
{SELECT.read_text()}
{(ROOT / "spice" / "cycle_counter.spice").read_text()}
Vdd vdd 0 {{vdd}}
Vctrl vctrl 0 {vctrl}
{"".join(f"Vb{index} b{index} 0 {{vdd*{bit}}}" + chr(10) for index, bit in enumerate(band))}
Xrb vdd 0 ref_in ref_p ref_n sr_refbuf
Xring vdd 0 vctrl ref_p ref_n msel mselb out_p out_n tap1 tap2 tap3 tap4 tap1b {BANDS} {ring_name}
{wires}
* next stages: pfd fb input, output buffer, pfd ref input
Xlfb vdd 0 out_n lfb sr_tap
Xlout vdd 0 out_p lout sr_tap
{body}
.options method=trap
.tran {step} {stop:.6e}
.control
run
wrdata out.txt {" ".join(f"v({probe})" for probe in probes)}
.endc
.end
""", entry["vdd"]


def run_deck(deck, folder, name):
    """Run a deck and return the CPU seconds that ngspice used."""
    folder.mkdir(parents=True, exist_ok=True)
    kit.spiceinit(folder)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    spice.run(deck, folder, name)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    return after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime


def free_period(corner, ring, cring, vctrl, band, folder):
    """Free-running ring period with the select held at the ring."""
    body = ("Vmsel msel_src 0 0\nRmsel msel_src msel {50*rscale}\n"
            "Vmselb mselb_src 0 {vdd}\nRmselb mselb_src mselb {50*rscale}\n"
            "Xl1 vdd 0 tap1 l1 sr_tap\nXl2 vdd 0 tap2 l2 sr_tap\nXl3 vdd 0 tap3 l3 sr_tap\nXl4 vdd 0 tap4 l4 sr_tap\n"
            "Xl1b vdd 0 tap1b l1b sr_tap\n"
            "Vrefi ref_in 0 0\n")
    deck, vdd = ring_bench(corner, ring, cring, vctrl, band, body, 6e-9, ["tap1"])
    run_deck(deck, folder, "free")
    time_, (tap1,) = spice.wrdata(folder / "out.txt", 1)
    return 1 / measure.frequency(time_, tap1, vdd / 2, skip=4)


def tune_real(corner, target, folder):
    """Band code by bisection at vctrl = vdd/2, then vctrl by the secant rule, for a target frequency."""
    vdd = kit.corner(corner)["vdd"]

    def code_bits(code):
        return [(code >> bit) & 1 for bit in range(6)]

    low, high = 0, 63
    while high - low > 1:
        middle = (low + high) // 2
        if 1 / free_period(corner, "real", "0", vdd / 2, code_bits(middle), folder) >= target:
            low = middle
        else:
            high = middle
    band = code_bits(low)
    controls = [vdd / 2, vdd / 2 - 0.1]
    periods = [free_period(corner, "real", "0", control, band, folder) for control in controls]
    for _ in range(4):
        slope = (1 / periods[-1] - 1 / periods[-2]) / (controls[-1] - controls[-2])
        control = min(max(controls[-1] + (target - 1 / periods[-1]) / slope, 0.1), vdd - 0.1)
        controls.append(control)
        periods.append(free_period(corner, "real", "0", control, band, folder))
        if abs(periods[-1] * target - 1) < 0.002:
            break
    return ("0", band, controls[-1]), periods[-1]


def tune(corner, ring, target, folder):
    """Stand-in load for a target frequency, from two free runs, and the period it gives."""
    if ring != "standin":
        return tune_real(corner, target, folder)
    band = [0] * 6
    loads = [2.0, 4.0]
    vctrl = 0.35
    inverse = [free_period(corner, ring, f"{load}f", vctrl, band, folder) for load in loads]
    slope = (inverse[1] - inverse[0]) / (loads[1] - loads[0])
    load = loads[0] + (1 / target - inverse[0]) / slope
    if not 0.2 < load < 20:
        raise BenchFailed(f"stand-in load {load:.2f} fF for {target / 1e9:.2f} GHz is out of range")
    return (f"{load:.4f}f", band, vctrl), free_period(corner, ring, f"{load:.4f}f", vctrl, band, folder)


def select_case(corner, ring, n, folder):
    """Division, msel margins, align and the self-timed release of the select counter."""
    # Reuse the tuning of an earlier run in the same output folder, which depends on the ring alone. Clear the
    # folder after a change to the ring or its leaves.
    tuning = folder.parent / f"tuning_n{n}.json"
    if tuning.exists():
        (load, band, vctrl), period = json.loads(tuning.read_text())
    else:
        (load, band, vctrl), period = tune(corner, ring, 250e6 * n, folder)
        tuning.parent.mkdir(parents=True, exist_ok=True)
        tuning.write_text(json.dumps([[load, band, vctrl], period]))
    reference = n * period
    vdd = kit.corner(corner)["vdd"]
    start = 0.5e-9
    align_on = start + 1.5 * reference + 30e-12
    align_off = start + 2 * reference + 60e-12
    injected = 4
    stop_low = start + (2 + injected) * reference + 0.6 * reference
    stop = stop_low + 1.5 * reference
    code = (n - 12) // 2
    # ref_p stands in for ref_clk, which the stand-in reference buffer does not make
    body = (level_source("rstn", "rst_n", [(0, 0), (1e-9, 1)], vdd)
            + level_source("n0", "n0", [(0, code & 1)], vdd)
            + level_source("n1", "n1", [(0, code >> 1)], vdd)
            + level_source("inj", "inj_en", [(0, 0), (align_on, 1)], vdd)
            + level_source("align", "align", [(0, 0), (align_on, 1), (align_off, 0)], vdd)
            + reference_source(vdd, reference, 20, start, stop_low)
            + f"Xsc vdd 0 vctrl {BANDS} tap1 tap2 tap3 tap4 tap1b rst_n n0 n1 inj_en align ref_p sel msel mselb div sel_counter\n"
            + "Xl3 vdd 0 tap3 l3 sr_tap\nXl4 vdd 0 tap4 l4 sr_tap\n"
            + "Xlsel vdd 0 sel lsel sr_tap\nXldiv vdd 0 div ldiv sr_tap\n"
            + "Cwsel sel 0 {0.5f*wire*cscale}\nCwdiv div 0 {0.5f*wire*cscale}\n")
    probes = ["tap1", "sel", "msel", "mselb", "out_p", "out_n", "ref_p", "ref_n", "div", "align"] + EXTRA_PROBES
    deck, vdd = ring_bench(corner, ring, load, vctrl, band, body, stop, probes)

    # Start from zero under reset: at ff the operating point of the ring with the select counter's dynamic nodes
    # does not always converge, and the reset settles every node within the first nanosecond anyway
    analysis = f".tran 1p {stop:.6e}"
    if analysis not in deck:
        raise BenchFailed("select deck has no transient line to start from zero")
    deck = deck.replace(analysis, analysis + " uic")
    cpu = run_deck(deck, folder, f"select_n{n}")
    time_, waves = spice.wrdata(folder / "out.txt", len(probes))
    wave = dict(zip(probes, waves))
    half = vdd / 2

    tap_rise = measure.crossings(time_, wave["tap1"], half, "rise")
    sel_rise = measure.crossings(time_, wave["sel"], half, "rise")
    msel_rise, msel_fall = edges(time_, wave["msel"], half)
    mselb_rise, mselb_fall = edges(time_, wave["mselb"], half)
    ref_rise = measure.crossings(time_, wave["ref_p"], half, "rise")
    align_fall = measure.crossings(time_, wave["align"], half, "fall")
    inputs = numpy.concatenate([measure.crossings(time_, wave[name], half, "both")
                                for name in ("out_p", "out_n", "ref_p", "ref_n")])

    # Ring stop under align and restart on the reference
    gaps = numpy.diff(tap_rise)
    longest = int(numpy.argmax(gaps))
    restart = tap_rise[longest + 1]
    restart_ref = ref_rise[ref_rise < restart][-1]
    figures = {"free_ghz": 1e-9 / period, "reference_ns": reference * 1e9,
               "stop_ns": gaps[longest] * 1e9, "restart_after_ref_ps": (restart - restart_ref) * 1e12,
               "align_fall_after_ref_ps": (align_fall[0] - restart_ref) * 1e12}

    # Injected periods: whole reference periods after the restart
    injected_refs = ref_rise[(ref_rise >= restart_ref) & (ref_rise < stop_low)]
    counts = windows_per_period(tap_rise, injected_refs)
    figures["periods_per_reference"] = counts
    sel_after = sel_rise[(sel_rise > restart) & (sel_rise < stop_low)]
    figures["periods_per_window"] = windows_per_period(tap_rise, sel_after)
    first_window = msel_rise[msel_rise > restart][0]
    figures["periods_to_next_window"] = int(numpy.count_nonzero((tap_rise >= restart) & (tap_rise < first_window)))

    # msel edges during injection against every mux input transition
    local = numpy.median(numpy.diff(tap_rise[(tap_rise > restart) & (tap_rise < stop_low)]))
    span = (restart_ref - 0.5 * local, stop_low)
    chosen = [edge for edge in numpy.concatenate([msel_rise, msel_fall]) if span[0] < edge < span[1]]
    chosen_b = [edge for edge in numpy.concatenate([mselb_rise, mselb_fall]) if span[0] < edge < span[1]]
    margins = edge_margins(chosen, inputs, local)
    figures["msel_edges"] = len(chosen)
    figures["msel_margin_pct"] = 100 * float(margins.min())
    figures["mselb_margin_pct"] = 100 * float(edge_margins(chosen_b, inputs, local).min())
    figures["ring_period_ps"] = local * 1e12

    # Place of each msel edge against the middle of its gap, late positive; the restart's own fall apart
    rises = [edge for edge in msel_rise if span[0] < edge < span[1]]
    falls = [edge for edge in msel_fall if span[0] < edge < span[1]]
    restart_fall = falls[0]
    rise_offsets = 100 * edge_offsets(rises, inputs, local)
    fall_offsets = 100 * edge_offsets(falls[1:], inputs, local)
    figures["msel_rise_offset_pct"] = [round(float(value), 2) for value in rise_offsets]
    figures["msel_fall_offset_pct"] = [round(float(value), 2) for value in fall_offsets]
    figures["restart_fall_offset_pct"] = round(float(100 * edge_offsets([restart_fall], inputs, local)[0]), 2)

    # Reference held low: msel released and ring still running
    late = [(rise, fall) for rise, fall in zip(msel_rise, msel_fall[msel_fall > msel_rise[0]]) if rise > stop_low]
    if not late:
        raise BenchFailed("no msel pulse after the reference stopped")
    figures["release_periods"] = (late[0][1] - late[0][0]) / local
    figures["periods_after_release"] = int(numpy.count_nonzero(tap_rise > late[0][1]))
    stopped_rises = tap_rise[tap_rise > stop_low]
    figures["longest_gap_periods"] = float(numpy.max(numpy.diff(stopped_rises)) / local) if len(stopped_rises) > 1 else float("inf")
    figures["cpu_s"] = cpu
    return figures


def cycle_case(corner, ring, case, folder):
    """Count of ring periods over a window of reference periods against the ring frequency."""
    vdd = kit.corner(corner)["vdd"]
    if case == "cycle":
        periods, (setting, period) = 64, tune(corner, ring, 3.7e9, folder)
    elif case == "cyclefast":
        periods = 8
        if ring == "standin":
            setting = ("0.3f", [0] * 6, 0.35)
        else:
            setting = ("0", [0] * 6, vdd - 0.15)
        period = free_period(corner, ring, setting[0], setting[2], setting[1], folder)
    else:
        raise BenchFailed(f"unknown case {case}")
    load, band, vctrl = setting
    start = 2e-9
    window = periods * 4e-9
    stop = start + window + 4e-9
    body = ("Vmsel msel_src 0 0\nRmsel msel_src msel {50*rscale}\n"
            "Vmselb mselb_src 0 {vdd}\nRmselb mselb_src mselb {50*rscale}\n"
            "Vrefi ref_in 0 0\n"
            "Xl1 vdd 0 tap1 l1 sr_tap\nXl2 vdd 0 tap2 l2 sr_tap\nXl4 vdd 0 tap4 l4 sr_tap\nXl1b vdd 0 tap1b l1b sr_tap\n"
            + level_source("rstn", "cnt_rst_n", [(0, 0), (1e-9, 1)], vdd)
            + level_source("en", "cnt_en", [(0, 0), (start, 1), (start + window, 0)], vdd)
            + "Xcc vdd 0 tap3 cnt_en cnt_rst_n " + " ".join(f"count{bit}" for bit in range(10)) + " cycle_counter\n"
            + "".join(f"Xlc{bit} vdd 0 count{bit} lc{bit} sr_tap\nCwc{bit} count{bit} 0 {{0.5f*wire*cscale}}\n"
                      for bit in range(10)))
    deck, vdd = ring_bench(corner, ring, load, vctrl, band, body, stop, ["tap3", "cnt_en"]
                           + [f"count{bit}" for bit in range(10)])
    # Keep the waveform file small: sample the counts after the window and time the tap edges by measure
    reads = (start + window + 1e-9, stop)
    half = vdd / 2
    measures = [f"meas tran t_first when v(tap3)={half} rise=5",
                f"meas tran t_last when v(tap3)={half} rise={int((window + start) / period) - 5}",
                f"meas tran en_on when v(cnt_en)={half} rise=1",
                f"meas tran en_off when v(cnt_en)={half} fall=1"]
    measures += [f"meas tran bit{bit}_{index} find v(count{bit}) at={when:.6e}"
                 for index, when in enumerate(reads) for bit in range(10)]
    deck = deck.replace("wrdata out.txt", "\n".join(measures) + "\n* wrdata out.txt")
    cpu = run_deck(deck, folder, case)
    log = (folder / f"{case}.log").read_text()
    values = spice.measures(log)
    missing = [name for name in ["t_first", "t_last", "en_on", "en_off"] if name not in values]
    if missing:
        raise BenchFailed(f"measures missing: {missing}")
    edges_counted = int((window + start) / period) - 10
    frequency = edges_counted / (values["t_last"] - values["t_first"])
    reads_value = [count_value([values[f"bit{bit}_{index}"] for bit in range(10)], half) for index in range(2)]
    expected = frequency * (values["en_off"] - values["en_on"])
    return {"frequency_ghz": frequency / 1e9, "window_ns": (values["en_off"] - values["en_on"]) * 1e9,
            "expected_count": expected, "count": reads_value[0], "count_later": reads_value[1],
            "error_counts": (reads_value[0] - expected + 512) % 1024 - 512, "cpu_s": cpu}


def judge(case, figures):
    """Problems in a case's figures, empty when it passed."""
    problems = []
    if case.startswith("select"):
        n = int(case[6:])
        if any(count != n for count in figures["periods_per_reference"]):
            problems.append(f"ring periods per reference {figures['periods_per_reference']}, not {n}")
        if any(count != n for count in figures["periods_per_window"]):
            problems.append(f"ring periods per sel window {figures['periods_per_window']}, not {n}")
        if figures["periods_to_next_window"] != n:
            problems.append(f"next window {figures['periods_to_next_window']} periods after the restart")
        if figures["msel_margin_pct"] < 20:
            problems.append(f"msel margin {figures['msel_margin_pct']:.1f} % under 20 %")
        if not 0.55 < figures["release_periods"] < 0.75:
            problems.append(f"release after {figures['release_periods']:.2f} ring periods")
        if figures["periods_after_release"] < 2:
            problems.append("ring stopped after the release")
    else:
        if abs(figures["error_counts"]) > 1:
            problems.append(f"count off by {figures['error_counts']:.2f}")
        if figures["count"] != figures["count_later"]:
            problems.append("count did not hold")
    return problems


def selftest():
    """Check the measurements on the known answers in tests/cases."""
    cases = json.loads((ROOT / "tests" / "cases" / "counter_measures.json").read_text())
    failed = 0
    for name, entries in cases.items():
        for entry in entries:
            try:
                if name == "edge_margins":
                    got = list(edge_margins(entry["select"], entry["inputs"], entry["period"]))
                elif name == "windows_per_period":
                    first, last = (int(part) for part in entry["periods"].split(":"))
                    got = windows_per_period(numpy.arange(first, last, dtype=float), entry["windows"])
                else:
                    got = count_value(entry["bits"], entry["level"])
            except measure.MeasurementFailed:
                got = "fail"
            good = got == entry["expect"] if isinstance(got, (str, int)) or entry["expect"] == "fail" else \
                numpy.allclose(got, entry["expect"], rtol=1e-9)
            print(f"{name} {entry}: {'ok' if good else f'got {got}'}")
            failed += not good
    print(f"self-test: {failed} failed")
    return 1 if failed else 0


def main():
    parser = argparse.ArgumentParser(description="Run the counter benches")
    parser.add_argument("cases", nargs="*", default=["select12", "select18", "cycle"])
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--ring", choices=["standin", "real"], default="standin")
    parser.add_argument("--out", default=str(ROOT / "build" / "counters"))
    parser.add_argument("--select", help="select counter deck in place of spice/sel_counter.spice")
    parser.add_argument("--probe", nargs="*", default=[], help="more nodes to save, as xsc.xsel.qb")
    parser.add_argument("--selftest", action="store_true", help="check the measurements on known answers and stop")
    args = parser.parse_args()
    global SELECT
    if args.select:
        SELECT = Path(args.select).resolve()
    EXTRA_PROBES.extend(args.probe)
    if args.selftest:
        return selftest()
    failed = 0
    for case in args.cases:
        folder = Path(args.out) / args.corner / args.ring / case
        print(f"{case} at {args.corner} with the {args.ring} ring: running", flush=True)
        try:
            if case.startswith("select"):
                figures = select_case(args.corner, args.ring, int(case[6:]), folder)
            elif case.startswith("cycle"):
                figures = cycle_case(args.corner, args.ring, case, folder)
            else:
                raise BenchFailed(f"unknown case {case}")
        except (BenchFailed, spice.SimulationFailed, measure.MeasurementFailed, IndexError, ValueError) as failure:
            print(f"{case}: FAILED {failure}", flush=True)
            failed += 1
            continue
        problems = judge(case, figures)
        for name, value in figures.items():
            print(f"  {name} = {value:.4g}" if isinstance(value, float) else f"  {name} = {value}")
        (folder / "figures.json").write_text(json.dumps(figures, indent=1))
        print(f"{case}: {'FAILED ' + '; '.join(problems) if problems else 'passed'}", flush=True)
        failed += bool(problems)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
