"""Static phase sensitivity script"""

import math
import re
from pathlib import Path

import numpy
import pytest

from benches import pfdcp as bench
from benches import sensitivity
from mdll import kit, pfdcp
from mdll.measure import MeasurementFailed
from mdll.netlist import joined, source_netlist, subcircuits
from mdll.pfdcp import BLOCKS, CELLS, CoreNodes

CASES = kit.ROOT / "tests" / "cases" / "sensitivity"

# Zero of the fake deck: 1.5 ps plus a known slope (ps per mV) on each device's shift
SLOPES = {
    "pfd/npref_in": 0.10,
    "pfd/nnfb_in": -0.20,
    "pfd/nnref_rst": 0.05,
    "cp/np_src": 0.30,
    "cp/nn_src": -0.40,
    "injmux/nn_refp": 0.02,
}
FINS = {"pfd/npref_in": 2, "pfd/nnfb_in": 2, "pfd/nnref_rst": 6, "cp/np_src": 4, "cp/nn_src": 9, "injmux/nn_refp": 1}


def fake_devices():
    devices = []
    for name, fins in FINS.items():
        instance, path = name.split("/")
        devices.append(sensitivity.Device(instance, path, 0.015 / math.sqrt(fins), sensitivity.group_of(instance, path)))
    return devices


def fake_zero(device):
    if device is None:
        return 1.5
    return 1.5 + SLOPES[device.name] * device.sigma * 1e3


def test_shares_groups_and_rss_of_a_linear_deck():
    print("a deck whose zero is linear in each shift gives exact shares, groups and root-sum-square")
    devices = fake_devices()
    nominal, shifts = sensitivity.sweep(devices, fake_zero, workers=2)
    assert nominal == 1.5
    expected = {name: SLOPES[name] * 15 / math.sqrt(FINS[name]) for name in SLOPES}
    assert list(shifts) == pytest.approx([expected[device.name] for device in devices], abs=1e-12)
    shares = sensitivity.group_shares(devices, shifts)
    assert shares == pytest.approx({
        "detector reference path": expected["pfd/npref_in"] ** 2,
        "detector fb path": expected["pfd/nnfb_in"] ** 2,
        "detector reference latch": expected["pfd/nnref_rst"] ** 2,
        "pump up source": expected["cp/np_src"] ** 2,
        "pump down source": expected["cp/nn_src"] ** 2,
        "main multiplexer": expected["injmux/nn_refp"] ** 2,
    }, rel=1e-12)
    total = math.sqrt(sum(shares.values()))
    assert total == pytest.approx(math.sqrt(sum(value ** 2 for value in expected.values())), rel=1e-12)
    assert total == pytest.approx(3.85633, abs=1e-5)


def test_shift_sign_is_kept_in_the_largest():
    print("the largest share is the device of the largest shift, whatever its sign")
    devices = fake_devices()
    _, shifts = sensitivity.sweep(devices, fake_zero, workers=1)
    top = sensitivity.largest(devices, shifts, 2)
    assert [device.name for device, _ in top] == ["cp/np_src", "pfd/nnfb_in"]
    assert top[0][1] == pytest.approx(2.25) and top[1][1] == pytest.approx(-2.12132, abs=1e-5)


def test_largest_in_both_orders():
    print("unequal shifts in both orders pick the same device")
    devices = fake_devices()[:2]
    for shifts in ([0.3, -0.7], [-0.7, 0.3]):
        order = devices if shifts[0] == 0.3 else devices[::-1]
        top = sensitivity.largest(order, shifts, 1)
        assert top[0][0].name == "pfd/nnfb_in" and top[0][1] == -0.7


def test_worst_level_in_both_orders():
    print("the worst level is the largest abs(mean) + 3 sigma, in either order")
    low = {"error": 9.1, "sigma": 2.5, "nominal": 0.4}
    high = {"error": 12.9, "sigma": 2.4, "nominal": -1.2}
    assert sensitivity.worst_level({"low": low, "mid": low, "high": high}) == "high"
    assert sensitivity.worst_level({"low": high, "mid": low, "high": low}) == "low"


def test_agreement_interval():
    print("ratio inside 0.68 to 1.32, a factor of 2 outside, and no sigma fails")
    assert sensitivity.agreement(2.0, 2.0) == (1.0, True)
    assert sensitivity.agreement(1.0, 2.0) == (0.5, False)
    assert sensitivity.agreement(4.0, 2.0) == (2.0, False)
    assert sensitivity.agreement(2.6, 2.0)[1] and not sensitivity.agreement(2.7, 2.0)[1]
    with pytest.raises(MeasurementFailed):
        sensitivity.agreement(1.0, 0.0)
    with pytest.raises(MeasurementFailed):
        sensitivity.agreement(float("nan"), 2.0)


def test_unnamed_and_doubly_named_devices_fail():
    print("a device that no rule names fails, and so does one that two rules name")
    with pytest.raises(MeasurementFailed, match="no group"):
        sensitivity.group_of("pfd", "nnew_stage")
    with pytest.raises(MeasurementFailed, match="no group"):
        sensitivity.group_of("d2s", "nn1")
    rules = sensitivity.RULES
    try:
        sensitivity.RULES = rules + (("pfd", r"npref_in", "extra"),)
        with pytest.raises(MeasurementFailed, match="more than one"):
            sensitivity.group_of("pfd", "npref_in")
    finally:
        sensitivity.RULES = rules


def test_replicas_keep_their_own_groups():
    print("each replica and each d2s stage of the detector's inputs is a group of its own, apart from the main multiplexer")
    assert sensitivity.group_of("injmux", "nn_refp") == "main multiplexer"
    expected = {
        "xref_mux/nn_refp": "reference replica", "xref_mux/np_ringn_en": "reference replica", "xref_bank/nn3": "reference replica",
        "xfb_mux/nn_refp": "ring replica", "xfb_mux/np_ringn_en": "ring replica", "xfb_bank/nn3": "ring replica",
        "xref_d2s/nlp1": "reference d2s stage", "xref_d2s/nn1": "reference d2s stage",
        "xfb_d2s/nlp1": "ring d2s stage", "xfb_d2s/nn1": "ring d2s stage",
    }
    for path, group in expected.items():
        assert sensitivity.group_of("pfd_inputs", path) == group, path
        assert sensitivity.group_of("PFD_INPUTS", path.upper()) == group, path


def test_unnamed_input_devices_fail():
    print("a device of the detector's inputs that no rule names stops the run")
    for path in ("nn1", "xref_buf/nn1", "xring_mux/nn_refp", "xref_d2s", "xfb_bank2/nn3"):
        with pytest.raises(MeasurementFailed, match="no group"):
            sensitivity.group_of("pfd_inputs", path)
    with pytest.raises(MeasurementFailed, match="no group"):
        sensitivity.group_of("inputs", "xref_mux/nn_refp")


def test_a_failed_run_fails_the_sweep():
    print("a comparison that raises stops the sweep")
    def broken(device):
        if device is not None and device.name == "cp/nn_src":
            raise MeasurementFailed("no down pulse")
        return fake_zero(device)
    with pytest.raises(MeasurementFailed):
        sensitivity.sweep(fake_devices(), broken, workers=2)
    with pytest.raises(MeasurementFailed):
        sensitivity.sweep(fake_devices(), lambda device: float("nan") if device else 0.0, workers=2)


NESTED = """\
.subckt inner a b
Nn1 a b vss vss nmos_lvt l=20n nfin=4
.ends
.subckt outer a b
Np1 a b vdd vdd pmos_lvt l=20n w=1u nfin=1 $ note
Xin a b inner
.ends
"""


def test_one_device_shifted_by_its_sigma():
    print("exactly one device line carries delvtrand, 15 mV / sqrt(nfin), nested instances included")
    parts = subcircuits(joined(NESTED))
    names, text = sensitivity.Shifted(parts, ("top", "xin", "nn1")).cells([("top", "outer")])
    assert text.count("delvtrand") == 1
    assert "Nn1 a b vss vss nmos_lvt l=20n nfin=4 delvtrand=7.500000e-03" in text
    assert " w=" not in text and "$" not in text
    names, text = sensitivity.Shifted(parts, ("top", "np1")).cells([("top", "outer")])
    assert "nfin=1 delvtrand=1.500000e-02" in text
    with pytest.raises(MeasurementFailed):
        sensitivity.Shifted(parts, ("top", "np9")).cells([("top", "outer")])


def test_every_device_of_the_deck_has_a_group():
    print("the comparison deck's cells hold only devices that a rule names")
    source = kit.ROOT / "build" / "netlists"
    paths = [source / f"{block}.spice" for block in BLOCKS]
    if not all(path.exists() for path in paths):
        pytest.fail("leaf netlists missing; run make netlists")
    netlist = kit.ROOT / "build" / "sensitivity_test_netlist.spice"
    netlist.write_text("".join(path.read_text() for path in paths))
    devices = sensitivity.deck_devices(source_netlist(netlist, BLOCKS), CELLS)
    netlist.unlink()
    assert len({device.name for device in devices}) == len(devices)
    groups = [device.group for device in devices]
    assert {"main multiplexer", "pump up source", "pump down source", "detector reference path", "detector fb path"} <= set(groups)

    # matched halves of the detector's inputs hold the same devices
    for reference, ring in (("reference replica", "ring replica"), ("reference d2s stage", "ring d2s stage")):
        assert groups.count(reference) > 0 and groups.count(reference) == groups.count(ring), reference


def test_bench_log_is_read():
    print("the bench's figures at each level come from its log")
    levels = sensitivity.bench_figures(CASES / "pfdcp_good.log")
    assert levels["high"] == {"error": 12.86, "sigma": 3.021, "nominal": -1.45}
    assert levels["low"]["sigma"] == 2.5
    assert sensitivity.worst_level(levels) == "high"


@pytest.mark.parametrize("case", ["pfdcp_missing_sigma.log", "pfdcp_garbled.log", "pfdcp_twice.log", "no_such.log"])
def test_bad_bench_logs_fail(case):
    print(f"{case} must fail")
    with pytest.raises(MeasurementFailed):
        sensitivity.bench_figures(CASES / case)


def deck_parts(folder):
    source = kit.ROOT / "build" / "netlists"
    if not all((source / f"{cell}.spice").exists() for cell in sensitivity.bench_cells()):
        pytest.fail("leaf netlists missing; run make netlists")
    netlist = sensitivity.deck_netlist(source, folder / "netlists.spice")
    return netlist, source_netlist(netlist, BLOCKS)


def test_netlist_holds_the_bench_cells(tmp_path):
    print("the deck's netlist holds the pfdcp bench's cells, vmon for the core's nodes included, and a missing one fails")
    cells = sensitivity.bench_cells()
    assert set(BLOCKS) <= set(cells) and "vmon" in cells
    netlist, _ = deck_parts(tmp_path)
    assert ".subckt vmon" in netlist.read_text().lower()
    with pytest.raises(MeasurementFailed, match="no netlist"):
        sensitivity.deck_netlist(tmp_path / "empty", tmp_path / "none.spice")
    config = tmp_path / "other.toml"
    config.write_text('[[bench]]\nname = "ring"\ncell = ["injmux"]\n')
    with pytest.raises(MeasurementFailed, match="no single pfdcp bench"):
        sensitivity.bench_cells(config)


def test_deck_is_taken_through_the_bench(tmp_path, monkeypatch):
    print("the deck takes the bench's nominal runs and comparison, and a shifted replica device moves a known zero")
    netlist, parts = deck_parts(tmp_path)
    nodes = {level: CoreNodes(str(netlist), band) for level, band in (("low", 31), ("mid", 22), ("high", 14))}
    centres = {"low": (0.2, -2.0), "mid": (0.35, 1.0), "high": (0.5, 4.0)}
    delays = {"ring": 90e-12, "ref": 35e-12, "window": 12e-12, "inputs": 25e-12}
    seen = {"nominal_at": [], "programmed": []}

    def fake_nominal_at(header, given, folder, parts_given, vdd, cscale, suffix):
        seen["nominal_at"].append((Path(header).read_text(), Path(given), parts_given))
        return {level: 0.0 for level in centres}, centres, delays, nodes

    # The fake zero moves 0.2 ps a mV of the one shifted threshold, and the stimulus lands 0.7 ps late.
    def fake_comparison(header, folder, cells, names, vctrl, skews, delays_given, name, cscale, vdd, nodes=None):
        assert vctrl == 0.5 and delays_given is delays and nodes is seen["nodes"]
        shifts = [float(value) for value in re.findall(r"delvtrand=(\S+)", (Path(folder) / cells).read_text())]
        assert len(shifts) <= 1
        zero = 1.5 + 0.2 * sum(shifts) * 1e3
        seen["programmed"].append(list(skews))
        measured = numpy.array(skews) + 0.7
        return (measured - zero) * 2e-18, measured, 1e-12

    monkeypatch.setattr(bench, "nominal_at", fake_nominal_at)
    monkeypatch.setattr(pfdcp, "comparison", fake_comparison)
    monkeypatch.setattr(kit, "spiceinit", lambda folder: None)
    seen["nodes"] = nodes["high"]
    deck = sensitivity.Deck(parts, netlist, tmp_path / "t125", 125.0)
    deck.prepare("high")
    header, given, parts_given = seen["nominal_at"][0]
    assert ".temp 125" in header and given == netlist.resolve() and parts_given is parts
    assert (deck.vctrl, deck.centre, deck.nodes) == (0.5, 4.0, nodes["high"])

    # nominal, then one device of each replica, each from the level's centre
    assert deck.zero(None) == pytest.approx(1.5, abs=1e-9)
    devices = {device.name: device for device in sensitivity.deck_devices(parts, CELLS)}
    deck.tags = {name: index for index, name in enumerate(devices, start=1)}
    for name in ("pfd_inputs/xref_mux/nn_refp", "pfd_inputs/xfb_d2s/nn1"):
        device = devices[name]
        assert deck.zero(device) == pytest.approx(1.5 + 0.2 * device.sigma * 1e3, abs=1e-6)
    assert all(programmed == [-1.0, 9.0] for programmed in seen["programmed"])

    # the shift lands in the reference replica's multiplexer, not the ring replica's
    written = list((tmp_path / "t125").glob(f"worker*/cells_d{deck.tags['pfd_inputs/xref_mux/nn_refp']}.spice"))
    assert len(written) == 1
    text = written[0].read_text()
    shifted = [block.split()[0] for block in re.split(r"(?im)^\.subckt ", text)[1:] if "delvtrand" in block]
    assert len(shifted) == 1 and shifted[0].startswith("injmux__m")
    ref_mux = re.search(r"(?im)^Xref_mux .* (\S+)$", text)[1]
    fb_mux = re.search(r"(?im)^Xfb_mux .* (\S+)$", text)[1]
    assert ref_mux == shifted[0] and fb_mux != shifted[0]


def test_sweep_without_the_bench_fails(tmp_path):
    print("a sweep without the bench's log fails before any run, and so does a cost run with no level")
    source = kit.ROOT / "build" / "netlists"
    for cost in (False, True):
        with pytest.raises(MeasurementFailed, match="--bench"):
            sensitivity.main(None, tmp_path, [25.0], source, None, cost)
    with pytest.raises(MeasurementFailed, match="no pfdcp bench log"):
        sensitivity.main(tmp_path / "nothing", tmp_path, [25.0], source)
