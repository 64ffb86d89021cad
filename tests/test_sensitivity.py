"""Static phase sensitivity script"""

import math

import pytest

from benches import sensitivity
from mdll import kit
from mdll.measure import MeasurementFailed
from mdll.netlist import joined, source_netlist, subcircuits
from mdll.pfdcp import BLOCKS, CELLS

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
    print("each multiplexer replica is a group of its own, apart from the main multiplexer")
    assert sensitivity.group_of("injmux", "nn_refp") == "main multiplexer"
    assert sensitivity.group_of("injmux_ref", "nn_refp") == "multiplexer replica injmux_ref"
    assert sensitivity.group_of("injmux_ring", "nn_refp") == "multiplexer replica injmux_ring"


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
    assert {"main multiplexer", "pump up source", "pump down source", "detector reference path", "detector fb path"} <= {d.group for d in devices}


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
