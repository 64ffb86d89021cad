"""Loop gain and bandwidth of the sampled phase-error transfer"""

import copy
import dataclasses
import math

import numpy

from model.loop import Controls, Loop
from model.parameters import REF_PERIOD, FitError

SETTLING_PERIODS = 60
START_OFFSET = 0.01
# A small step, so the gain is taken at the point and not averaged over a curved stretch of the tuning law, and
# so that the errors stay within the pulse reach of the zero (0.5 mV is about 4 ps of error at tt)
GAIN_STEP = 0.0005
GAIN_RANGE = (1e-4, 0.5)
GAIN_PERIODS = 6


def response(g, frequency):
    """|E(f)| of the tracking transfer g z^-1 / (1 - (1 - g) z^-1), sampled at the reference rate."""
    z = numpy.exp(2j * math.pi * numpy.asarray(frequency, float) * REF_PERIOD)
    return numpy.abs(g / z / (1 - (1 - g) / z))


def bandwidth(g):
    """-3 dB frequency (Hz) of the sampled transfer with loop gain g."""
    if not 0 < g < 1:
        raise FitError(f"loop gain {g!r} is outside 0 to 1, so the sampled transfer has no -3 dB point")
    cosine = (1 + (1 - g) ** 2 - 2 * g * g) / (2 * (1 - g))
    if cosine < -1:
        raise FitError(f"loop gain {g:.3f} keeps the transfer above -3 dB up to half the reference")
    return math.acos(cosine) / (2 * math.pi * REF_PERIOD)


def fit_decay(errors, least=3):
    """g, final value and first offset of errors[k] = final + amplitude (1 - g)^k, by least squares over g."""
    errors = numpy.asarray(errors, float)
    if errors.ndim != 1 or len(errors) < least or not numpy.all(numpy.isfinite(errors)):
        raise FitError(f"a decay fit needs {least} or more finite errors")
    k = numpy.arange(len(errors))
    best = None
    for ratio in 1 - numpy.geomspace(GAIN_RANGE[0], GAIN_RANGE[1], 3000):
        design = numpy.stack([numpy.ones_like(k, dtype=float), ratio ** k], axis=1)
        solution, residual, *_ = numpy.linalg.lstsq(design, errors, rcond=None)
        cost = float(numpy.sum((design @ solution - errors) ** 2))
        if best is None or cost < best[0]:
            best = (cost, ratio, solution)
    _, ratio, (final, amplitude) = best
    if not GAIN_RANGE[0] < 1 - ratio < GAIN_RANGE[1]:
        raise FitError(f"the decay fit ended on the edge of its range (g = {1 - ratio:.3g})")
    return 1 - ratio, float(final), float(amplitude)


def loop_at(parameters, temperature=None, **arguments):
    """A loop at the temperature given, or at the corner's own."""
    loop = Loop(parameters, **arguments)
    if temperature is not None and temperature != parameters.temperature:
        loop.set_temperature(temperature)
    return loop


def locked_at(parameters, band, n, vctrl, temperature=None):
    """A copy of the parameters whose loop locks at vctrl: N ring periods there last the reference period plus
    the injection lead and the detector's offset.

    Every ring table is scaled by one factor, as a temperature drift would move it, so the relative gain stays.
    """
    moved = copy.deepcopy(parameters)
    loop = loop_at(parameters, temperature)
    scale = n / (REF_PERIOD + parameters.injection_lead + loop.blocks.offset) / loop.frequency(band, vctrl)
    for table in moved.rings:
        table.frequency = (numpy.asarray(table.frequency) * scale).tolist()
    return moved


def settle(parameters, band, trim, n, vctrl, periods=SETTLING_PERIODS, seed=0, temperature=None):
    """e[k] of the model from the align step with vctrl given, noise left out; the first comparison is e[0]."""
    quiet = dataclasses.replace(parameters, reference_jitter=0.0, ring_kappa=0.0)
    loop = loop_at(quiet, temperature, seed=seed, vctrl=vctrl)
    nsel = (n - 12) // 2
    base = Controls(band=band, trim=trim, nsel=nsel, inj_en=False, align=False, pfd_en=False, cal_up=False, cal_dn=False,
                    cnt_en=False, cnt_rst_n=True, pre=False, bias_en=True)
    loop.period(base)
    loop.period(dataclasses.replace(base, align=True, inj_en=True))
    errors = [loop.period(dataclasses.replace(base, inj_en=True, pfd_en=True)).error for _ in range(periods + 1)][1:]
    return numpy.array(errors)


def model_gain(parameters, band, trim, n, vctrl, temperature=None):
    """g of the model's own response locked at vctrl, from two runs started a small step either side of it.

    The difference of their errors decays as (1 - g)^k with nothing of the settled error left in it, which
    holds even where g is too small to settle within a run. The runs take the ring, pump and detector at the
    temperature given, the corner's own by default.
    """
    moved = locked_at(parameters, band, n, vctrl, temperature)
    above = settle(moved, band, trim, n, vctrl + GAIN_STEP, GAIN_PERIODS + 1, temperature=temperature)
    below = settle(moved, band, trim, n, vctrl - GAIN_STEP, GAIN_PERIODS + 1, temperature=temperature)
    difference = above - below
    if not numpy.all(numpy.isfinite(difference)) or numpy.any(difference == 0):
        raise FitError(f"the model missed a comparison while settling at {vctrl:.3f} V")
    ratios = difference[1:] / difference[:-1]
    return float(1 - numpy.median(ratios))


def lock_vctrl(parameters, band, n, temperature=None, required=True):
    """vctrl at which the model locks in the band given at the temperature given: N ring periods last the
    reference period plus the injection lead and the detector's offset. None where no vctrl from 0.15 V to
    vdd - 0.15 V reaches it, unless required."""
    loop = loop_at(parameters, temperature)
    grid = numpy.linspace(0.15, parameters.vdd - 0.15, 561)
    frequencies = numpy.array([loop.frequency(band, vctrl) for vctrl in grid])
    target = n / (REF_PERIOD + parameters.injection_lead + loop.blocks.offset)
    best = int(numpy.argmin(numpy.abs(frequencies - target)))
    if abs(frequencies[best] / target - 1) > 0.005:
        if not required:
            return None
        raise FitError(f"band {band} does not reach {target / 1e9:.3f} GHz between 0.15 V and vdd - 0.15 V")
    return float(grid[best])
