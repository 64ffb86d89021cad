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
    assert noise.accumulated_jitter(1e-9, 100e-9) == pytest.approx(1e-9 * math.sqrt(100e-9))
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
    assert variance == pytest.approx(kappa ** 2 * ring_period * (n - 1) / 2, rel=0.03)


def test_reference_jitter_passes_to_every_edge():
    print("a white reference of 0.3 ps rms without a loop gives 0.3 ps rms at the output over all offsets")
    variance = full_band(16, "reference", (0.3e-12) ** 2)
    assert math.sqrt(variance) == pytest.approx(0.3e-12, rel=0.02)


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
    assert second["reference"] == pytest.approx(2 * first["reference"], rel=1e-6)
    assert second["total"] ** 2 == pytest.approx(sum(value ** 2 for name, value in second.items() if name != "total"), rel=1e-9)
    assert second["total"] > 1.9 * first["total"]
