"""Block figures at the temperature ends, and the bandwidth's points"""

import dataclasses
import json

import pytest

from benches import model as bench
from mdll import spice
from model import fit, transfer
from model.loop import Loop
from model.parameters import END_FIELDS, REF_PERIOD, FitError, Parameters, hand_end, nominal

QUIET = dataclasses.replace(nominal(), reference_jitter=0.0, ring_kappa=0.0)


def scaled_end(temperature, pump, c_ctrl, offset, trip_shift, far_window=(30e-12, 30e-12)):
    """A hand-set end with its pump scaled, its own C_ctrl and offset, and both trips moved."""
    end = hand_end(temperature)
    end.update(pump_up=[[value * pump for value in row] for row in end["pump_up"]],
               pump_down=[[value * pump for value in row] for row in end["pump_down"]],
               c_ctrl=c_ctrl, offset=offset, far_window=far_window,
               vlow_trip=end["vlow_trip"] + trip_shift, vhigh_trip=end["vhigh_trip"] + trip_shift)
    return end


def with_ends(cold, hot, reverse=False):
    ends = [scaled_end(-40.0, *cold), scaled_end(125.0, *hot)]
    return dataclasses.replace(QUIET, ends=ends[::-1] if reverse else ends)


@pytest.mark.parametrize("reverse", (False, True))
@pytest.mark.parametrize("cold, hot", (((0.6, 0.8e-12, -2e-12, -0.01), (1.2, 1.5e-12, 3e-12, 0.02)),
                                       ((1.2, 1.5e-12, 3e-12, 0.02), (0.6, 0.8e-12, -2e-12, -0.01))))
def test_block_figures_follow_the_temperature_straight_between_the_fits(cold, hot, reverse):
    print(f"pump x{cold[0]} at -40 C and x{hot[0]} at 125 C, ends listed {'hot first' if reverse else 'cold first'}: "
          "the corner's figures at 25 C, halfway values halfway, the ends' beyond them")
    parameters = with_ends(cold, hot, reverse)
    corner_pump = QUIET.pump(3, 0.35)
    for celsius, pump, c_ctrl, offset, shift in (
            (25.0, 1.0, 1e-12, 0.0, 0.0),
            (-7.5, (1 + cold[0]) / 2, (1e-12 + cold[1]) / 2, cold[2] / 2, cold[3] / 2),
            (75.0, (1 + hot[0]) / 2, (1e-12 + hot[1]) / 2, hot[2] / 2, hot[3] / 2),
            (-40.0, *cold), (125.0, *hot), (-60.0, *cold), (200.0, *hot)):
        blocks = parameters.at(celsius)
        assert blocks.pump(3, 0.35, "up") == pytest.approx(corner_pump * pump, rel=1e-9)
        assert blocks.pump(3, 0.35, "down") == pytest.approx(corner_pump * 1.01 * pump, rel=1e-9)
        assert blocks.c_ctrl == pytest.approx(c_ctrl, rel=1e-9)
        assert blocks.offset == pytest.approx(offset, rel=1e-9, abs=1e-18)
        assert blocks.vlow_trip == pytest.approx(0.2 + shift, rel=1e-9)
        assert blocks.vhigh_trip == pytest.approx(0.5 + shift, rel=1e-9)
        assert isinstance(blocks.near_window, tuple) and isinstance(blocks.far_window, tuple)
    assert parameters.at(25.0) is parameters


def test_loop_takes_the_pump_at_its_temperature():
    print("with the pump at 1.5 times at 125 C and the same ring gain, g at 125 C is 1.5 times g at 25 C, and 0.6 times at -40 C")
    parameters = with_ends((0.6, 1e-12, 0.0, 0.0), (1.5, 1e-12, 0.0, 0.0))
    loop = Loop(parameters)
    loop.set_temperature(125.0)
    assert loop.blocks.pump(3, 0.35) == pytest.approx(1.5 * QUIET.pump(3, 0.35), rel=1e-9)
    corner = transfer.model_gain(parameters, 14, 3, 16, 0.35)
    assert transfer.model_gain(parameters, 14, 3, 16, 0.35, 125.0) == pytest.approx(1.5 * corner, rel=0.05)
    assert transfer.model_gain(parameters, 14, 3, 16, 0.35, -40.0) == pytest.approx(0.6 * corner, rel=0.05)


def test_a_window_side_that_never_flagged_takes_the_nearer_fit():
    print("far never rose on the early side at 125 C: 60 C keeps the corner's 30 ps, 100 C takes never")
    parameters = with_ends((1, 1e-12, 0.0, 0.0), (1, 1e-12, 0.0, 0.0, (None, 40e-12)))
    assert parameters.at(60.0).far_window == pytest.approx((30e-12, 33.5e-12), rel=1e-9)
    assert parameters.at(100.0).far_window[0] is None


def test_a_file_with_temperature_ends_must_hold_every_figure(tmp_path):
    print("an end without a pump table, a trip or its whole self, one with a garbled table, one too many: each refused")
    path = tmp_path / "parameters.json"
    with_ends((0.6, 0.8e-12, 0.0, 0.0), (1.2, 1.5e-12, 0.0, 0.0)).save(path)
    assert Parameters.load(path).at(125.0).c_ctrl == pytest.approx(1.5e-12)
    saved = json.loads(path.read_text())
    for name in ("pump_up", "pump_down", "vhigh_trip", "pulse_reach", "leakage"):
        data = json.loads(json.dumps(saved))
        del data["ends"][1][name]
        path.write_text(json.dumps(data))
        with pytest.raises(FitError, match=name):
            Parameters.load(path)
    changes = (lambda data: data["ends"].pop(0),
               lambda data: data["ends"][0].update(pump_up=[[1e-6] * 3] * 2),
               lambda data: data["ends"][0].update(c_ctrl=-1e-12),
               lambda data: data["ends"].append({**data["ends"][0], "temperature": 60.0}),
               lambda data: data["ends"][0].pop("temperature"),
               lambda data: data["ends"][0].update(temperature=25.0),
               lambda data: data["ends"][0].update(temperature=125.0),
               lambda data: data.update(ends={"temperature": -40.0}))
    for change in changes:
        data = json.loads(json.dumps(saved))
        change(data)
        path.write_text(json.dumps(data))
        with pytest.raises(FitError):
            Parameters.load(path)
    assert set(END_FIELDS) <= set(saved["ends"][0])


def test_a_fitted_file_needs_the_ends_pulse_gains(tmp_path):
    print("a fitted file whose end has no pulse gain is refused, a hand-set one keeps 1")
    path = tmp_path / "parameters.json"
    gains = dict(pulse_gain=[1.4] * 3, far_gain=[1.1] * 3, pulse_reach=[5e-12] * 3)
    fitted = dataclasses.replace(nominal(), **gains, ends=[{**end, **gains} for end in nominal().ends],
                                 source="fitted at tt from schematic netlists")
    fitted.save(path)
    assert Parameters.load(path).at(125.0).pulse(0.35) == pytest.approx(1.4)
    data = json.loads(path.read_text())
    data["ends"][0]["pulse_gain"] = None
    path.write_text(json.dumps(data))
    with pytest.raises(FitError, match="pulse_gain at -40"):
        Parameters.load(path)


def test_lock_vctrl_at_each_temperature():
    print("band 14 locks at 0.35 V at 25 C, lower where the ring is faster (-40 C) and higher where it is slower (125 C); "
          "an end's own offset moves the target; band 63 reaches no lock")
    corner = bench.lock_vctrl(QUIET, 14, 16)
    cold = bench.lock_vctrl(QUIET, 14, 16, -40.0)
    hot = bench.lock_vctrl(QUIET, 14, 16, 125.0)
    assert cold < corner < hot
    for celsius, vctrl in ((-40.0, cold), (125.0, hot)):
        loop = transfer.loop_at(QUIET, celsius)
        assert loop.frequency(14, vctrl) == pytest.approx(16 / REF_PERIOD, rel=0.001)
    moved = with_ends((1, 1e-12, 40e-12, 0.0), (1, 1e-12, 0.0, 0.0))
    loop = transfer.loop_at(moved, -40.0)
    assert loop.frequency(14, bench.lock_vctrl(moved, 14, 16, -40.0)) == pytest.approx(16 / (REF_PERIOD + 40e-12), rel=0.001)
    assert bench.lock_vctrl(QUIET, 63, 16, 125.0, required=False) is None
    with pytest.raises(FitError):
        bench.lock_vctrl(QUIET, 63, 16, 125.0)


def test_bandwidth_points_inside_the_trips():
    print("5 mV inside each trip, and the lock vctrl only where it lies within them")
    points, inside = bench.bandwidth_points(0.35, 0.211, 0.525)
    assert inside
    assert [vctrl for _, vctrl in points] == pytest.approx([0.216, 0.35, 0.52])
    assert [label for label, _ in points] == ["vlow trip + 5 mV", "lock vctrl", "vhigh trip - 5 mV"]
    for lock in (0.19, 0.53, None, float("nan")):
        points, inside = bench.bandwidth_points(lock, 0.211, 0.525)
        assert not inside
        assert [vctrl for _, vctrl in points] == pytest.approx([0.216, 0.52])
    points, inside = bench.bandwidth_points(0.211, 0.211, 0.525, inset=0.002)
    assert inside and [vctrl for _, vctrl in points] == pytest.approx([0.213, 0.211, 0.523])
    for trips in ((0.3, 0.305), (0.5, 0.2), (float("nan"), 0.5), (0.2, None)):
        with pytest.raises(FitError):
            bench.bandwidth_points(0.35, *trips)


def test_end_header_sets_the_temperature(tmp_path):
    print("the header copy holds .temp -40 and the rest unchanged; a header without .temp, or with two, is refused")
    header = tmp_path / "header.spice"
    header.write_text(".include /models.pm\n.temp 25\n.param vdd=0.7\n")
    copy = fit.end_header(header, tmp_path / "end_-40c", -40.0)
    assert copy.read_text() == ".include /models.pm\n.temp -40\n.param vdd=0.7\n"
    assert fit.corner_values("tt", copy)[:2] == (0.7, -40.0)
    for text in (".param vdd=0.7\n", ".temp 25\n.TEMP 27\n.param vdd=0.7\n"):
        header.write_text(text)
        with pytest.raises(FitError):
            fit.end_header(header, tmp_path / "end", 125.0)


def test_cpu_of_an_end_counts_its_own_folder(tmp_path, monkeypatch):
    print("runs in end_-40c and its pulse folder count, a run in end_-40c2 or beside it does not")
    runs = {str(tmp_path / "end_-40c" / "pump_up.log"): 2.0, str(tmp_path / "end_-40c" / "pulse" / "pulse_350.log"): 5.0,
            str(tmp_path / "end_-40c2" / "pump_up.log"): 7.0, str(tmp_path / "pump_up.log"): 11.0}
    monkeypatch.setattr(spice, "CPU_SECONDS", runs)
    assert fit.spent_under(tmp_path / "end_-40c") == 7.0
