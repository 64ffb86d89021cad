"""Loop model"""

import dataclasses
import json

import numpy
import pytest

from model import compare, fit, transfer
from model.loop import Controls, Loop
from model.parameters import REF_PERIOD, FitError, Parameters, Ring, RingTable, nominal

MDLL = Controls(band=14, trim=2, nsel=2, inj_en=True, align=False, pfd_en=True, cal_up=False, cal_dn=False,
                cnt_en=False, cnt_rst_n=True, pre=False, bias_en=True)
QUIET = dataclasses.replace(nominal(), reference_jitter=0.0, ring_kappa=0.0)


def test_gain_comes_out_of_the_model_equations():
    print("g of the model's settling against Kn Icp / (C f_ref), half of it with twice the capacitor, 1.5 times with a pulse gain of 1.5")
    vctrl = 0.35
    band, trim = 14, 2
    ring = Ring(QUIET.rings[0])
    expected = ring.relative_gain(band, vctrl) * QUIET.pump(trim, vctrl) * REF_PERIOD / QUIET.c_ctrl
    g = transfer.model_gain(QUIET, band, trim, 16, vctrl)
    assert g == pytest.approx(expected, rel=0.05)
    doubled = dataclasses.replace(QUIET, c_ctrl=2 * QUIET.c_ctrl)
    assert transfer.model_gain(doubled, band, trim, 16, vctrl) == pytest.approx(g / 2, rel=0.05)
    stronger = dataclasses.replace(QUIET, pulse_gain=[1.5, 1.5, 1.5])
    assert transfer.model_gain(stronger, band, trim, 16, vctrl) == pytest.approx(1.5 * g, rel=0.05)
    with pytest.raises(FitError):
        dataclasses.replace(QUIET, pulse_gain=[1.5, 1.5])


def test_bandwidth_of_the_sampled_transfer():
    print("-3 dB of g = 0.05, 0.09 and 0.14: 2.0, 3.8 and 6.0 MHz")
    assert transfer.bandwidth(0.09) / 1e6 == pytest.approx(3.76, abs=0.03)
    assert transfer.bandwidth(0.05) / 1e6 == pytest.approx(2.04, abs=0.03)
    assert transfer.bandwidth(0.14) / 1e6 == pytest.approx(6.01, abs=0.03)
    assert transfer.response(0.09, transfer.bandwidth(0.09)) == pytest.approx(2 ** -0.5, rel=1e-6)
    with pytest.raises(FitError):
        transfer.bandwidth(0.0)


def test_decay_fit_recovers_g_and_final_value():
    print("e[k] = 3 ps + 70 ps x 0.91^k gives g 0.09 and 3 ps")
    k = numpy.arange(50)
    g, final, amplitude = transfer.fit_decay(3e-12 + 70e-12 * 0.91 ** k)
    assert g == pytest.approx(0.09, abs=5e-4)
    assert final == pytest.approx(3e-12, abs=0.05e-12)
    assert amplitude == pytest.approx(70e-12, rel=0.01)
    with pytest.raises(FitError):
        transfer.fit_decay([1e-12, numpy.nan, 1e-12, 1e-12])


def test_agreement_takes_the_worse_of_gain_and_shape_in_either_order():
    print("a response with another g, and one with another amplitude, each judged by its larger error")
    k = numpy.arange(50)
    model = 70e-12 * 0.91 ** k
    slower = 70e-12 * 0.94 ** k
    result = compare.agreement(slower, model)
    assert result["gain_error_pct"] == pytest.approx(100 * 0.03 / 0.09, rel=0.02)
    assert result["model_error_pct"] == max(result["gain_error_pct"], result["shape_error_pct"])
    larger = 100e-12 * 0.91 ** k
    result = compare.agreement(larger, model)
    assert result["gain_error_pct"] == pytest.approx(0, abs=0.5)
    assert result["shape_error_pct"] == pytest.approx(30, rel=0.02)
    assert result["model_error_pct"] == result["shape_error_pct"]
    with pytest.raises(FitError):
        compare.agreement(model[:10], model)


def test_mdll_counts_n_edges_and_settles():
    print("from the align step the loop settles and the counter sees exactly N edges a period")
    loop = Loop(QUIET, vctrl=0.36)
    start = dataclasses.replace(MDLL, inj_en=False, pfd_en=False)
    loop.period(start)
    loop.period(dataclasses.replace(start, align=True, inj_en=True))
    errors = [loop.period(MDLL).error for _ in range(80)]
    assert errors[-1] == pytest.approx(errors[-2], abs=0.05e-12)
    assert abs(errors[1]) > 20e-12 > abs(errors[-1] - errors[-2]) * 100
    counted = dataclasses.replace(MDLL, cnt_en=True)
    loop.period(dataclasses.replace(MDLL, cnt_rst_n=False))
    first = loop.period(counted).count
    last = [loop.period(counted).count for _ in range(10)][-1]
    assert last - first == 10 * 16


def test_error_sign_follows_the_ring():
    print("a ring that runs fast has its Nth edge early, so e < 0, and the pump raises vctrl less than it lowers it")
    loop = Loop(QUIET, vctrl=0.36)
    start = dataclasses.replace(MDLL, inj_en=False, pfd_en=False)
    loop.period(start)
    loop.period(dataclasses.replace(start, align=True, inj_en=True))
    loop.period(MDLL)
    before = loop.state.vctrl
    observed = loop.period(MDLL)
    assert observed.error < -10e-12
    assert observed.vctrl < before


def test_settled_error_follows_offset_and_mismatch():
    print("offset -5 ps, overlap 25 ps and down 1 % stronger than up settle at -5 + 0.25 ps, and +5.25 with the offset's sign swapped")
    for offset in (-5e-12, 5e-12):
        parameters = dataclasses.replace(QUIET, offset=offset, leakage=[0.0, 0.0, 0.0])
        loop = Loop(parameters, vctrl=0.352)
        start = dataclasses.replace(MDLL, inj_en=False, pfd_en=False)
        loop.period(start)
        loop.period(dataclasses.replace(start, align=True, inj_en=True))
        errors = [loop.period(MDLL).error for _ in range(200)]
        assert errors[-1] == pytest.approx(offset + 0.25e-12, abs=0.05e-12)


def test_reference_loss_pumps_down():
    print("with no reference edge and the detector on, vctrl falls by about Icp/C over the period")
    loop = Loop(QUIET, vctrl=0.35)
    start = dataclasses.replace(MDLL, inj_en=False, pfd_en=False)
    loop.period(start)
    loop.period(dataclasses.replace(start, align=True, inj_en=True))
    for _ in range(60):
        loop.period(MDLL)
    before = loop.state.vctrl
    observed = loop.period(MDLL, reference=False)
    observed = loop.period(MDLL, reference=False)
    assert before - observed.vctrl > 0.5 * QUIET.pump(2, 0.35) * REF_PERIOD / QUIET.c_ctrl


def test_calibration_pulse_is_as_wide_as_sel():
    print("one cal_up pulse raises vctrl by Icp x half a ring period / C, one cal_dn pulse lowers it as much")
    loop = Loop(QUIET, vctrl=0.35)
    idle = dataclasses.replace(MDLL, inj_en=False, pfd_en=False)
    loop.period(idle)
    before = loop.period(idle).vctrl
    loop.period(dataclasses.replace(idle, cal_up=True))
    after = loop.period(idle).vctrl
    ring_period = 1 / loop.frequency(14, 0.35)
    step = QUIET.pump(2, 0.35) * ring_period / 2 / QUIET.c_ctrl
    assert after - before == pytest.approx(step, rel=0.1)
    loop.period(dataclasses.replace(idle, cal_dn=True))
    lowered = loop.period(idle).vctrl
    assert after - lowered == pytest.approx(step * 1.01, rel=0.1)


def test_near_and_far_follow_the_detector_windows():
    print("one reference edge late by 10, 25 and 40 ps against windows of 20 and 30 ps")
    flags = {}
    for offset in (10e-12, 25e-12, 40e-12, -40e-12):
        loop = Loop(QUIET, vctrl=0.35)
        start = dataclasses.replace(MDLL, inj_en=False, pfd_en=False)
        loop.period(start)
        loop.period(dataclasses.replace(start, align=True, inj_en=True))
        for _ in range(100):
            settled = loop.period(MDLL).error
        observed = loop.period(MDLL, error_offset=offset)
        flags[offset] = (observed.near, observed.far, observed.error - settled)
    assert flags[10e-12][:2] == (True, False)
    assert flags[25e-12][:2] == (False, False)
    assert flags[40e-12][:2] == (False, True)
    assert flags[-40e-12][:2] == (False, True)
    for offset, (_, _, moved) in flags.items():
        assert moved == pytest.approx(-offset, abs=0.5e-12)


def test_deterministic_for_a_seed():
    print("two loops with one seed give the same errors, another seed gives others")
    runs = []
    for seed in (3, 3, 4):
        loop = Loop(nominal(), seed=seed, vctrl=0.35)
        loop.period(dataclasses.replace(MDLL, inj_en=False, pfd_en=False, align=True))
        runs.append([loop.period(MDLL).error for _ in range(20)])
    assert runs[0] == runs[1]
    assert runs[0] != runs[2]


def test_parameters_round_trip_and_garbled_files(tmp_path):
    print("save and load give the same set; a missing key or broken JSON raises")
    path = tmp_path / "parameters.json"
    nominal().save(path)
    loaded = Parameters.load(path)
    assert loaded.pump(5, 0.35) == pytest.approx(nominal().pump(5, 0.35))
    assert Ring(loaded.rings[0]).frequency(14, 0.35) == pytest.approx(Ring(nominal().rings[0]).frequency(14, 0.35))
    data = json.loads(path.read_text())
    del data["c_ctrl"]
    path.write_text(json.dumps(data))
    with pytest.raises(FitError):
        Parameters.load(path)
    path.write_text("{ not json")
    with pytest.raises(FitError):
        Parameters.load(path)
    with pytest.raises(FitError):
        dataclasses.replace(nominal(), c_ctrl=float("nan"))
    with pytest.raises(FitError):
        RingTable(25.0, [0, 63], [0.2, 0.35], [[4e9, 4.1e9]])


def test_detector_thresholds_on_either_side():
    print("a flag that changes between -25 and -20 ps and between 15 and 20 ps, and one that changes twice on one side")
    skews = numpy.arange(-50, 51, 5) * 1e-12
    near = numpy.abs(skews + 2.5e-12) < 18e-12
    early, late = fit.thresholds(skews, near, "near")
    assert early == pytest.approx(22.5e-12)
    assert late == pytest.approx(17.5e-12)
    assert fit.thresholds(skews, skews > 30e-12, "far") == (None, pytest.approx(32.5e-12))
    with pytest.raises(FitError):
        fit.thresholds(skews, numpy.abs(skews - 20e-12) < 8e-12, "near")


def test_near_window_end_where_near_never_changes():
    print("near high on one side only: that side reaches the largest skew tried, the other is zero")
    skews = numpy.array([-10.0, -5.0, 5.0, 10.0]) * 1e-12
    late_only = numpy.array([False, False, True, True])
    assert fit.window_end(skews, late_only, -1, None) == 0.0
    assert fit.window_end(skews, late_only, 1, None) == pytest.approx(10e-12)
    early_only = late_only[::-1].copy()
    assert fit.window_end(skews, early_only, -1, None) == pytest.approx(10e-12)
    assert fit.window_end(skews, early_only, 1, None) == 0.0
    assert fit.window_end(skews, late_only, 1, 7.5e-12) == 7.5e-12
    assert fit.window_end(list(skews), list(late_only), 1, None) == pytest.approx(10e-12)


def test_near_window_closed_on_one_side_is_accepted():
    print("a near window open on the late side only is kept, one closed on both sides raises")
    parameters = dataclasses.replace(nominal(), near_window=(0.0, 12.5e-12))
    parameters.check()
    with pytest.raises(FitError):
        dataclasses.replace(nominal(), near_window=(0.0, 0.0)).check()


def test_header_without_supply_raises(tmp_path):
    print("a header with no vdd is refused")
    header = tmp_path / "header.spice"
    header.write_text(".temp 25\n")
    with pytest.raises(FitError):
        fit.corner_values("tt", header)


def test_temperature_scales_the_corner_ring():
    print("the hand-set ring is 5.9 % faster at -40 C and 9 % slower at 125 C, and exactly the corner's table at 25 C")
    loop = Loop(nominal())
    at_corner = Ring(nominal().rings[0]).frequency(14, 0.35)
    loop.set_temperature(25.0)
    assert loop.frequency(14, 0.35) == pytest.approx(at_corner, rel=1e-4)
    loop.set_temperature(-40.0)
    assert loop.frequency(14, 0.35) / at_corner == pytest.approx(1 + 0.0009 * 65, rel=1e-3)
    loop.set_temperature(125.0)
    assert loop.frequency(14, 0.35) / at_corner == pytest.approx(1 - 0.0009 * 100, rel=1e-3)
    with pytest.raises(FitError):
        Loop(dataclasses.replace(nominal(), rings=nominal().rings[:1])).set_temperature(60.0)


def test_detector_skews_are_symmetric_and_fine():
    print("the detector deck's skews: symmetric about zero, 2.5 ps apart, out to 60 ps")
    skews = numpy.array(fit.SKEWS_PS)
    assert numpy.allclose(skews, -skews[::-1])
    assert numpy.allclose(numpy.diff(skews), 2.5)
    assert skews[-1] == pytest.approx(60.0)
