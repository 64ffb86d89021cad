"""ngspice run helper"""

import subprocess

import pytest

from mdll import spice


class Done:
    returncode = 0
    stdout = "ok\n"
    stderr = ""


def record(calls):
    def fake(command, **options):
        calls.append(command)
        return Done()
    return fake


def test_run_lowers_priority_only_when_asked(tmp_path, monkeypatch):
    print("nice 5 prefixes the command, nice 0 leaves it alone")
    calls = []
    monkeypatch.setattr(subprocess, "run", record(calls))
    spice.run("* deck\n.end\n", tmp_path, "a", nice=5)
    spice.run("* deck\n.end\n", tmp_path, "b")
    assert calls[0][:4] == ["nice", "-n", "5", "ngspice"]
    assert calls[1][0] == "ngspice"


def test_run_fails_on_a_fatal_line(tmp_path, monkeypatch):
    print("a log with timestep too small is a failed run")

    class Stopped(Done):
        stdout = "doAnalyses: TRAN:  Timestep too small; time = 1e-9\n"

    monkeypatch.setattr(subprocess, "run", lambda command, **options: Stopped())
    with pytest.raises(spice.SimulationFailed):
        spice.run("* deck\n.end\n", tmp_path, "c", nice=spice.YIELD)
