"""Multiplexer against its replicas"""

import sys
from pathlib import Path

import numpy
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import replicas  # noqa: E402
from mdll.measure import MeasurementFailed  # noqa: E402

VDD = 0.7
TIME = numpy.arange(0, 3e-9, 1e-13)


def ramp(start, width=20e-12, low=0.0, high=VDD):
    return low + (high - low) * numpy.clip((TIME - start) / width, 0, 1)


def pulse(start, stop, width=20e-12):
    return ramp(start - width / 2, width) - ramp(stop - width / 2, width)


def waves(ring_at_mux, ref_at_mux, fb_d, ref_d):
    """mux_p and mux_n crossing at the two multiplexer edges, the detector's inputs rising at theirs."""
    mux_p = pulse(ring_at_mux, 1.5e-9) + ramp(ref_at_mux - 10e-12)
    mux_n = VDD - mux_p
    return TIME, mux_p, mux_n, ramp(ref_d - 10e-12), ramp(fb_d - 10e-12)


def test_error_of_known_delays():
    print("ring edge 30 ps to fb_d, reference edge 50 ps to ref_d: the injected edge reads 20 ps early")
    error = replicas.mismatch_of(*waves(1.0e-9, 2.0e-9, 1.03e-9, 2.05e-9), VDD)
    assert error == pytest.approx(-20e-12, abs=0.1e-12)


def test_error_in_both_orders():
    print("the slower replica on the ring side, then on the reference side: the sign follows")
    ring_late = replicas.mismatch_of(*waves(1.0e-9, 2.0e-9, 1.045e-9, 2.04e-9), VDD)
    ref_late = replicas.mismatch_of(*waves(1.0e-9, 2.0e-9, 1.04e-9, 2.045e-9), VDD)
    assert ring_late == pytest.approx(5e-12, abs=0.1e-12)
    assert ref_late == pytest.approx(-5e-12, abs=0.1e-12)


def test_missing_detector_edge_fails():
    print("fb_d never rises")
    time_points, mux_p, mux_n, ref_d, _ = waves(1.0e-9, 2.0e-9, 1.03e-9, 2.05e-9)
    with pytest.raises(MeasurementFailed):
        replicas.mismatch_of(time_points, mux_p, mux_n, ref_d, numpy.zeros_like(TIME), VDD)


def test_swapped_detector_inputs_fail():
    print("ref_d and fb_d swapped: the ring edge reaches the detector after the reference")
    time_points, mux_p, mux_n, ref_d, fb_d = waves(1.0e-9, 2.0e-9, 1.03e-9, 2.05e-9)
    with pytest.raises(MeasurementFailed):
        replicas.mismatch_of(time_points, mux_p, mux_n, fb_d, ref_d, VDD)


def test_garbled_waveform_fails():
    print("a NaN in mux_p")
    time_points, mux_p, mux_n, ref_d, fb_d = waves(1.0e-9, 2.0e-9, 1.03e-9, 2.05e-9)
    mux_p[100] = numpy.nan
    with pytest.raises(MeasurementFailed):
        replicas.mismatch_of(time_points, mux_p, mux_n, ref_d, fb_d, VDD)


def test_three_sigma_of_a_known_spread():
    print("values of sample sigma 1 ps read 3 ps; one value fails")
    values = numpy.array([-1.0, 1.0]) * 1e-12 / numpy.sqrt(2)
    assert replicas.three_sigma(values) == pytest.approx(3e-12)
    with pytest.raises(MeasurementFailed):
        replicas.three_sigma([1e-12])


def test_group_keeps_its_own_shifts():
    print("a group keeps its cells' shifts as the whole draw has them, and zeroes the rest")
    parts = {"top": (".subckt top a", ["Nt a a 0 0 nmos_lvt nfin=4", "Xd a d2s"]),
             "d2s": (".subckt d2s a", ["Nd a a 0 0 nmos_lvt nfin=9", "Ne a a 0 0 nmos_lvt nfin=1"])}

    def shifts(kept):
        mismatch = replicas.GroupMismatch(parts, 7, kept)
        mismatch.copy("top")
        return {line.split()[0]: float(line.split("delvtrand=")[1]) for text in mismatch.written for line in text.splitlines()
                if line.startswith("N")}

    whole, inner = shifts(None), shifts(("d2s",))
    assert inner["Nt"] == 0 and whole["Nt"] != 0
    assert inner["Nd"] == whole["Nd"] != 0
    assert inner["Ne"] == whole["Ne"] != 0
    assert abs(whole["Ne"]) != abs(whole["Nd"])


def test_device_shifts_one_at_a_time():
    print("each device of the named copy shifted alone by 15 mV/sqrt(nfin), other copies untouched; a missing copy fails")
    library = "\n".join([".subckt a x", "Na1 x x 0 0 nmos_lvt nfin=4", ".ends", ".subckt b x", "Nb1 x x 0 0 nmos_lvt nfin=9",
                         "Nb2 x x 0 0 pmos_lvt nfin=1", "Cb x 0 1f", ".ends"])
    shifted = replicas.device_shifts(library, "b")
    assert [device for device, _ in shifted] == ["Nb1", "Nb2"]
    for (device, text), expected in zip(shifted, (0.005, 0.015)):
        marked = [line for line in text.splitlines() if "delvtrand=" in line]
        assert len(marked) == 1 and marked[0].startswith(device)
        assert float(marked[0].split("delvtrand=")[1]) == pytest.approx(expected)
    with pytest.raises(MeasurementFailed):
        replicas.device_shifts(library, "c")
