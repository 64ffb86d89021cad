"""Logic testbench smoke tests against the hand-set model"""

import pytest

from logic.tb import runner
from model import transfer
from model.parameters import nominal


def test_cold_start_and_failed_calibration(tmp_path):
    parameters = tmp_path / "nominal.json"
    nominal().save(parameters)
    print("running cold_16 and cal_fail in Icarus against the hand-set parameters")
    results = runner.run(["cold_16", "cal_fail"], parameters, tmp_path / "run")
    assert results["cold_16"]["passed"], results["cold_16"]["failures"]
    assert 0 < results["cold_16"]["lock_time_s"] < 4e-6
    assert results["cold_16"]["early_locks"] == 0
    band, trim = results["cold_16"]["band"], results["cold_16"]["trim"]
    expected = transfer.model_gain(nominal(), band, trim, 16, transfer.lock_vctrl(nominal(), band, 16))
    print(f"g at the lock point {results['cold_16']['gain']:.4f} against {expected:.4f} from the model's transfer")
    assert results["cold_16"]["gain"] == pytest.approx(expected, rel=0.05)
    assert results["cal_fail"]["passed"], results["cal_fail"]["failures"]


def test_unknown_case_fails(tmp_path):
    with pytest.raises(ValueError):
        runner.run(["cold_20"], tmp_path / "missing.json", tmp_path / "run")


def test_mode_changes(tmp_path):
    parameters = tmp_path / "nominal.json"
    nominal().save(parameters)
    cases = ["write_calibration", "write_lock_count", "reference_loss_calibration", "watchdog_phase"]
    print(f"running {', '.join(cases)} in Icarus against the hand-set parameters")
    results = runner.run(cases, parameters, tmp_path / "run")
    for case in cases:
        assert results[case]["passed"], (case, results[case]["failures"])
        assert results[case]["stale_n_periods"] == 0
    assert results["reference_loss_calibration"]["cal_periods_while_lost"] < 8
