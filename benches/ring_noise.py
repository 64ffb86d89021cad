"""Free ring with injected white noise"""

import argparse
import json
import math
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

# This folder comes first on sys.path when a bench runs as a script, and its model.py would hide the model package
sys.path[:] = [entry for entry in sys.path if Path(entry or ".").resolve() != Path(__file__).resolve().parent]

import numpy

from mdll import kit, spice
from mdll.measure import MeasurementFailed, crossings
from model import fit, noise, sources
from model.parameters import FitError, Parameters, Ring

NODE = "tap2"
# Noise samples 2 ps apart, linearly interpolated, are white within 0.1 % at the ring frequency and 3.3 % at its
# tenth harmonic. Every sample is a breakpoint, so a period costs about 4.5 times one of the ISF run (1.4 s at tt).
SAMPLE = 2e-12
# Aimed at three times the ring's own kappa, so that the edge interpolation's floor stays far below it
TARGET_KAPPA = 1.5e-8
SETTLE = 2e-9
LAGS = 3
PERIODS = 400
SEEDS = (1, 2, 3, 4)
PILOT_PERIODS = 24
BLOCKS = 8
CPU_LIMIT = 30 * 60
# The ISF's prediction must hold within this share of the measured kappa
AGREEMENT = 0.1
BOLTZMANN = 1.380649e-23
CELL_DEVICES = ("np1", "nn1", "np2", "nn2", "nlp1", "nlp2", "nln1", "nln2", "nf", "nb")


def log(text):
    print(text, flush=True)


def noise_samples(seed, count, density, step=SAMPLE):
    """Gaussian current samples (A) whose linear interpolation has the one-sided density given (A^2/Hz) below 1/step."""
    if not density > 0 or not step > 0:
        raise FitError(f"a noise density of {density!r} A^2/Hz at a step of {step!r} s")
    return numpy.random.default_rng(seed).normal(0.0, math.sqrt(density / (2 * step)), count)


def noise_deck(header, netlist, band, vctrl, samples, stop, node=NODE, step=SAMPLE):
    """The fit's loaded ring, free-running, with a current of the given samples into one node from SETTLE on."""
    times = SETTLE + step * numpy.arange(len(samples))
    points = [f"0 0 {SETTLE - step:.6e} 0"] + [f"{time:.6e} {value:.5e}" for time, value in zip(times, samples)]
    rows = [" ".join(points[index:index + 8]) for index in range(0, len(points), 8)]
    lines = ["* free ring with a white noise current into one node", fit.loaded_ring(header, netlist, band, f"{vctrl:.5f}"),
             f"Inoise 0 {node} pwl(", *(f"+ {row}" for row in rows), "+ )",
             ".options method=trap", ".save v(out_p)", f".tran {step:.3e} {stop:.5e} 0 {step:.3e} uic", ".end"]
    return "\n".join(lines) + "\n"


def accumulated_kappa(edges, lags=LAGS, blocks=BLOCKS):
    """kappa (s/sqrt(s)), its standard error and the floor (s^2) from rising edges of one or more runs.

    The timing error's variance over m periods, D(m), is fitted with a floor plus kappa^2 m T, so that an
    error that does not accumulate (edge interpolation, the noise's direct effect on the crossing) is kept
    out of kappa. The standard error comes from the scatter of the same fit over blocks of the records.
    """
    records = [sources.series(record, "ring edges", least=2) for record in (edges if isinstance(edges, (list, tuple)) else [edges])]
    if any(len(record) < blocks * (lags + 2) for record in records):
        raise FitError(f"a record holds fewer than {blocks * (lags + 2)} edges, too few for {blocks} blocks of lags up to {lags}")
    periods = [numpy.diff(record) for record in records]
    if any(numpy.any(period <= 0) for period in periods):
        raise FitError("the ring edges do not rise")
    period = float(numpy.mean(numpy.concatenate(periods)))
    if any(numpy.any(numpy.abs(p - period) > 0.25 * period) for p in periods):
        raise FitError("a ring period lies more than a quarter away from the mean, so an edge is missing or doubled")

    def fitted(parts):
        sums, counts = numpy.zeros(lags), numpy.zeros(lags)
        for part in parts:
            error = numpy.concatenate([[0.0], numpy.cumsum(part - numpy.mean(part))])
            for lag in range(1, lags + 1):
                moves = error[lag:] - error[:-lag]
                sums[lag - 1] += float(numpy.sum(moves ** 2))
                counts[lag - 1] += len(moves)
        design = numpy.stack([numpy.arange(1, lags + 1) * period, numpy.ones(lags)], axis=1)
        (slope, floor), *_ = numpy.linalg.lstsq(design, sums / counts, rcond=None)
        return float(slope), float(floor)

    slope, floor = fitted(periods)
    if not slope > 0:
        raise FitError(f"the timing error does not grow with time (slope {slope:.3g} s), so the ring holds no random walk")
    pieces = [piece for part in periods for piece in numpy.array_split(part, blocks)]
    slopes = numpy.array([fitted([piece])[0] for piece in pieces])
    error = float(numpy.std(slopes, ddof=1) / math.sqrt(len(slopes)))
    kappa = math.sqrt(slope)
    return kappa, kappa * error / (2 * slope), floor


def predicted_kappa(phases, sensitivity, density):
    """kappa of a ring whose node takes a stationary white current (one-sided A^2/Hz), from its ISF (s/C)."""
    return math.sqrt(0.5 * sources.number(density, "noise density") * sources.cycle_mean(phases, sensitivity ** 2))


def gamma_deck(header, netlist, vctrl, levels):
    """The delay cell held at each level (in_p, in_n, out_p, out_n): operating point of every device and the noise
    current into out_p."""
    first = levels[0]
    lines = ["* delay cell: device operating points and output noise current", f".include {header}", f".include {netlist}",
             "Vdd vdd 0 {vdd}", f"Vctrl vctrl 0 {vctrl:.5f}", f"Vin_p in_p 0 {first[0]:.5f}", f"Vin_n in_n 0 {first[1]:.5f}",
             f"Vout_p out_p 0 {first[2]:.5f}", f"Vout_n out_n 0 {first[3]:.5f}", "Hsense sense 0 Vout_p 1", "Rsense sense 0 1meg",
             "Xcell vdd 0 vctrl in_p in_n out_p out_n delay_cell", *fit.QUIET_INPUT, ".control"]
    for index, level in enumerate(levels):
        lines += [f"alter {name} dc = {value:.5f}" for name, value in zip(("vin_p", "vin_n", "vout_p", "vout_n"), level)]
        lines += ["op"]
        for device in CELL_DEVICES:
            lines += [f"let d{index}_{device}_{part} = @n.xcell.{device}[{part}]" for part in ("gm", "gds")]
            lines += [f"print d{index}_{device}_gm d{index}_{device}_gds"]
        lines += [f"noise v(sense) vquiet {fit.NOISE_FREQUENCIES}", f"setplot noise{2 * index + 1}",
                  f"wrdata gamma_n{index}.txt onoise_spectrum", "setplot const"]
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def implied_gamma(white, conductances, temperature):
    """gamma of white = 4kT gamma sum(t^2 gm) for one bias point of the delay cell, and that sum (S).

    conductances holds gm and gds of each device of CELL_DEVICES. The footer node src is the only node not held,
    so a device's noise reaches out_p whole (pMOS on out_p), less the share that src returns through the
    out_p nMOS (nMOS on out_p), or by that share alone (the out_n nMOS and the footers).
    """
    missing = [device for device in CELL_DEVICES if device not in conductances]
    if missing:
        raise FitError(f"no operating point of {', '.join(missing)}")
    value = {device: tuple(map(float, conductances[device])) for device in CELL_DEVICES}
    if any(not all(math.isfinite(part) for part in pair) for pair in value.values()):
        raise FitError("a device's gm or gds is not a number")
    source = {device: value[device][0] + value[device][1] for device in ("nn1", "nn2", "nln1", "nln2")}
    total = sum(source.values()) + value["nf"][1] + value["nb"][1]
    if not total > 0:
        raise FitError("the footer node has no conductance at this bias point")
    share = (source["nn2"] + source["nln2"]) / total
    transfer = {"np2": 1.0, "nlp2": 1.0, "nn2": 1 - share, "nln2": 1 - share, "nn1": share, "nln1": share, "nf": share, "nb": share,
                "np1": 0.0, "nlp1": 0.0}
    weighted = sum(transfer[device] ** 2 * value[device][0] for device in CELL_DEVICES)
    if not weighted > 0:
        raise FitError("the delay cell's devices give no gm at this bias point")
    return white / (4 * BOLTZMANN * (temperature + 273.15) * weighted), weighted


def gamma_check(header, netlist, folder, vctrl, temperature, phases, sensitivity, levels):
    """.noise at the kicks' bias points of a node against 4kT gm of the same devices: gamma at each point, and
    the gamma that the ISF weighs into kappa."""
    text = spice.run(gamma_deck(header, netlist, vctrl, levels), folder, "gamma")
    values = spice.measures(text)
    gammas, weighted, whites = [], [], []
    for index in range(len(levels)):
        try:
            conductances = {device: (values[f"d{index}_{device}_gm"], values[f"d{index}_{device}_gds"]) for device in CELL_DEVICES}
        except KeyError as missing:
            raise FitError(f"gamma: no {missing.args[0]} in the log") from None
        white, _ = sources.white_and_flicker(*fit.spectrum(Path(folder) / f"gamma_n{index}.txt"))
        gamma, conductance = implied_gamma(white, conductances, temperature)
        gammas.append(gamma)
        weighted.append(conductance)
        whites.append(white)
    gammas, weighted, whites = map(numpy.array, (gammas, weighted, whites))
    overall = sources.cycle_mean(phases, sensitivity ** 2 * whites) / sources.cycle_mean(
        phases, sensitivity ** 2 * 4 * BOLTZMANN * (temperature + 273.15) * weighted)
    return gammas, overall


def power_deck(header, netlist, band, vctrl, stop):
    lines = ["* free ring: supply current", fit.loaded_ring(header, netlist, band, f"{vctrl:.5f}"),
             ".options method=trap", ".save v(out_p) i(vdd)", f".tran 1p {stop:.5e} 0 2p uic", ".end"]
    return "\n".join(lines) + "\n"


def mean_power(time, out_p, current, vdd, start):
    """Supply power (W) over the whole periods after start, between the first and last rising edges of out_p."""
    edges = crossings(time, out_p, vdd / 2, "rise")
    edges = edges[edges > start]
    if len(edges) < 3:
        raise MeasurementFailed(f"{len(edges)} rising edges after {start * 1e9:g} ns, too few for a mean power")
    chosen = (time >= edges[0]) & (time <= edges[-1])
    charge = numpy.trapezoid(current[chosen], time[chosen])
    return -vdd * float(charge) / (time[chosen][-1] - time[chosen][0])


def figure_of_merit(kappa, f0, power, offset=1e6):
    """L(offset) in dBc/Hz of the free ring from its white kappa, and the figure of merit L - 20 log(f0/offset) + 10 log(P/1 mW)."""
    level = float(noise.free_running(kappa, 0.0, offset, f0))
    return level, level - 20 * math.log10(f0 / offset) + 10 * math.log10(power / 1e-3)


def edges_of(folder, name, vdd, start):
    waves = spice.read_raw(Path(folder) / f"{name}.raw")
    if "v(out_p)" not in waves:
        raise MeasurementFailed(f"{name}: no v(out_p) in the raw file")
    edges = crossings(waves["time"], waves["v(out_p)"], vdd / 2, "rise")
    return edges[edges > start]


def main(corner, out, parameters_path, periods, seeds):
    out = Path(out).resolve()
    header, netlist = fit.signoff_or_local(corner, out, None, None)
    vdd, temperature, _ = fit.corner_values(corner, header)
    parameters = Parameters.load(parameters_path)
    band, vctrl = parameters.noise["ring_band"], parameters.noise["ring_vctrl"]
    # The fit kicks at the period of its table before the scale to the core's loads, so the same deck runs here
    guess = Ring(parameters.rings[0]).period(band, vctrl) * parameters.runs.get("ring_scale", 1.0)
    log(f"ring noise at {corner}, {temperature:g} C: band {band}, vctrl {vctrl:.4f} V from {parameters_path}")

    # Fit's ISF at the node
    period, found = fit.isf(header, netlist, out, vdd, band, vctrl, guess)
    phases, sensitivity, levels = found[NODE]
    cpu = fit.cpu_of(out, "isf")

    # .noise against 4kT gamma gm at the node's kicks
    gammas, gamma = gamma_check(header, netlist, out, vctrl, temperature, phases, sensitivity, levels)
    cpu += fit.cpu_of(out, "gamma")
    log(f"gamma implied by .noise at {NODE}'s {len(gammas)} bias points: {gammas.min():.3f} to {gammas.max():.3f}, "
        f"{gamma:.3f} as the ISF weighs them")

    # Supply power and the fit's figure of merit
    stop = SETTLE + 12 * period
    spice.run(power_deck(header, netlist, band, vctrl, stop), out, "power", raw=True)
    cpu += fit.cpu_of(out, "power")
    waves = spice.read_raw(out / "power.raw")
    power = mean_power(waves["time"], waves["v(out_p)"], waves["i(vdd)"], vdd, SETTLE)
    level, merit = figure_of_merit(parameters.ring_kappa, 1 / period, power)
    log(f"free ring with its tap buffers: {power * 1e3:.4f} mW; the fit's kappa {parameters.ring_kappa:.4g} s^0.5 gives "
        f"L(1 MHz) {level:.1f} dBc/Hz and a figure of merit of {merit:.1f} dB (estimate from the ISF and .noise)")
    summary = {"corner": corner, "band": band, "vctrl": vctrl, "period_s": period, "power_w": power, "kappa_fit": parameters.ring_kappa,
               "l_1mhz_dbc": level, "merit_db": merit, "gamma_points": gammas.tolist(), "gamma_isf": gamma}
    if periods == 0:
        log(f"no noise runs asked for; {cpu / 60:.2f} minutes of ngspice CPU in all")
        (out / "ring_noise.json").write_text(json.dumps(summary, indent=1) + "\n")
        return summary

    # Density aimed at the target kappa
    density = 2 * TARGET_KAPPA ** 2 / sources.cycle_mean(phases, sensitivity ** 2)
    expected = predicted_kappa(phases, sensitivity, density)
    log(f"white current into {NODE}: {density:.4g} A^2/Hz one-sided, samples {SAMPLE * 1e12:g} ps apart, "
        f"kappa from the ISF {expected:.4g} s^0.5")

    # Pilot run for the CPU a period
    count = int(PILOT_PERIODS * period / SAMPLE)
    stop = SETTLE + count * SAMPLE
    spice.run(noise_deck(header, netlist, band, vctrl, noise_samples(0, count, density), stop), out, "pilot", raw=True)
    pilot = fit.cpu_of(out, "pilot")
    cpu += pilot
    each = pilot / PILOT_PERIODS
    planned = each * (SETTLE / period + periods + 4)
    log(f"pilot: {pilot:.1f} s of ngspice CPU for {PILOT_PERIODS} periods with noise, {each:.3f} s a period; "
        f"{len(seeds)} runs of {periods} periods planned at {planned / 60:.1f} minutes each")
    if planned > CPU_LIMIT:
        raise FitError(f"a run of {periods} periods would take {planned / 60:.1f} minutes of CPU, over {CPU_LIMIT / 60:.0f}")

    # Seeded runs, one a worker
    count = int((periods + 4) * period / SAMPLE)
    stop = SETTLE + count * SAMPLE

    def one(seed):
        name = f"noise_s{seed}"
        spice.run(noise_deck(header, netlist, band, vctrl, noise_samples(seed, count, density), stop), out, name, raw=True)
        log(f"  {name}: {fit.cpu_of(out, name):.1f} s of ngspice CPU")
        return edges_of(out, name, vdd, SETTLE + 2 * period)

    with ThreadPoolExecutor(2) as pool:
        records = list(pool.map(one, seeds))
    cpu += sum(fit.cpu_of(out, f"noise_s{seed}") for seed in seeds)
    kappa, error, floor = accumulated_kappa(records)
    separate = [accumulated_kappa(record)[0] for record in records]
    ratio = kappa / expected
    log(f"kappa from the accumulated timing error: {kappa:.4g} +- {error:.2g} s^0.5 over {sum(map(len, records))} edges "
        f"(seeds {', '.join(f'{seed}: {value:.4g}' for seed, value in zip(seeds, separate))}), floor {math.sqrt(max(floor, 0)) * 1e15:.1f} fs")
    log(f"ratio to the ISF's prediction {ratio:.3f}; {cpu / 60:.2f} minutes of ngspice CPU in all")
    summary.update({"node": NODE, "density_a2_hz": density, "kappa_isf": expected, "kappa_run": kappa, "kappa_error": error,
                    "kappa_seeds": separate, "floor_s": math.sqrt(max(floor, 0)), "ratio": ratio, "periods": periods,
                    "seeds": list(seeds), "cpu_s": cpu, "cpu_s_per_period": each})
    (out / "ring_noise.json").write_text(json.dumps(summary, indent=1) + "\n")
    if abs(ratio - 1) > AGREEMENT:
        raise FitError(f"the ISF at {NODE} predicts {expected:.4g} s^0.5 where the ring gives {kappa:.4g}, "
                       f"outside {AGREEMENT * 100:.0f} %")
    return summary


if __name__ == "__main__":
    parser = argparse.ArgumentParser(description="free ring with injected white noise against the ISF's prediction")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--out", default=None)
    parser.add_argument("--parameters", default=None)
    parser.add_argument("--periods", type=int, default=PERIODS)
    parser.add_argument("--seeds", type=int, nargs="+", default=list(SEEDS))
    arguments = parser.parse_args()
    out = arguments.out or kit.ROOT / "build" / "ring_noise" / arguments.corner
    parameters = arguments.parameters or kit.ROOT / "build" / "fit" / arguments.corner / "parameters.json"
    try:
        main(arguments.corner, out, parameters, arguments.periods, arguments.seeds)
    except (spice.SimulationFailed, MeasurementFailed, FitError) as failure:
        print(f"ring noise failed: {failure}")
        sys.exit(1)
