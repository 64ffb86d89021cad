"""Phase noise and random jitter estimate"""

import math

import numpy

from model import sources
from model.loop import Loop
from model.parameters import REF_PERIOD, FitError

BAND = (10e3, 125e6)
POINTS = 600
SOURCES = ("reference", "ring white", "ring flicker", "pump")


def accumulated_jitter(kappa, span):
    """rms timing error (s) of a free ring with white noise after span seconds: kappa sqrt(span)."""
    return kappa * math.sqrt(span)


def free_running(kappa, flicker, frequency, f0):
    """L(f) in dBc/Hz of the free ring: white accumulated jitter kappa (s/sqrt(s)) and flicker term (1/f of y)."""
    frequency = numpy.asarray(frequency, float)
    time_density = (2 * kappa ** 2 + flicker / frequency) / (2 * math.pi * frequency) ** 2
    return 10 * numpy.log10((2 * math.pi * f0) ** 2 * time_density / 2)


def edge_spectrum(n, g, frequency, source, level, pump_gain=0.0):
    """Two-sided PSD (s^2/Hz) of the output edge times for one source, through the sampled loop.

    Each reference period k holds N output edges j = 0..N-1, the first of them injected. The ring's relative
    period error d[k] follows d[k+1] = d[k] - (g/Tref) e[k] - pump_gain q[k], and the detector sees
    e[k] = r[k] + Tref (d[k] + y[k]) + w_N[k] - r[k+1]. Edge j lies at r[k] + j T (d[k] + y[k]) + w_j[k].
    level is the white variance per period (reference, ring white, pump charge) or a function of frequency
    giving the per-period spectral density (ring flicker).
    """
    frequency = numpy.asarray(frequency, float)
    level = level(frequency) if callable(level) else level
    ring_period = REF_PERIOD / n
    z = numpy.exp(2j * math.pi * frequency * REF_PERIOD)
    j = numpy.arange(n)
    phases = numpy.exp(-2j * math.pi * frequency[:, None] * j[None, :] * ring_period)
    loop = 1 / (z - 1 + g)
    total = numpy.zeros_like(frequency)
    if source == "reference":
        d = -(g / REF_PERIOD) * (1 - z) * loop
        gains = 1 + j[None, :] * ring_period * d[:, None]
        total = numpy.abs((gains * phases).sum(axis=1)) ** 2 * level
    elif source == "ring white":
        d = -(g / REF_PERIOD) * loop
        for i in range(1, n + 1):
            gains = (j[None, :] >= i) + j[None, :] * ring_period * d[:, None]
            total = total + numpy.abs((gains * phases).sum(axis=1)) ** 2 * level / n
    elif source == "ring flicker":
        d = -g * loop
        gains = j[None, :] * ring_period * (1 + d[:, None])
        total = numpy.abs((gains * phases).sum(axis=1)) ** 2 * level
    elif source == "pump":
        d = -pump_gain * loop
        gains = j[None, :] * ring_period * d[:, None]
        total = numpy.abs((gains * phases).sum(axis=1)) ** 2 * level
    else:
        raise FitError(f"no noise source {source!r}")
    return ring_period / n * total


class Estimate:
    """Phase noise by source and rms jitter at the output, from the ISF and .noise through the loop's transfers."""

    def __init__(self, parameters, n=16, trim=None, band=None, vctrl=None):
        noise = parameters.noise
        needed = ("ring_kappa", "ring_flicker", "pump_white", "pump_flicker", "reference_jitter", "ring_band", "ring_vctrl")
        missing = [name for name in needed if name not in noise or not math.isfinite(noise[name])]
        if missing:
            raise FitError(f"the parameters hold no noise terms {', '.join(missing)}")
        self.parameters = parameters
        self.n = n
        self.band = noise["ring_band"] if band is None else band
        self.vctrl = noise["ring_vctrl"] if vctrl is None else vctrl
        loop = Loop(parameters)
        self.f0 = n / REF_PERIOD
        kn = (loop.frequency(self.band, self.vctrl + 1e-3) - loop.frequency(self.band, self.vctrl - 1e-3)) / 2e-3 / self.f0
        if trim is None:
            trim = min(range(16), key=lambda code: abs(kn * parameters.pump(code, self.vctrl) * parameters.pulse(self.vctrl)
                                                       * REF_PERIOD / parameters.c_ctrl - 0.09))
        self.trim = trim
        current = 0.5 * (parameters.pump(trim, self.vctrl, "up") + parameters.pump(trim, self.vctrl, "down")) * parameters.pulse(self.vctrl)
        self.g = kn * current * REF_PERIOD / parameters.c_ctrl
        self.pump_gain = kn / parameters.c_ctrl
        self.on_time = parameters.overlap
        self.noise = noise

    def spectra(self, frequency):
        """One-sided PSD of the output edge times (s^2/Hz) for each source."""
        noise = self.noise
        on = self.on_time
        levels = {
            "reference": noise["reference_jitter"] ** 2,
            "ring white": noise["ring_kappa"] ** 2 * REF_PERIOD,
            "ring flicker": lambda f: sources.flicker_level(noise["ring_flicker"], f),
            "pump": lambda f: sources.pump_level(noise["pump_white"], noise["pump_flicker"], on, f),
        }
        found = {}
        for source in SOURCES:
            found[source] = 2 * edge_spectrum(self.n, self.g, frequency, source, levels[source], self.pump_gain)
        return found

    def phase_noise(self, frequency):
        """L(f) in dBc/Hz for each source and in total."""
        spectra = self.spectra(frequency)
        spectra["total"] = sum(spectra.values())
        return {name: 10 * numpy.log10((2 * math.pi * self.f0) ** 2 * value / 2) for name, value in spectra.items()}

    def jitter(self, band=BAND):
        """rms jitter (s) over band, each source and in total."""
        frequency = numpy.geomspace(band[0], band[1], POINTS)
        spectra = self.spectra(frequency)
        result = {name: math.sqrt(numpy.trapezoid(value, frequency)) for name, value in spectra.items()}
        result["total"] = math.sqrt(sum(value ** 2 for value in result.values()))
        return result


def plot(estimate, path, title):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    frequency = numpy.geomspace(1e4, 1.25e8, 300)
    curves = estimate.phase_noise(frequency)
    figure, axes = pyplot.subplots(figsize=(5.6, 3.8))
    for name, values in curves.items():
        axes.semilogx(frequency, values, label=name, linewidth=2 if name == "total" else 1)
    axes.set_xlabel("offset (Hz)")
    axes.set_ylabel("L(f) (dBc/Hz)")
    axes.set_title(title, fontsize=9)
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(path, dpi=80)
    pyplot.close(figure)


if __name__ == "__main__":
    import sys

    from model.parameters import Parameters

    if len(sys.argv) != 3:
        print("usage: python3 -m model.noise PARAMETERS_JSON PLOT_PNG")
        sys.exit(2)
    parameters = Parameters.load(sys.argv[1])
    estimate = Estimate(parameters, n=16)
    found = estimate.jitter()
    print(f"{parameters.source}: N = 16, band {estimate.band}, trim {estimate.trim}, g {estimate.g:.3f}")
    print("random jitter, 10 kHz to 125 MHz, an estimate from the ISF and .noise: "
          + ", ".join(f"{name} {value * 1e12:.3f} ps" for name, value in found.items()))
    plot(estimate, sys.argv[2], f"Phase noise at {parameters.corner}, N = 16, model fitted by model.fit to schematic block runs\n"
                                f"(estimate from the ISF and .noise, not a noise simulation)")
    print(f"plot written to {sys.argv[2]}")
