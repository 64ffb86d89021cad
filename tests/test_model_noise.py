"""Phase noise and jitter estimate"""

import math

import numpy
import pytest

from model import noise
from model.parameters import REF_PERIOD, FitError, nominal


def full_band(n, source, level, g=0.0):
    """Variance of the output edge times: the one-sided PSD integrated up to half the edge rate."""
    frequency = numpy.linspace(1.0, n / REF_PERIOD / 2, 40001)
    return numpy.trapezoid(2 * noise.edge_spectrum(n, g, frequency, source, level), frequency)


def test_white_ring_accumulates_as_the_square_root_of_time():
    print("a white-noise ring: sigma(tau) = kappa sqrt(tau), twice as large after four times as long")
    assert noise.accumulated_jitter(1e-9, 100e-9) == pytest.approx(1e-9 * math.sqrt(100e-9), rel=1e-9, abs=0)
    assert noise.accumulated_jitter(1e-9, 400e-9) == pytest.approx(2 * noise.accumulated_jitter(1e-9, 100e-9))


def test_free_ring_phase_noise_is_the_textbook_one():
    print("L(f) = Gamma_rms^2 (i^2/df) / (2 q_max^2 (2 pi f)^2) with Gamma = h q_max w0")
    h_rms, density, f0, q_max = 1e3, 4e-24, 4e9, 3e-15
    gamma_rms = h_rms * q_max * 2 * math.pi * f0
    offsets = numpy.array([1e5, 1e6, 1e7])
    textbook = 10 * numpy.log10(gamma_rms ** 2 * density / (2 * q_max ** 2 * (2 * math.pi * offsets) ** 2))
    kappa = math.sqrt(h_rms ** 2 * density / 2)
    assert noise.free_running(kappa, 0.0, offsets, f0) == pytest.approx(textbook, abs=0.01)


def test_injected_ring_holds_the_mean_of_its_accumulated_variance():
    print("without a loop the ring's white noise over all offsets gives kappa^2 T (N - 1) / 2, the mean over the edges")
    kappa, n = 1e-9, 16
    ring_period = REF_PERIOD / n
    variance = full_band(n, "ring white", kappa ** 2 * REF_PERIOD)
    assert variance == pytest.approx(kappa ** 2 * ring_period * (n - 1) / 2, rel=0.03, abs=0)


def test_reference_jitter_passes_to_every_edge():
    print("a white reference of 0.3 ps rms without a loop gives 0.3 ps rms at the output over all offsets")
    variance = full_band(16, "reference", (0.3e-12) ** 2)
    assert math.sqrt(variance) == pytest.approx(0.3e-12, rel=0.02, abs=0)


def test_estimate_without_noise_terms_raises():
    print("parameters with no noise terms are refused")
    with pytest.raises(FitError):
        noise.Estimate(nominal())


def test_estimate_is_led_by_the_largest_source():
    print("doubling the reference jitter of a set led by it doubles the total, and the sources add in power")
    parameters = nominal()
    parameters.noise = {"ring_kappa": 1e-10, "ring_flicker": 0.0, "pump_white": 0.0, "pump_flicker": 0.0,
                        "reference_jitter": 0.5e-12, "ring_band": 14, "ring_vctrl": 0.35}
    first = noise.Estimate(parameters).jitter()
    parameters.noise["reference_jitter"] = 1e-12
    second = noise.Estimate(parameters).jitter()
    assert second["reference"] == pytest.approx(2 * first["reference"], rel=1e-6, abs=0)
    assert second["total"] ** 2 == pytest.approx(sum(value ** 2 for name, value in second.items() if name != "total"), rel=1e-9, abs=0)
    assert second["total"] > 1.9 * first["total"]


def recurrence(source, n, g, periods, level, pump_gain, seed=1):
    """Edge times of the sampled loop in the time domain: d[k+1] = d[k] - (g/Tref) e[k] - pump_gain q[k]."""
    random = numpy.random.default_rng(seed)
    ring_period = REF_PERIOD / n
    j = numpy.arange(n)
    edges = numpy.zeros((periods, n))
    d = 0.0
    following = random.normal(0.0, math.sqrt(level))
    for k in range(periods):
        charge = 0.0
        if source == "reference":
            present, following = following, random.normal(0.0, math.sqrt(level))
            edges[k] = present + j * ring_period * d
            error = present + REF_PERIOD * d - following
        elif source == "ring white":
            walk = numpy.concatenate([[0.0], numpy.cumsum(random.normal(0.0, math.sqrt(level / n), n))])
            edges[k] = walk[:n] + j * ring_period * d
            error = REF_PERIOD * d + walk[n]
        elif source == "ring flicker":
            y = random.normal(0.0, math.sqrt(level))
            edges[k] = j * ring_period * (d + y)
            error = REF_PERIOD * (d + y)
        else:
            charge = random.normal(0.0, math.sqrt(level))
            edges[k] = j * ring_period * d
            error = REF_PERIOD * d
        d = d - g / REF_PERIOD * error - pump_gain * charge
    return edges.ravel()


def periodogram(values, step, length):
    """Two-sided PSD by Hann-windowed segments, averaged."""
    window = numpy.hanning(length)
    segments = values[: len(values) // length * length].reshape(-1, length)
    segments = segments - segments.mean(axis=1, keepdims=True)
    power = numpy.abs(numpy.fft.rfft(segments * window, axis=1)) ** 2
    return numpy.fft.rfftfreq(length, step), step * power.mean(axis=0) / numpy.sum(window ** 2)


@pytest.mark.parametrize("source, level, pump_gain", [("reference", 1e-24, 0.0), ("ring white", 1e-24, 0.0),
                                                      ("ring flicker", 1e-6, 0.0), ("pump", 1e-34, 1e9)])
def test_edge_spectrum_matches_the_recurrence_in_time(source, level, pump_gain):
    print(f"{source}: white noise through d[k+1] = d[k] - (g/Tref) e[k] at g = 0.1, 32768 periods, seed 1, "
          "band by band within 15 %; d[k+1] = (1 - g) d[k] - ... moves the lowest band of the ring and pump by 40 % or more")
    n, g = 16, 0.1
    edges = recurrence(source, n, g, 2 ** 15, level, pump_gain)
    frequency, measured = periodogram(edges, REF_PERIOD / n, 512 * n)
    for low, high in ((0.5e6, 2e6), (2e6, 8e6), (8e6, 32e6), (32e6, 125e6), (125e6, 2e9)):
        chosen = (frequency >= low) & (frequency < high)
        expected = noise.edge_spectrum(n, g, frequency[chosen], source, level, pump_gain).mean()
        assert measured[chosen].mean() == pytest.approx(expected, rel=0.15, abs=0), f"{low / 1e6:g} to {high / 1e6:g} MHz"
