"""Ring oscillator bench"""

import os
import resource
import sys
import time
from pathlib import Path

import numpy

from mdll import loop, measure, spice
from mdll.ring import RING

BANDS = 64
FINE_EDGE = 0.15
TRIP = 0.2
TARGET = (3.0e9, 4.5e9)
CENTRE = 4.0e9
STEPS_PER_PERIOD = 60
SKIP_EDGES = 2
PERIODS = 6

# Ring with its next stages: a tap buffer on every tap, and the detector's ring replica on out_n/out_p
BENCH = """\
Vdd vdd 0 {{vdd}}
Vctrl ctrl_source 0 {vctrl}
Rctrl ctrl_source vctrl {{100*rscale}}
{band_sources}
Vref_p ref_p_source 0 0
Rref_p ref_p_source ref_p {{50*rscale}}
Vref_n ref_n_source 0 {{vdd}}
Rref_n ref_n_source ref_n {{50*rscale}}
Vmsel msel_source 0 0
Rmsel msel_source msel {{1k*rscale}}
Vmselb mselb_source 0 {{vdd}}
Rmselb mselb_source mselb {{1k*rscale}}
Cwire_ref_p ref_p 0 {{0.5f*wire*cscale}}
Cwire_ref_n ref_n 0 {{0.5f*wire*cscale}}
Cwire_msel msel 0 {{0.5f*wire*cscale}}
Cwire_mselb mselb 0 {{0.5f*wire*cscale}}
Xring vdd 0 vctrl ref_p ref_n msel mselb out_p out_n tap1 tap2 tap3 tap4 tap1b b0 b1 b2 b3 b4 b5 ring
{buffers}
.ic {start}
"""


def tap_buffers():
    lines = []
    for net in ("tap1", "tap2", "tap3", "tap4", "tap1b"):
        lines += [f"Nbuffer_{net}_p buffer_{net} {net} vdd vdd pmos_lvt l=20n nfin=2 asej=9.18e-16 adej=9.18e-16 psej=68n pdej=68n",
                  f"Nbuffer_{net}_n buffer_{net} {net} 0 0 nmos_lvt l=20n nfin=2 asej=9.18e-16 adej=9.18e-16 psej=68n pdej=68n",
                  f"Cwire_buffer_{net} buffer_{net} 0 {{0.5f*wire*cscale}}"]
    return "\n".join(lines + loop.RING_REPLICA)


def start_state(vdd):
    """One edge between tap1 and tap2, so the ring starts in its oscillating mode at once."""
    high = {"mux_p": 1, "tap1": 1, "tap2": 0, "tap3": 0, "out_p": 0}
    values = []
    for net, level in high.items():
        negative = {"mux_p": "mux_n", "tap1": "tap1b", "tap2": "cell2_n", "tap3": "cell3_n", "out_p": "out_n"}[net]
        values += [f"v(xring.{net})={vdd * level:g}", f"v(xring.{negative})={vdd * (1 - level):g}"]
    return " ".join(values)


def deck(header, netlist, vdd, runs, name, temp=None):
    """One ngspice deck that runs every (code, vctrl, tstop, step) in turn and writes each waveform."""
    sources = "\n".join(f"Vb{k} b{k}_source 0 0\nRb{k} b{k}_source b{k} {{1k*rscale}}" for k in range(6))
    lines = ["* ring oscillator bench", f".include {header}", f".include {netlist}", f".include {RING}",
             ".options method=trap",
             BENCH.format(vctrl=runs[0][1], band_sources=sources, buffers=tap_buffers(), start=start_state(vdd)),
             ".control", "save v(out_p)"]
    if temp is not None:
        lines.append(f"option temp={temp:g}")
    for index, (code, vctrl, tstop, step) in enumerate(runs):
        lines += [f"alter vb{k} dc = {vdd if code >> k & 1 else 0:g}" for k in range(6)]
        lines += [f"alter vctrl dc = {vctrl:.6g}", f"tran {step:.4g} {tstop:.4g} 0 {step:.4g} uic",
                  f"wrdata {name}{index:03d}.txt v(out_p)", f"echo run {index + 1} of {len(runs)} done", "destroy all"]
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def plan(code, vctrl, period, spread=1.1):
    """Run length and largest step for a ring whose period is near period."""
    return code, vctrl, (SKIP_EDGES + PERIODS + 2) * period * spread, period / spread / STEPS_PER_PERIOD


def simulate(header, netlist, folder, name, vdd, runs, temp=None):
    """Frequency of every run, from the rising crossings of out_p after start-up."""
    work = Path(folder)
    for stale in work.glob(f"{name}[0-9][0-9][0-9].txt"):
        stale.unlink()
    spice.run(deck(header, netlist, vdd, runs, name, temp), work, name)
    found = []
    for index, (code, vctrl, _, step) in enumerate(runs):
        time_axis, (out_p,) = spice.wrdata(work / f"{name}{index:03d}.txt", 1)
        frequency = measure.frequency(time_axis, out_p, vdd / 2, skip=SKIP_EDGES, least=PERIODS)
        if numpy.diff(time_axis).max() * STEPS_PER_PERIOD > 1.2 / frequency:
            raise measure.MeasurementFailed(f"band {code} at {vctrl:g} V ran with fewer than 50 steps a period")
        found.append(frequency)
    return found


def band_overlap(ranges, target=TARGET):
    """Least shared span of adjacent bands, as a share of the narrower band, over the pairs that meet target.

    ranges holds one (low, high) frequency pair for each band code, in code order. A pair counts when either
    band's range meets target, so a gap just outside one band's range is never missed.
    """
    ranges = [(min(pair), max(pair)) for pair in ranges]
    if len(ranges) < 2:
        raise measure.MeasurementFailed("fewer than two bands")
    shares = []
    for first, second in zip(ranges, ranges[1:]):
        if not any(low <= target[1] and high >= target[0] for low, high in (first, second)):
            continue
        shared = min(first[1], second[1]) - max(first[0], second[0])
        narrower = min(first[1] - first[0], second[1] - second[0])
        if narrower <= 0:
            raise measure.MeasurementFailed("a band has no tuning span")
        shares.append(100 * shared / narrower)
    if not shares:
        raise measure.MeasurementFailed("no band meets the target range")
    return min(shares)


def meets(low, high, target=TARGET):
    return min(low, high) <= target[1] and max(low, high) >= target[0]


def fine_range(below, centre, above):
    """Fine range below and above the centre frequency, in percent, the least over the bands given."""
    below, centre, above = (numpy.asarray(values, dtype=float) for values in (below, centre, above))
    if not len(centre) or below.shape != centre.shape or above.shape != centre.shape:
        raise measure.MeasurementFailed("fine range needs one frequency triple per band")
    return float(numpy.min(100 * (centre - below) / centre)), float(numpy.min(100 * (above - centre) / centre))


def relative_gains(vctrl, frequency, points):
    """1/f df/dvctrl at each of points, from a parabola through the three samples nearest each point.

    A local fit keeps a kink in the tuning curve from leaking into the gain at the other points.
    """
    vctrl = numpy.asarray(vctrl, dtype=float)
    frequency = numpy.asarray(frequency, dtype=float)
    if len(vctrl) < 3 or vctrl.shape != frequency.shape or len(set(vctrl)) != len(vctrl):
        raise measure.MeasurementFailed("relative gain needs three or more samples at distinct vctrl")
    gains = []
    for point in points:
        nearest = numpy.argsort(numpy.abs(vctrl - point))[:3]
        if numpy.abs(vctrl[nearest] - point).min() > 1e-9:
            raise measure.MeasurementFailed(f"no sample at {point:g} V")
        parabola = numpy.polynomial.Polynomial.fit(vctrl[nearest], frequency[nearest], 2)
        gains.append(float(parabola.deriv()(point) / parabola(point)))
    return gains


def gain_ratio(gains):
    if min(gains) <= 0:
        raise measure.MeasurementFailed(f"frequency does not rise with vctrl at every point: {gains}")
    return max(gains) / min(gains)


def drift_margin(vctrl, frequency, target, low, high):
    """How far inside [low, high] the vctrl that gives target lies, as a percent of high - low.

    The samples must rise with vctrl. Beyond the sampled span the end segment is extended, so a target
    out of reach gives a negative margin.
    """
    vctrl = numpy.asarray(vctrl, dtype=float)
    frequency = numpy.asarray(frequency, dtype=float)
    if len(vctrl) < 2 or numpy.any(numpy.diff(vctrl) <= 0) or numpy.any(numpy.diff(frequency) <= 0):
        raise measure.MeasurementFailed("drift margin needs frequency rising with vctrl over two or more points")
    if target < frequency[0]:
        pair = slice(0, 2)
    elif target > frequency[-1]:
        pair = slice(-2, None)
    else:
        point = float(numpy.interp(target, frequency, vctrl))
        return 100 * min(point - low, high - point) / (high - low)
    (v0, v1), (f0, f1) = vctrl[pair], frequency[pair]
    point = v0 + (target - f0) * (v1 - v0) / (f1 - f0)
    return 100 * min(point - low, high - point) / (high - low)


def plot(path, curves, corner):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    figure, axes = pyplot.subplots(figsize=(6, 4.5))
    for code, (vctrl, frequency) in sorted(curves.items()):
        order = numpy.argsort(vctrl)
        axes.plot(numpy.asarray(vctrl)[order], numpy.asarray(frequency)[order] / 1e9, marker="o", label=f"band {code}")
    axes.axhspan(TARGET[0] / 1e9, TARGET[1] / 1e9, color="0.9", zorder=0)
    axes.set_xlabel("vctrl (V)")
    axes.set_ylabel("frequency (GHz)")
    axes.set_title(f"Ring tuning curves, corner {corner}")
    axes.legend(fontsize=7, ncol=2)
    figure.tight_layout()
    figure.savefig(path, dpi=120)


def main():
    header, netlist, folder = spice.signoff_files()
    vdd = spice.corner_value("vdd")
    temp = spice.corner_value("temp")
    corner = os.environ.get("SIGNOFF_CORNER", "this corner")
    middle = vdd / 2
    fine = (FINE_EDGE, middle, vdd - FINE_EDGE)
    started = time.time()

    # Probe the end bands for run lengths
    print(f"ring bench at {corner}: vdd {vdd:g} V, {temp:g} C", flush=True)
    probe = [(code, vctrl, 14e-9 if code else 2.5e-9, 2.5e-12 if code else 1.5e-12) for code in (0, BANDS - 1) for vctrl in (fine[0], fine[2])]
    found = simulate(header, netlist, folder, "probe", vdd, probe)
    period = {(code, vctrl): 1 / value for (code, vctrl, _, _), value in zip(probe, found)}

    def estimate(code, vctrl):
        share = (vctrl - fine[0]) / (fine[2] - fine[0])
        ends = [(1 - share) * period[(end, fine[0])] + share * period[(end, fine[2])] for end in (0, BANDS - 1)]
        return ends[0] + (ends[1] - ends[0]) * code / (BANDS - 1)

    print("probe: " + ", ".join(f"band {code} at {vctrl:g} V {value / 1e9:.3f} GHz"
                                for (code, vctrl, _, _), value in zip(probe, found)), flush=True)

    # Sweep every band at the fine-range ends and the middle
    runs = [plan(code, vctrl, estimate(code, vctrl)) for code in range(BANDS) for vctrl in fine]
    found = simulate(header, netlist, folder, "sweep", vdd, runs)
    sweep = numpy.array(found).reshape(BANDS, 3)
    for code in range(0, BANDS, 8):
        print(f"band {code}: " + ", ".join(f"{value / 1e9:.3f}" for value in sweep[code]) + " GHz", flush=True)

    # Follow up the bands that meet the target range
    chosen = [code for code in range(BANDS) if meets(sweep[code, 0], sweep[code, 2])]
    if not chosen:
        raise measure.MeasurementFailed("no band meets 3.0 to 4.5 GHz")
    nearest = int(numpy.argmin(numpy.abs(sweep[:, 1] - CENTRE)))
    trips = (TRIP, vdd - TRIP)
    extra = (middle - 0.05, middle + 0.05)

    def guess(code, vctrl):
        return 1 / numpy.interp(vctrl, fine, sweep[code])

    runs = [plan(code, vctrl, guess(code, vctrl)) for code in chosen for vctrl in trips]
    runs += [plan(nearest, vctrl, guess(nearest, vctrl)) for vctrl in extra]
    found = simulate(header, netlist, folder, "trips", vdd, runs)
    trip = {(code, vctrl): value for (code, vctrl, _, _), value in zip(runs, found)}

    # Rerun the 4 GHz band at the other temperature end
    other = -40.0 if temp > 25 else 125.0
    drift_points = numpy.linspace(TRIP, vdd - TRIP, 5)
    runs = [plan(nearest, vctrl, guess(nearest, vctrl), spread=1.6) for vctrl in drift_points]
    drift = simulate(header, netlist, folder, "drift", vdd, runs, temp=other)
    print(f"band {nearest} at {other:g} C: " + ", ".join(f"{v:.3f} V {f / 1e9:.3f} GHz" for v, f in zip(drift_points, drift)), flush=True)

    # Work out the figures
    ranges = [(row[0], row[2]) for row in sweep]
    steps = 100 * numpy.abs(numpy.diff(sweep[:, 1])) / sweep[:-1, 1]
    inside = [code for code in range(BANDS - 1) if TARGET[0] <= sweep[code + 1, 1] and sweep[code, 1] <= TARGET[1]]
    worst = max(inside, key=lambda code: steps[code]) if inside else None
    print(f"largest band step {steps.max():.2f} % (band {int(steps.argmax())} to {int(steps.argmax()) + 1}), "
          + (f"{steps[worst]:.2f} % between centres in 3.0 to 4.5 GHz (band {worst} to {worst + 1}), " if inside else "")
          + f"{len(chosen)} bands meet 3.0 to 4.5 GHz, band {nearest} is nearest 4 GHz", flush=True)
    if numpy.any(numpy.diff(sweep[:, 1]) >= 0):
        print("note: the centre frequency does not fall at every step of the band code", flush=True)
    below, above = fine_range([trip[(code, trips[0])] for code in chosen], sweep[chosen, 1],
                              [trip[(code, trips[1])] for code in chosen])
    samples = [(vctrl, sweep[nearest, index]) for index, vctrl in enumerate(fine)]
    samples += [(vctrl, trip[(nearest, vctrl)]) for vctrl in trips + extra]
    samples.sort()
    gains = relative_gains([v for v, _ in samples], [f for _, f in samples], (TRIP, middle, vdd - TRIP))
    print("relative gain at band {}: {} per V".format(nearest, ", ".join(f"{gain:.3f}" for gain in gains)), flush=True)
    figures = {
        "f_low_ghz": sweep[:, [0, 2]].min() / 1e9,
        "f_high_ghz": sweep[:, [0, 2]].max() / 1e9,
        "center_low_ghz": sweep[:, 1].min() / 1e9,
        "center_high_ghz": sweep[:, 1].max() / 1e9,
        "overlap_pct": band_overlap(ranges),
        "fine_low_pct": below,
        "fine_high_pct": above,
        "gain_ratio": gain_ratio(gains),
        "drift_margin_pct": drift_margin(drift_points, drift, CENTRE, TRIP, vdd - TRIP),
    }

    # Plot every eighth band
    curves = {}
    for code in list(range(0, BANDS, 8)) + [BANDS - 1]:
        points = [(vctrl, sweep[code, index]) for index, vctrl in enumerate(fine)]
        points += [(vctrl, trip[(code, vctrl)]) for vctrl in trips if (code, vctrl) in trip]
        curves[code] = ([v for v, _ in points], [f for _, f in points])
    plot(Path(folder) / "tuning_curves.png", curves, corner)

    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"ngspice CPU time {used.ru_utime + used.ru_stime:.0f} s, wall time {time.time() - started:.0f} s", flush=True)
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationFailed, measure.MeasurementFailed) as failure:
        print(f"ring bench failed: {failure}", file=sys.stderr)
        sys.exit(1)
