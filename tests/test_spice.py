"""ngspice run helper"""

import os

import pytest

from mdll import spice


def fake_ngspice(folder, monkeypatch, text, code=0):
    """An ngspice on PATH that prints text, spins briefly and exits with code, and logs its arguments."""
    bin_folder = folder / "bin"
    bin_folder.mkdir(exist_ok=True)
    script = bin_folder / "ngspice"
    script.write_text(f"""#!/bin/sh
echo "$@" >> {folder}/arguments
nice >> {folder}/niceness
i=0; while [ $i -lt 20000 ]; do i=$((i + 1)); done
printf '%s' '{text}'
exit {code}
""")
    script.chmod(0o755)
    monkeypatch.setenv("PATH", f"{bin_folder}{os.pathsep}{os.environ['PATH']}")


def test_run_returns_the_log_and_its_cpu_time(tmp_path, monkeypatch):
    print("a clean run gives its log and a CPU time above zero")
    fake_ngspice(tmp_path, monkeypatch, "ok\n")
    assert spice.run("* deck\n.end\n", tmp_path, "a") == "ok\n"
    assert spice.CPU_SECONDS[str(tmp_path / "a.log")] > 0
    assert (tmp_path / "arguments").read_text().split() == ["-b", "a.sp"]


def test_run_fails_on_a_fatal_line(tmp_path, monkeypatch):
    print("a log with timestep too small is a failed run, exit code 0 or not")
    fake_ngspice(tmp_path, monkeypatch, "doAnalyses: TRAN:  Timestep too small; time = 1e-9\n")
    with pytest.raises(spice.SimulationFailed):
        spice.run("* deck\n.end\n", tmp_path, "c", nice=spice.YIELD)
    fake_ngspice(tmp_path, monkeypatch, "ok\n", code=1)
    with pytest.raises(spice.SimulationFailed):
        spice.run("* deck\n.end\n", tmp_path, "d")


def test_run_lowers_priority_only_when_asked(tmp_path, monkeypatch):
    print("nice 5 lowers the run by 5, nice 0 leaves it alone")
    fake_ngspice(tmp_path, monkeypatch, "ok\n")
    spice.run("* deck\n.end\n", tmp_path, "a", nice=5)
    spice.run("* deck\n.end\n", tmp_path, "b")
    own = os.nice(0)
    assert [int(line) for line in (tmp_path / "niceness").read_text().split()] == [own + 5, own]


def test_header_at_sets_the_temperature_and_refuses_a_header_without_one(tmp_path):
    print("the copy holds .temp 125 and a start-up file; a header with no .temp line is refused")
    from mdll import kit
    header = tmp_path / "header.spice"
    header.write_text(".include /models.pm\n.temp -40\n.param vdd=0.735\n")
    copy = kit.header_at(header, tmp_path / "end_125c", 125.0)
    assert copy.read_text() == ".include /models.pm\n.temp 125\n.param vdd=0.735\n"
    assert (tmp_path / "end_125c" / ".spiceinit").exists()
    header.write_text(".param vdd=0.735\n")
    with pytest.raises(spice.SimulationFailed):
        kit.header_at(header, tmp_path / "end", 25.0)
