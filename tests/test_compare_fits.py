"""Fit against fit"""

import dataclasses

import numpy
import pytest

from model import compare_fits
from model.parameters import FitError, RingTable, nominal

BEFORE = dataclasses.replace(nominal(), pulse_gain=[1.40, 1.45, 1.42], far_gain=[1.10, 1.10, 1.10], ring_kappa=2e-9,
                             reference_jitter=50e-15, injection_lead=9e-12, release_lead=12e-12)
LOG = ("cold start at N 12: locked after 1.968 us with band 25, trim 3\n"
       "lock_time_us = 1.9680\nbandwidth_mhz = 0.5900\nbandwidth_mhz = 5.7200\njitter_ps = 0.3240\n")


def scaled_ring(parameters, share):
    tables = [RingTable(table.temperature, table.bands, table.vctrl, (numpy.asarray(table.frequency) * share).tolist())
              for table in parameters.rings]
    return dataclasses.replace(parameters, rings=tables)


def files(tmp_path, after):
    paths = tmp_path / "before.json", tmp_path / "after.json"
    BEFORE.save(paths[0])
    after.save(paths[1])
    return [str(path) for path in paths]


def failed(rows):
    return [name for name, *_, passed in rows if not passed]


def test_a_fit_within_every_tolerance_passes_in_either_order(tmp_path):
    print("C_ctrl 0.5 %, overlap 1 ps, pumps 1.5 %, ring 0.2 % and vmon 2 mV apart pass, before against after and back")
    up = (numpy.asarray(BEFORE.pump_up) * 1.015).tolist()
    after = dataclasses.replace(scaled_ring(BEFORE, 1.002), c_ctrl=BEFORE.c_ctrl * 1.005, overlap=BEFORE.overlap + 1e-12,
                                pump_up=up, vlow_trip=BEFORE.vlow_trip + 2e-3, injection_lead=9.8e-12)
    paths = files(tmp_path, after)
    assert compare_fits.main(paths) == 0
    assert compare_fits.main(paths[::-1]) == 0


def test_a_fit_outside_fails_on_that_figure_alone_in_either_order(tmp_path):
    print("C_ctrl 1.5 % and a ring 0.5 % faster fail, the other figures pass, before against after and back")
    after = dataclasses.replace(scaled_ring(BEFORE, 1.005), c_ctrl=BEFORE.c_ctrl * 1.015)
    for pair in ((BEFORE, after), (after, BEFORE)):
        names = failed(compare_fits.parameter_rows(*pair))
        assert "C_ctrl (pF)" in names
        assert sum(name.startswith("ring frequency") for name in names) == 4
        assert len(names) == 5
    paths = files(tmp_path, after)
    assert compare_fits.main(paths) == 1
    assert compare_fits.main(paths[::-1]) == 1


def test_tolerance_edges_and_leakage_rule():
    print("a lead 1.2 ps off fails, a release 0.015 ring periods off passes; leakage 4 pA apart passes, 30 % of 100 pA fails")
    rows = compare_fits.parameter_rows(BEFORE, dataclasses.replace(BEFORE, release_lead=13.2e-12, release=BEFORE.release + 0.015))
    assert failed(rows) == ["release lead (ps)"]
    assert compare_fits.leakage_rule(1e-12, 5e-12) and compare_fits.leakage_rule(5e-12, 1e-12)
    assert not compare_fits.leakage_rule(100e-12, 130e-12) and not compare_fits.leakage_rule(130e-12, 100e-12)
    assert compare_fits.leakage_rule(100e-12, 115e-12)


def test_far_window_that_never_rises_must_match():
    print("far never rising before and after passes; rising on one side only in one fit fails")
    never = dataclasses.replace(BEFORE, far_window=(None, None))
    assert not failed(compare_fits.parameter_rows(never, never))
    names = failed(compare_fits.parameter_rows(never, dataclasses.replace(BEFORE, far_window=(None, 30e-12))))
    assert names == ["far window, late (ps)"]


def test_bench_figures_from_the_logs():
    print("lock time 0.05 us apart passes, 0.2 us fails, a bandwidth 6 % off and another trim fail, in both orders")
    close = LOG.replace("1.9680", "2.0180")
    assert not failed(compare_fits.bench_rows(LOG, close)) and not failed(compare_fits.bench_rows(close, LOG))
    late = LOG.replace("1.9680", "2.1680")
    assert failed(compare_fits.bench_rows(LOG, late)) == ["lock_time_us [0]"]
    assert failed(compare_fits.bench_rows(late, LOG)) == ["lock_time_us [0]"]
    wide = LOG.replace("5.7200", "6.0700")
    assert failed(compare_fits.bench_rows(LOG, wide)) == ["bandwidth_mhz [1]"]
    assert failed(compare_fits.bench_rows(wide, LOG)) == ["bandwidth_mhz [1]"]
    other = LOG.replace("trim 3", "trim 4")
    assert failed(compare_fits.bench_rows(LOG, other)) == ["band, trim at N = 12"]
    assert failed(compare_fits.bench_rows(other, LOG)) == ["band, trim at N = 12"]


def test_missing_or_garbled_input_fails(tmp_path):
    print("a log without jitter, one with a bandwidth less, another N, a file that is not JSON, a missing file and another corner")
    with pytest.raises(FitError):
        compare_fits.bench_rows(LOG, LOG.replace("jitter_ps", "jitter"))
    with pytest.raises(FitError):
        compare_fits.bench_rows(LOG, LOG.replace("bandwidth_mhz = 0.5900\n", ""))
    with pytest.raises(FitError):
        compare_fits.bench_rows(LOG, LOG.replace("cold start at N 12", "cold start at N 14"))
    with pytest.raises(FitError):
        compare_fits.parameter_rows(BEFORE, dataclasses.replace(BEFORE, corner="ss"))
    paths = files(tmp_path, BEFORE)
    (tmp_path / "after.json").write_text("{ not json")
    assert compare_fits.main(paths) == 1
    assert compare_fits.main([paths[0], str(tmp_path / "missing.json")]) == 1
    logs = tmp_path / "before.log", tmp_path / "after.log"
    logs[0].write_text(LOG)
    logs[1].write_text("model bench failed\n")
    assert compare_fits.main([paths[0], paths[0], "--logs", *map(str, logs)]) == 1


def test_bandwidth_at_the_first_fits_choice():
    print("the same fit gives the same bandwidth at band 25, trim 3; twice the control capacitor halves g and fails, in both orders")
    assert not failed(compare_fits.held_choice_rows(BEFORE, BEFORE, LOG))
    larger = dataclasses.replace(BEFORE, c_ctrl=2 * BEFORE.c_ctrl)
    for pair in ((BEFORE, larger), (larger, BEFORE)):
        rows = compare_fits.held_choice_rows(*pair, LOG)
        assert len(rows) == 3 and len(failed(rows)) == 3
