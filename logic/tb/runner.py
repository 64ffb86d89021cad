"""Logic testbench runner"""

import json
import os
import sys
from pathlib import Path

from cocotb_tools.runner import get_runner

ROOT = Path(__file__).resolve().parents[2]
LOGIC = ROOT / "logic"
CASES = ("cold_12", "cold_14", "cold_16", "cold_18", "cal_fail", "reference_loss_low", "reference_loss_high",
         "register_write", "temperature_ramp", "gaussian_error", "window_phase", "reference_step", "vmon_trip",
         "write_bias", "write_preset", "write_search", "write_calibration", "write_acquisition", "write_align",
         "write_lock_count", "n_change", "reset_search", "reset_calibration", "reference_loss_calibration",
         "reference_loss_acquisition", "watchdog_phase")


def sources():
    return sorted(LOGIC.glob("*.sv")) + [LOGIC / "tb" / "tb_top.sv"]


def run(cases, parameters_path, folder, seed=0):
    """Runs the named cases in Icarus against the model built from the parameters file.

    Returns a result for every case named; a case that did not finish has passed False.
    """
    folder = Path(folder).resolve()
    results_folder = folder / "results"
    results_folder.mkdir(parents=True, exist_ok=True)
    for stale in results_folder.glob("*.json"):
        stale.unlink()
    cases = list(cases)
    unknown = [case for case in cases if case not in CASES]
    if unknown:
        raise ValueError(f"no logic case named {', '.join(unknown)}")

    # Build once, then run every case in one simulation
    runner = get_runner("icarus")
    runner.build(sources=sources(), hdl_toplevel="tb_top", build_dir=folder / "build", timescale=("1ps", "1ps"),
                 always=True)
    python_path = os.pathsep.join([str(ROOT)] + [entry for entry in sys.path if entry])
    runner.test(test_module="logic.tb.bench", hdl_toplevel="tb_top", testcase=cases, build_dir=folder / "build",
                test_dir=folder, results_xml=str(folder / "results.xml"), seed=seed, timescale=("1ps", "1ps"),
                extra_env={"MDLL_PARAMETERS": str(Path(parameters_path).resolve()), "MDLL_SEED": str(seed),
                           "MDLL_RESULTS": str(results_folder), "PYTHONPATH": python_path},
                log_file=folder / "simulation.log")

    # Collect the cases' own results
    results = {}
    for case in cases:
        path = results_folder / f"{case}.json"
        if path.exists():
            results[case] = json.loads(path.read_text())
        else:
            results[case] = {"case": case, "passed": False, "early_locks": 0,
                             "failures": ["the case stopped before it wrote its result"]}
    return results
