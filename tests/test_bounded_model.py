"""Kit BSIM-CMG behind the iterate bound"""

import re
import shutil
import subprocess
import numpy
import pytest

from mdll import kit, loop, measure, spice

KIT_MODEL = kit.PDK / "models" / "osdi" / "bsimcmg.osdi"

CHAIN = """* inverter chain
.include "{header}"
Vdd vdd 0 {{vdd}}
Vin in 0 PULSE(0 {{vdd}} 20p 10p 10p 100p 240p)
.subckt inv a y vdd
Np y a vdd vdd pmos_lvt l=20n nfin=2 asej=9.18e-16 adej=9.18e-16 psej=68n pdej=68n
Nn y a 0 0 nmos_lvt l=20n nfin=2 asej=9.18e-16 adej=9.18e-16 psej=68n pdej=68n
.ends
X1 in a vdd inv
X2 a b vdd inv
X3 b c vdd inv
C1 c 0 0.5f
.tran 0.5p 500p 0 1p
.save v(c)
.end
"""

# The drain sits beyond the bound, so no iterate there can be accepted
BEYOND = """* drain held beyond the bound
.include "{header}"
Vd d 0 2.0
Vg g 0 0.7
Nn d g 0 0 nmos_lvt l=20n nfin=1 asej=4.59e-16 adej=4.59e-16 psej=34n pdej=34n
.tran 1p 20p
.save i(Vd)
.end
"""


def run_folder(parent, name, model):
    """A run folder whose start-up file loads model."""
    folder = parent / name
    folder.mkdir()
    (folder / ".spiceinit").write_text(f"set num_threads=1\nset ng_nomodcheck\nosdi {model}\n")
    return folder


def run_both(tmp_path, deck):
    """The same deck with the kit's model and with the bounded one."""
    results = {}
    for name, model in (("kit", KIT_MODEL), ("bounded", kit.BOUNDED_MODEL)):
        folder = run_folder(tmp_path, name, model)
        spice.run(deck, folder, "run", raw=True)
        results[name] = spice.read_raw(folder / "run.raw")
    return results


def test_bounded_model_gives_the_kit_figures(tmp_path):
    print("an inverter chain at tt: every edge and time point as with the kit's model")
    header = tmp_path / "header.spice"
    header.write_text(kit.header("tt"))
    results = run_both(tmp_path, CHAIN.format(header=header))
    edges = {name: measure.crossings(waves["time"], waves["v(c)"], 0.35, "both") for name, waves in results.items()}
    assert len(edges["kit"]) == len(edges["bounded"]) == 4
    assert numpy.max(numpy.abs(edges["kit"] - edges["bounded"])) < 1e-16
    assert len(results["kit"]["time"]) == len(results["bounded"]["time"])


def test_a_solution_beyond_the_bound_fails(tmp_path):
    print("a drain held at 2 V: the kit's model converges, the bounded one stops and reports its clipping")
    header = tmp_path / "header.spice"
    header.write_text(kit.header("tt"))
    deck = BEYOND.format(header=header)
    folder = run_folder(tmp_path, "kit", KIT_MODEL)
    spice.run(deck, folder, "run", raw=True)
    folder = run_folder(tmp_path, "bounded", kit.BOUNDED_MODEL)
    with pytest.raises(spice.SimulationFailed):
        spice.run(deck, folder, "run", raw=True)
    assert re.search(r"bounded BSIM-CMG: [1-9]\d* evaluations clipped to 1.5 V", (folder / "run.log").read_text())


@pytest.mark.xfail(reason="listed miss: with junction geometry on every device the kit's model no longer runs off in this "
                          "deck, so the case no longer shows a stop (pending key bounded_model_case)", strict=False)
def test_a_run_that_runs_off_with_the_kit_model_goes_through(tmp_path):
    print("the ff, N = 18 loop deck at 5 ps to 0.5 ns: the kit's model stops in the supply ramp, the bounded one runs")
    header, netlist = loop.corner_files("ff", tmp_path)
    idle = tmp_path / "cycle_counter_idle.spice"
    idle.write_text(loop.idle_cycle_counter((loop.ROOT / "spice" / "cycle_counter.spice").read_text()))
    levels = [str(idle) if level.endswith("cycle_counter.spice") else str(loop.ROOT / level) for level in loop.LEVELS]
    run = loop.Run("runoff", 18, 29, 1, 0.3706, 10)
    deck = loop.deck(run, header, netlist, levels, kit.corner("ff")["vdd"], max_step=5e-12)
    deck = re.sub(r"(?m)^\.tran 1p \S+", ".tran 1p 5.0000e-10", deck)

    folder = run_folder(tmp_path, "kit", KIT_MODEL)
    with pytest.raises(spice.SimulationFailed):
        spice.run(deck, folder, "run", raw=True)
    assert "timestep too small" in (folder / "run.log").read_text().lower()
    folder = run_folder(tmp_path, "bounded", kit.BOUNDED_MODEL)
    spice.run(deck, folder, "run", raw=True)
    assert spice.read_raw(folder / "run.raw")["time"][-1] == pytest.approx(0.5e-9)


def test_a_missing_kit_library_fails(tmp_path):
    print("a bounded model built against a kit library that is not there stops ngspice")
    if shutil.which("cc") is None:
        pytest.fail("no C compiler on this machine")
    library = tmp_path / "bounded.osdi"
    subprocess.run(["cc", "-O2", "-shared", "-fPIC", '-DKIT_OSDI="/nonexistent/nokit/bsimcmg.osdi"', "-o", str(library),
                    str(loop.ROOT / "osdi" / "bsimcmg_bounded.c"), "-ldl"], check=True)
    header = tmp_path / "header.spice"
    header.write_text(kit.header("tt"))
    folder = run_folder(tmp_path, "run", library)
    with pytest.raises(spice.SimulationFailed):
        spice.run(CHAIN.format(header=header), folder, "run", raw=True)
    assert "error: bounded BSIM-CMG: cannot load" in (folder / "run.log").read_text()


def test_start_up_file_needs_the_built_model(tmp_path, monkeypatch):
    print("the start-up file names the bounded model, and fails before make osdi")
    kit.spiceinit(tmp_path)
    assert f"osdi {kit.BOUNDED_MODEL}\n" in (tmp_path / ".spiceinit").read_text()
    monkeypatch.setattr(kit, "BOUNDED_MODEL", tmp_path / "none.osdi")
    with pytest.raises(spice.SimulationFailed, match="make osdi"):
        kit.spiceinit(tmp_path / "other")
