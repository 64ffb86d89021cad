"""Logic bench"""

import os
import re
import resource
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from logic.tb import runner  # noqa: E402

RESET_TEST = ROOT / "logic" / "tb" / "reset_test.sv"
SEED = 0


def cpu_seconds():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def reset_test(folder):
    """Icarus reset test; returns the unknown outputs and the wrong reset values, or raises if it cannot run."""
    program = folder / "reset_test.vvp"
    sources = [str(path) for path in runner.sources() if path.name != "tb_top.sv"] + [str(RESET_TEST)]
    subprocess.run(["iverilog", "-g2012", "-o", str(program), "-s", "reset_test", *sources], check=True)
    output = subprocess.run(["vvp", "-n", str(program)], check=True, capture_output=True, text=True).stdout
    (folder / "reset_test.log").write_text(output)
    for line in output.splitlines():
        if line.startswith("reset_test:"):
            print(line)
    figures = {}
    for name in ("unknown_outputs", "reset_state_errors"):
        match = re.search(rf"^{name} = (\d+)$", output, re.MULTILINE)
        if match is None:
            raise RuntimeError(f"the reset test printed no {name}")
        figures[name] = int(match.group(1))
    return figures


def describe(name, result):
    words = [f"{name}:", "passed" if result.get("passed") else "FAILED"]
    if "gain" in result:
        words.append(f"lock after {result['lock_time_s'] / 1e-6:.3f} us, band {result['band']}, trim {result['trim']}, "
                     f"g {result['gain']:.4f}")
    elif "lock_time_s" in result:
        words.append(f"lock after {result['lock_time_s'] / 1e-6:.3f} us")
    if "relock_time_s" in result:
        words.append(f"relock after {result['relock_time_s'] / 1e-6:.3f} us")
    words.append(f"early locks {result.get('early_locks', 0)}")
    for failure in result.get("failures", []):
        words.append(f"[{failure}]")
    return " ".join(words)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic")).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    failures = 0

    # Reset test in Icarus
    print("logic: reset test in Icarus")
    unknown = None
    try:
        reset = reset_test(folder)
        unknown = reset["unknown_outputs"]
        if reset["reset_state_errors"]:
            print(f"logic: reset test found {reset['reset_state_errors']} wrong reset values")
            failures += 1
    except (subprocess.CalledProcessError, OSError, RuntimeError) as error:
        print(f"logic: the reset test could not run ({error})")
        failures += 1

    # Model fitted at tt with both temperature ends
    print("logic: fitting the loop model at tt, -40 and 125 C")
    results = {}
    parameters_path = folder / "parameters_tt.json"
    try:
        from model import cache
        header, netlist = (os.environ.get(name) for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"))
        cache.fit_corner("tt", folder, header=header and Path(header), netlist=netlist and Path(netlist),
                         temperatures=cache.ENDS).save(parameters_path)
        print(f"logic: model fitted at tt, parameters in {parameters_path.name}")
    except Exception as error:  # a fit that cannot run leaves every case unrun
        print(f"logic: the model fit stopped: {type(error).__name__}: {error}")
        parameters_path = None

    # Every case of the cocotb bench, one simulation each
    for case in runner.CASES if parameters_path else ():
        print(f"logic: case {case}")
        before = cpu_seconds()
        try:
            results[case] = runner.run([case], parameters_path, folder / case, seed=SEED)[case]
            print("logic: " + describe(case, results[case]))
        except Exception as error:  # a case that cannot run counts as failed
            print(f"logic: case {case} could not run: {type(error).__name__}: {error}")
        print(f"logic: case {case} took {cpu_seconds() - before:.1f} s of CPU")

    # Figures
    missing = [case for case in runner.CASES if case not in results]
    if missing:
        print(f"logic: cases that could not run: {', '.join(missing)}")
    failures += len(missing) + sum(not result.get("passed") for result in results.values())
    early = sum(int(result.get("early_locks", 0)) for result in results.values())
    print(f"logic: {len(results)} of {len(runner.CASES)} cases ran, against the model fitted at tt")
    print(f"logic: CPU time {cpu_seconds():.1f} s")
    print(f"failures = {failures}")
    print(f"early_locks = {early}")
    if unknown is not None:
        print(f"unknown_outputs = {unknown}")
    if missing or unknown is None:
        sys.exit(1)


if __name__ == "__main__":
    main()
