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
    assert amplitude == pytest.approx(70e-12, rel=0.01, abs=0)
    with pytest.raises(FitError):
        transfer.fit_decay([1e-12, numpy.nan, 1e-12, 1e-12])


def test_agreement_takes_the_worse_of_gain_and_shape_in_either_order():
    print("a response with another g, and one with another amplitude, each judged by its larger error")
    k = numpy.arange(50)
    model = 70e-12 * 0.91 ** k
    slower = 70e-12 * 0.94 ** k
    result = compare.agreement(slower, model, 80e-12)
    assert result["gain_error_pct"] == pytest.approx(100 * 0.03 / 0.09, rel=0.02)
    assert result["model_error_pct"] == max(result["gain_error_pct"], result["shape_error_pct"])
    result = compare.agreement(model, slower, 80e-12)
    assert result["gain_error_pct"] == pytest.approx(100 * 0.03 / 0.06, rel=0.02)
    larger = 100e-12 * 0.91 ** k
    result = compare.agreement(larger, model, 120e-12)
    assert result["gain_error_pct"] == pytest.approx(0, abs=0.5)
    assert result["shape_error_pct"] == pytest.approx(30, rel=0.02)
    assert result["model_error_pct"] == result["shape_error_pct"]
    with pytest.raises(FitError):
        compare.agreement(model[:10], model, 80e-12)
    with pytest.raises(FitError):
        compare.agreement(slower, model, 0.0)


def settling(near_gain, far_gain, reach, first=-90e-12, final=-3e-12, periods=58):
    """e[k] of a loop whose correction is near_gain e within reach of its final value and grows by far_gain beyond."""
    errors = [first]
    for _ in range(periods - 1):
        offset = errors[-1] - final
        inside = min(abs(offset), reach)
        correction = numpy.sign(offset) * (near_gain * inside + far_gain * (abs(offset) - inside))
        errors.append(errors[-1] - correction)
    return numpy.array(errors)


def test_agreement_tells_small_signal_gains_apart_behind_an_equal_far_gain():
    print("two settlings from 87 ps out with far gain 0.09 and near gains 0.1135 and 0.0848 within 8 ps: g 34 % apart")
    reach = 8e-12
    strong, weak = settling(0.1135, 0.09, reach), settling(0.0848, 0.09, reach)
    result = compare.agreement(weak, strong, reach)
    assert result["g_transistor"] == pytest.approx(0.0848, rel=0.03)
    assert result["g_model"] == pytest.approx(0.1135, rel=0.03)
    assert result["gain_error_pct"] == pytest.approx(100 * (0.1135 - 0.0848) / 0.1135, rel=0.1)
    assert result["model_error_pct"] > 20
    reverse = compare.agreement(strong, weak, reach)
    assert reverse["gain_error_pct"] == pytest.approx(100 * (0.1135 - 0.0848) / 0.0848, rel=0.1)

    # Over the whole settling the far gain rules, and the two look alike
    whole = [transfer.fit_decay(response)[0] for response in (strong, weak)]
    assert abs(whole[0] - whole[1]) / whole[0] < 0.12
    assert compare.agreement(strong, strong, reach)["model_error_pct"] == pytest.approx(0, abs=0.5)

    # A response that never comes within the reach has no small-signal g
    with pytest.raises(FitError):
        compare.agreement(weak, strong, 0.01e-12)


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


@pytest.mark.parametrize("short", [0.0, 2e-12])
def test_free_ring_counts_every_edge_when_a_step_stops_short(monkeypatch, short):
    print(f"a 64-period count of the free ring equals f x window within one, with every step to an event "
          f"stopping {short:g} cycles short of it")
    exact = Loop._time_to_phase

    def stopping_short(self, state, controls, target, slope):
        time = exact(self, state, controls, target, slope)
        return time - short / self.frequency(controls.band, state.vctrl) if time > state.time else time

    monkeypatch.setattr(Loop, "_time_to_phase", stopping_short)
    idle = dataclasses.replace(MDLL, band=30, inj_en=False, pfd_en=False, pre=True)
    loop = Loop(QUIET)
    loop.period(dataclasses.replace(idle, cnt_rst_n=False))
    for _ in range(64):
        loop.period(dataclasses.replace(idle, cnt_en=True))
    count = loop.period(idle).count
    expected = loop.frequency(idle.band, QUIET.vpre) * 64 * REF_PERIOD
    assert count == pytest.approx(expected, abs=1.0)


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
    assert early == pytest.approx(22.5e-12, rel=1e-9, abs=0)
    assert late == pytest.approx(17.5e-12, rel=1e-9, abs=0)
    assert fit.thresholds(skews, skews > 30e-12, "far") == (None, pytest.approx(32.5e-12, rel=1e-9, abs=0))
    with pytest.raises(FitError):
        fit.thresholds(skews, numpy.abs(skews - 20e-12) < 8e-12, "near")


def test_near_window_end_where_near_never_changes():
    print("near high on one side only: that side reaches the largest skew tried, the other is zero")
    skews = numpy.array([-10.0, -5.0, 5.0, 10.0]) * 1e-12
    late_only = numpy.array([False, False, True, True])
    assert fit.window_end(skews, late_only, -1, None) == 0.0
    assert fit.window_end(skews, late_only, 1, None) == pytest.approx(10e-12, rel=1e-9, abs=0)
    early_only = late_only[::-1].copy()
    assert fit.window_end(skews, early_only, -1, None) == pytest.approx(10e-12, rel=1e-9, abs=0)
    assert fit.window_end(skews, early_only, 1, None) == 0.0
    assert fit.window_end(skews, late_only, 1, 7.5e-12) == 7.5e-12
    assert fit.window_end(list(skews), list(late_only), 1, None) == pytest.approx(10e-12, rel=1e-9, abs=0)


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


def select_edges(period=250e-12, skew=0.0, release=0.6, injection_lead=10e-12, release_lead=12e-12):
    """Edges of a select run with one injected and one released window, from known figures."""
    opened = (2.0e-9, 6.0e-9)
    nth = [time + (0.25 - skew) * period for time in opened]
    reference = nth[0] + 40e-12
    closes = [reference + 60e-12, opened[1] + release * period]
    rings = [nth[0] - k * period for k in range(1, 8)] + [nth[1] - k * period for k in range(1, 13)]
    rings += [nth[0], reference + period - injection_lead, nth[1], closes[1] + period - release_lead]
    return sorted(set(round(time, 15) for time in rings)), [reference], list(opened), closes


def test_select_figures_from_known_edges():
    print("a window opening 0.22 ring periods before the edge, released after 0.61, edges leading by 9 and 13 ps")
    rings, references, opens, closes = select_edges(skew=0.03, release=0.61, injection_lead=9e-12, release_lead=13e-12)
    skew, release, injection_lead, release_lead, period = fit.select_figures(rings, references, opens, closes)
    assert period == pytest.approx(250e-12, rel=1e-9, abs=0)
    assert skew == pytest.approx(0.03, abs=1e-6)
    assert release == pytest.approx(0.61, abs=1e-6)
    assert injection_lead == pytest.approx(9e-12, abs=1e-15)
    assert release_lead == pytest.approx(13e-12, abs=1e-15)


def test_select_figures_refuse_missing_edges():
    print("a missing window, a missing reference edge and a reference edge outside its window all raise")
    rings, references, opens, closes = select_edges()
    with pytest.raises(FitError):
        fit.select_figures(rings, references, opens[:1], closes)
    with pytest.raises(FitError):
        fit.select_figures(rings, [], opens, closes)
    with pytest.raises(FitError):
        fit.select_figures(rings, [opens[0] - 10e-12], opens, closes)


def test_step_slowing_from_two_runs():
    print("a ring 0.3 % slower at a 50th of its period than at a 100th gives -0.003 / (1/50^2 - 1/100^2)")
    shares = (1 / 50, 1 / 100)
    assert fit.slowing_of((3.988e9, 4.0e9), shares) == pytest.approx((3.988 / 4.0 - 1) / (shares[0] ** 2 - shares[1] ** 2))
    with pytest.raises(FitError):
        fit.slowing_of((0.0, 4e9), shares)
    with pytest.raises(FitError):
        fit.slowing_of((4e9, 4e9), (0.02, 0.02))


def test_loop_run_ring_moved_to_its_step():
    print("a table taken at a 78th of the period, moved to a 50th with a slowing of -8: 0.21 % slower")
    parameters = dataclasses.replace(QUIET, ring_step=1 / 78, step_slowing=-8.0)
    moved = compare.at_step(parameters, 5e-12, 16)
    ratio = Ring(moved.rings[0]).frequency(14, 0.35) / Ring(parameters.rings[0]).frequency(14, 0.35)
    assert ratio == pytest.approx(1 - 8.0 * ((5e-12 * 16 / REF_PERIOD) ** 2 - (1 / 78) ** 2), rel=1e-9)
    assert compare.at_step(QUIET, 5e-12, 16).rings[0].frequency == QUIET.rings[0].frequency


def test_start_and_step_of_a_loop_run():
    print("vctrl lifted by 0.6 mV in the first 0.25 ns is taken at the first reference edge; the longest step is the limit")
    time = numpy.concatenate([numpy.arange(0, 2e-9, 2.5e-12), numpy.arange(2e-9, 4e-9, 5e-12)])
    vctrl = numpy.where(time < 0.25e-9, 0.3617, 0.3623)
    waves = {"time": time, "v(xcore.vctrl)": vctrl}
    assert compare.start_vctrl(waves) == pytest.approx(0.3623)
    assert compare.run_step(waves) == pytest.approx(5e-12, rel=1e-9, abs=0)
    with pytest.raises(FitError):
        compare.start_vctrl({"time": time[:100], "v(xcore.vctrl)": vctrl[:100]})
    with pytest.raises(FitError):
        compare.start_vctrl({"time": time, "v(xcore.vctrl)": numpy.where(time < 1e-9, numpy.nan, 0.35)})
    with pytest.raises(FitError):
        compare.run_step({"time": time[::-1], "v(xcore.vctrl)": vctrl})


def test_measured_bands_are_taken_as_measured():
    print("a band off the band law is reproduced exactly where it was measured, and halfway to its neighbours between them")
    table = nominal().rings[0]
    frequency = numpy.array(table.frequency)
    frequency[2] *= 1.01
    odd = RingTable(table.temperature, table.bands, table.vctrl, frequency.tolist())
    ring = Ring(odd)
    for index, band in enumerate(odd.bands):
        for column, vctrl in enumerate(odd.vctrl):
            assert ring.frequency(band, vctrl) == pytest.approx(frequency[index, column], rel=1e-9)
    with pytest.raises(FitError):
        RingTable(25.0, [16, 0], [0.2, 0.35], [[4e9, 4.1e9], [5e9, 5.1e9]])


def comparison_step(parameters, offset):
    """vctrl change of one comparison at lock with the reference edge moved late by offset, less that of an unmoved one."""
    changes = []
    for moved in (0.0, offset):
        loop = Loop(transfer.locked_at(parameters, 14, 16, 0.35), vctrl=0.35)
        loop.period(dataclasses.replace(MDLL, inj_en=False, pfd_en=False, align=True))
        for _ in range(30):
            loop.period(MDLL)
        before = loop.period(MDLL).vctrl
        changes.append(loop.period(MDLL, error_offset=moved).vctrl - before)
    return changes[1] - changes[0]


def test_far_gain_beyond_the_pulse_reach():
    print("half the gain beyond 5 ps of the zero: a 3 ps comparison is unchanged, a 30 ps one carries (5 + 25/2) / 30 of it")
    near = dataclasses.replace(QUIET, pulse_gain=[1.4] * 3, far_gain=[1.4] * 3)
    halved = dataclasses.replace(QUIET, pulse_gain=[1.4] * 3, far_gain=[0.7] * 3)
    assert comparison_step(halved, 3e-12) == pytest.approx(comparison_step(near, 3e-12), rel=0.02)
    assert comparison_step(halved, 30e-12) / comparison_step(near, 30e-12) == pytest.approx((5 + 12.5) / 30, rel=0.04)
    with pytest.raises(FitError):
        dataclasses.replace(QUIET, far_gain=[1.0, 1.0])
    with pytest.raises(FitError):
        dataclasses.replace(QUIET, pulse_reach=0.0)


def test_release_before_the_reference_carries_the_error():
    print("a reference edge 50 ps late: with the release 0.3 ring periods after msel the ring restarts early and the next error stays")
    results = {}
    for release in (0.65, 0.3):
        parameters = transfer.locked_at(dataclasses.replace(QUIET, release=release), 14, 16, 0.35)
        loop = Loop(parameters, vctrl=0.35)
        loop.period(dataclasses.replace(MDLL, inj_en=False, pfd_en=False, align=True))
        errors = [loop.period(MDLL).error for _ in range(30)]
        late = loop.period(MDLL, error_offset=50e-12).error
        results[release] = (errors[-1], late, loop.period(MDLL).error)
    settled, late, after = results[0.65]
    assert late == pytest.approx(settled - 50e-12, abs=2e-12)
    assert after - settled == pytest.approx(50e-12, abs=5e-12)
    assert results[0.3][2] < after - 20e-12


def test_injected_edge_lead_moves_the_first_error():
    print("a ring edge that leads a full period by 10 ps after an injected edge: the first error comes 10 ps earlier")
    first = []
    for lead in (0.0, 10e-12):
        parameters = dataclasses.replace(transfer.locked_at(QUIET, 14, 16, 0.35), injection_lead=lead)
        first.append(transfer.settle(parameters, 14, 2, 16, 0.35, 2)[0])
    assert first[1] - first[0] == pytest.approx(-10e-12, abs=0.2e-12)


def test_lock_point_takes_the_injection_lead():
    print("with a 10 ps injection lead the loop locked at vctrl settles there, and g from a 0.5 mV step is Kn p Icp / (C f_ref)")
    parameters = transfer.locked_at(dataclasses.replace(QUIET, injection_lead=10e-12, far_gain=[0.5] * 3), 14, 16, 0.35)
    errors = transfer.settle(parameters, 14, 2, 16, 0.35, 40)
    assert abs(errors[-1]) < 0.5e-12
    ring = Ring(parameters.rings[0])
    expected = ring.relative_gain(14, 0.35) * parameters.pump(2, 0.35) * REF_PERIOD / parameters.c_ctrl
    assert transfer.model_gain(parameters, 14, 2, 16, 0.35) == pytest.approx(expected, rel=0.05)


def test_core_scale_moves_the_table_to_the_select_run():
    print("a select run 0.1 % faster than the table at its own step scales every table by 1.001")
    tables = [dataclasses.replace(QUIET.rings[0]), dataclasses.replace(QUIET.rings[1])]
    slowing = -8.0
    period = 1 / Ring(tables[0]).frequency(14, 0.35)
    share = fit.SELECT_STEP / period
    at_step = period / (1 + slowing * (share ** 2 - fit.RAMP_STEP ** 2))
    scale = fit.core_scale(tables, 14, 0.35, at_step / 1.001, slowing)
    assert scale == pytest.approx(1.001, rel=1e-5)
    assert Ring(tables[1]).frequency(14, 0.35) == pytest.approx(scale * Ring(QUIET.rings[1]).frequency(14, 0.35), rel=1e-9)
    with pytest.raises(FitError):
        fit.core_scale(tables, 14, 0.35, period * 1.2, slowing)


def detector_flags(skews):
    """A near window from -22 to +16 ps and far beyond -36 and +31 ps."""
    skews = numpy.asarray(skews, float)
    return numpy.abs(skews + 3.0) < 19.0, (skews < -36.0) | (skews > 31.0)


def test_detector_sweep_halved_finds_the_fine_thresholds():
    print("an even sweep out to 60 ps, halved where a flag changes, finds the thresholds of a 2.5 ps sweep in fewer comparisons")
    skews = numpy.array(fit.SKEWS_PS)
    assert numpy.allclose(skews, -skews[::-1])
    assert skews[-1] == pytest.approx(60.0)
    fine = numpy.arange(-24, 25) * 2.5
    for programmed in (skews, skews[::-1]):
        near, far = detector_flags(programmed)
        while extra := fit.halfway(programmed, near, far):
            programmed = numpy.concatenate([programmed, extra])
            near, far = detector_flags(programmed)
        assert len(programmed) < len(fine) / 2
        for found, wanted, name in zip((near, far), detector_flags(fine), ("near", "far")):
            assert fit.thresholds(programmed * 1e-12, found, name) == pytest.approx(fit.thresholds(fine * 1e-12, wanted, name))
    assert fit.thresholds(fine * 1e-12, detector_flags(fine)[0], "near") == pytest.approx((21.25e-12, 16.25e-12))


def test_detector_sweep_stops_at_the_resolution():
    print("neighbours 2.5 ps apart are not halved, 5 ps apart are, and flags that agree are never halved")
    assert fit.halfway(numpy.array([10.0, 12.5]), [True, False], [False, False]) == []
    assert fit.halfway(numpy.array([15.0, 10.0]), [True, False], [False, False]) == [12.5]
    assert fit.halfway(numpy.array([10.0, 15.0]), [False, False], [True, False]) == [12.5]
    assert fit.halfway(numpy.array([10.0, 20.0]), [True, True], [False, False]) == []


def test_lock_table_runs_the_ends_and_every_lock_band(monkeypatch):
    print("against a known ring, the table holds bands 0 and 63 and the band nearest N x 250 MHz for every N, and few others")
    truth = Ring(nominal().rings[0])
    runs = []
    monkeypatch.setattr(fit, "probe", lambda header, netlist, folder, vdd, other, name, band=0, guess=None: truth.period(band, vdd / 2))

    def ramp_row(header, netlist, folder, vdd, band, guess, other, name):
        runs.append(band)
        return [truth.frequency(band, vctrl) for vctrl in fit.ring_points(vdd)]

    monkeypatch.setattr(fit, "ramp_row", ramp_row)
    table = fit.lock_table("header", "netlist", "folder", 0.7, 25.0)
    wanted = {fit.nearest_band(truth, n / REF_PERIOD, 0.7) for n in fit.LOCK_NS}
    assert runs[:2] == [0, 63]
    assert wanted <= set(table.bands) == set(runs)
    assert len(runs) <= len(wanted) + 4
    assert {fit.nearest_band(Ring(table), n / REF_PERIOD, 0.7) for n in fit.LOCK_NS} == wanted


def test_end_guess_is_straight_between_the_ends():
    print("period at vdd/2 halfway between bands 0 and 63 is the mean of theirs; at the ends it is theirs")
    points = fit.ring_points(0.7)
    middle = len(points) // 2
    rows = {0: [5e9] * len(points), 63: [2e9] * len(points)}
    assert fit.end_guess(rows, points, 0) == pytest.approx(0.2e-9)
    assert fit.end_guess(rows, points, 63) == pytest.approx(0.5e-9)
    assert fit.end_guess(rows, points, 31.5) == pytest.approx(0.35e-9)
    assert 1 / rows[0][middle] == pytest.approx(fit.end_guess(rows, points, 0))


def fitted_file(path, **changes):
    """A fitted set as fit_corner writes it, saved to path, with changes to its JSON."""
    gains = dict(pulse_gain=[1.4] * 3, far_gain=[1.1] * 3, pulse_reach=[5e-12] * 3)
    parameters = dataclasses.replace(nominal(), **gains, ends=[{**end, **gains} for end in nominal().ends],
                                     source="fitted at tt from schematic netlists", runs={"cpu_s": 1.0})
    parameters.save(path)
    data = json.loads(path.read_text())
    for name, value in changes.items():
        if value is None:
            del data[name]
        else:
            data[name] = value
    path.write_text(json.dumps(data))
    return path


def test_fitted_file_holds_every_field(tmp_path):
    print("a fitted file without the pulse reach, the select skew or kappa is refused by name; a hand-set one keeps its defaults")
    path = tmp_path / "parameters.json"
    assert Parameters.load(fitted_file(path)).reach(0.35) == pytest.approx(5e-12, rel=1e-9, abs=0)
    with pytest.raises(FitError, match="pulse_reach"):
        Parameters.load(fitted_file(path, pulse_reach=None))
    with pytest.raises(FitError, match="ring_kappa, select_skew"):
        Parameters.load(fitted_file(path, select_skew=None, ring_kappa=None))
    path.write_text(path.read_text().replace('"far_gain": [', '"far_gain": null, "unused": ['))
    with pytest.raises(FitError, match="far_gain"):
        Parameters.load(path)
    hand_set = fitted_file(path, source="hand-set", pulse_reach=None, select_skew=None)
    loaded = Parameters.load(hand_set)
    assert (loaded.pulse_reach, loaded.select_skew) == (5e-12, 0.0)


def test_garbled_parameter_files_fail(tmp_path):
    print("a list, a number for a window, text for the reach and a number for the source are refused")
    path = tmp_path / "parameters.json"
    path.write_text("[1, 2]")
    with pytest.raises(FitError):
        Parameters.load(path)
    for changes in ({"near_window": 3}, {"pulse_reach": "5 ps"}, {"source": 7}, {"rings": [{"bands": [0]}]}):
        with pytest.raises(FitError):
            Parameters.load(fitted_file(path, **changes))


def test_pulse_reach_over_vctrl():
    print("a reach of 4, 6 and 8 ps at 0.2 V, vdd/2 and vdd - 0.2 V is 5 ps halfway to vdd/2; a list of two is refused")
    parameters = dataclasses.replace(QUIET, pulse_reach=[4e-12, 6e-12, 8e-12])
    assert parameters.reach(0.275) == pytest.approx(5e-12, rel=1e-9, abs=0)
    assert parameters.reach(0.5) == pytest.approx(8e-12, rel=1e-9, abs=0)
    with pytest.raises(FitError):
        dataclasses.replace(QUIET, pulse_reach=[5e-12, 5e-12])
    with pytest.raises(FitError):
        dataclasses.replace(QUIET, pulse_reach=[5e-12, -1e-12, 5e-12])


def test_loop_takes_the_fitted_reach():
    print("half the gain beyond a fitted reach of 10 ps: a 30 ps comparison carries (10 + 20/2) / 30 of the full gain")
    near = dataclasses.replace(QUIET, pulse_gain=[1.4] * 3, far_gain=[1.4] * 3, pulse_reach=[10e-12] * 3)
    halved = dataclasses.replace(QUIET, pulse_gain=[1.4] * 3, far_gain=[0.7] * 3, pulse_reach=[10e-12] * 3)
    assert comparison_step(halved, 30e-12) / comparison_step(near, 30e-12) == pytest.approx((10 + 10) / 30, rel=0.04, abs=0)


def lines(zero, reach, near=1.4, far=1.1):
    """Charges (C) at near and far skews (ps) of two straight lines that meet reach ps before zero."""
    near_skews, far_skews = numpy.array([zero - 5.0, zero + 5.0]), numpy.array([-38.0, -18.5])
    meeting = zero - reach
    return (near_skews, 1e-16 * near * (near_skews - zero), far_skews,
            1e-16 * (near * (meeting - zero) + far * (far_skews - meeting)))


def test_pulse_reach_where_the_lines_meet():
    print("near and far lines that meet 6 ps before a zero at +1.5 ps give a reach of 6 ps, with the points in either order")
    near_skews, near_charges, far_skews, far_charges = lines(1.5, 6.0)
    assert fit.reach_of(near_skews, near_charges, far_skews, far_charges, "known") == pytest.approx(6e-12, rel=1e-9, abs=0)
    assert fit.reach_of(near_skews[::-1], near_charges[::-1], far_skews[::-1], far_charges[::-1], "known") == pytest.approx(
        6e-12, rel=1e-9, abs=0)
    near_skews, near_charges, far_skews, far_charges = lines(-2.0, 11.0, far=1.2)
    assert fit.reach_of(near_skews, near_charges, far_skews, far_charges, "known") == pytest.approx(11e-12, rel=1e-9, abs=0)


def test_pulse_reach_without_an_early_crossing_goes_to_the_far_line():
    print("lines that meet on the late side, parallel lines and lines that meet beyond the far pair give the distance "
          "to the inner far comparison; a falling near line and garbled points fail")
    near_skews, near_charges, far_skews, far_charges = lines(1.5, -4.0)
    assert fit.reach_of(near_skews, near_charges, far_skews, far_charges, "late") == pytest.approx(20e-12, rel=1e-9, abs=0)
    near_skews, near_charges, far_skews, far_charges = lines(1.5, 6.0, far=1.4)
    assert fit.reach_of(near_skews, near_charges, far_skews, far_charges + 1e-16, "parallel") == pytest.approx(20e-12, rel=1e-9, abs=0)
    near_skews, near_charges, far_skews, far_charges = lines(-2.0, 30.0)
    assert fit.reach_of(near_skews, near_charges, far_skews, far_charges, "beyond") == pytest.approx(16.5e-12, rel=1e-9, abs=0)
    near_skews, near_charges, far_skews, far_charges = lines(1.5, 6.0)
    for changed in ((near_skews, -near_charges, far_skews, far_charges), (near_skews, near_charges, far_skews, [far_charges[0], numpy.nan]),
                    (near_skews, near_charges, [-40.0, -20.0, -10.0], [1e-16, 2e-16, 3e-16]), (near_skews, near_charges, None, far_charges),
                    ([1.0, 1.0], near_charges, far_skews, far_charges), (near_skews, near_charges, [-10.0, 5.0], far_charges)):
        with pytest.raises(FitError):
            fit.reach_of(*changed, "garbled")


def test_jitter_estimate_at_the_lock_point_of_a_band():
    print("the model bench's lock point: band 14 of the hand-set ring reaches 4 GHz near vdd/2, and 1 % less with a lead "
          "and offset of 40 ps; band 63 never does")
    from benches import model as bench

    vctrl = bench.lock_vctrl(QUIET, 14, 16)
    assert Loop(QUIET).frequency(14, vctrl) == pytest.approx(16 / REF_PERIOD, rel=0.001, abs=0)
    assert 0.3 < vctrl < 0.4
    moved = dataclasses.replace(QUIET, injection_lead=30e-12, offset=10e-12)
    assert Loop(moved).frequency(14, bench.lock_vctrl(moved, 14, 16)) == pytest.approx(16 / (REF_PERIOD + 40e-12), rel=0.001, abs=0)
    with pytest.raises(FitError):
        bench.lock_vctrl(QUIET, 63, 16)


def test_fit_log_check_passes_stepping_notes_and_fails_a_lost_measure():
    print("a pump log with a failed gmin step that source stepping mended, and one with a measure that found nothing")
    mended = "Warning: Dynamic gmin stepping failed\nNote: Starting source stepping\nNote: Source stepping completed\nearly_0 = 2.01e-01\n"
    assert fit.checked(mended, "pump_up") == mended
    with pytest.raises(FitError):
        fit.checked(mended + "meas late_0 failed!\n", "pump_up")


def sel_edges(period=250e-12, width=110e-12, last_close=5.0e-9):
    """Free ring edges and sel windows of a select run: an injected window, a released one, then one with injection off."""
    rings = [last_close + 0.1e-9 + k * period for k in range(20)]
    free_open = rings[15] - 0.25 * period
    rises = [2.0e-9, 4.9e-9, free_open]
    falls = [2.1e-9, 5.05e-9, free_open + width]
    return rings, rises, falls, last_close


def test_cal_charge_from_a_known_sel_window():
    print("sel high for 110 ps of a 250 ps ring period gives 0.88 of Icp T/2, and 140 ps gives 1.12")
    rings, rises, falls, last_close = sel_edges()
    assert fit.cal_charge(rings, rises, falls, last_close) == pytest.approx(0.88, rel=1e-6)
    rings, rises, falls, last_close = sel_edges(width=140e-12)
    assert fit.cal_charge(rings, rises, falls, last_close) == pytest.approx(1.12, rel=1e-6)
    rings, rises, falls, last_close = sel_edges(period=300e-12, width=110e-12)
    assert fit.cal_charge(rings, rises, falls, last_close) == pytest.approx(110 / 150, rel=1e-6)


def test_cal_charge_refuses_missing_or_garbled_edges():
    print("no window after the last msel fall, two of them, no sel fall, no msel fall, a NaN ring edge and a window wider than T all fail")
    rings, rises, falls, last_close = sel_edges()
    with pytest.raises(FitError):
        fit.cal_charge(rings, rises[:2], falls[:2], last_close)
    with pytest.raises(FitError):
        fit.cal_charge(rings, rises + [rises[-1] + 0.5e-9], falls, last_close)
    with pytest.raises(FitError):
        fit.cal_charge(rings, rises, falls[:2], last_close)
    with pytest.raises(FitError):
        fit.cal_charge(rings, rises, falls, None)
    with pytest.raises(FitError):
        fit.cal_charge(rings[:5] + [numpy.nan] + rings[6:], rises, falls, last_close)
    with pytest.raises(FitError):
        fit.cal_charge(rings, rises, falls[:2] + [rises[-1] + 300e-12], last_close)


def test_calibration_pulse_carries_the_fitted_charge():
    print("a cal_up pulse with a fitted charge of 0.8 raises vctrl by 0.8 of the pulse at 1.0; none fitted fails")
    steps = {}
    for share in (1.0, 0.8):
        loop = Loop(dataclasses.replace(QUIET, cal_charge=share), vctrl=0.35)
        idle = dataclasses.replace(MDLL, inj_en=False, pfd_en=False)
        loop.period(idle)
        before = loop.period(idle).vctrl
        loop.period(dataclasses.replace(idle, cal_up=True))
        steps[share] = loop.period(idle).vctrl - before
    assert steps[0.8] / steps[1.0] == pytest.approx(0.8, rel=0.01)
    loop = Loop(dataclasses.replace(QUIET, cal_charge=None), vctrl=0.35)
    with pytest.raises(FitError):
        loop.period(dataclasses.replace(MDLL, inj_en=False, pfd_en=False, cal_dn=True))
        loop.period(dataclasses.replace(MDLL, inj_en=False, pfd_en=False, cal_dn=True))


def test_fitted_file_without_cal_charge_fails(tmp_path):
    print("a fitted file without the calibration pulse charge is refused by name; a charge of 3 or of text is garbled")
    path = tmp_path / "parameters.json"
    assert Parameters.load(fitted_file(path)).cal_charge == 1.0
    with pytest.raises(FitError, match="cal_charge"):
        Parameters.load(fitted_file(path, cal_charge=None))
    for garbled in (3.0, "0.9", -0.5):
        with pytest.raises(FitError):
            Parameters.load(fitted_file(path, cal_charge=garbled))

