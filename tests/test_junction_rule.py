"""Junction rule against the kit's extracted inverter"""

import pytest

from mdll import junction

CELL = """\
.subckt PM_test%Y vss 17 13 25
c1 1 vss 0.01f
c2 2 vss 0.02f
c3 7 vss 0.04f
c4 9 vss 0.5f
r1 13 7 0.1 $w=8.1e-08 $l=2.5e-09 $layer=N_src_drn $thickness=1e-09
r2 7 1 0.1 $w=8.1e-08 $l=1.25e-08 $layer=N_src_drn $thickness=1e-09
r3 1 9 19.3 $a=3.24e-16 $layer=V0LISD
r4 25 2 0.1 $w=8.1e-08 $l=2.5e-09 $layer=P_src_drn $thickness=1e-09
.ends
"""


def test_diffusion_stops_at_the_contact():
    print("diffusion capacitance of a made-up net: 0.05 fF on the nMOS side, 0.02 fF on the pMOS side")
    assert junction.diffusion_capacitance(CELL, "13") == pytest.approx(0.05e-15)
    assert junction.diffusion_capacitance(CELL, "25") == pytest.approx(0.02e-15)


def test_a_net_without_diffusion_fails():
    print("a cell without source-drain pieces, and a drain with no capacitance")
    with pytest.raises(ValueError):
        junction.diffusion_capacitance(CELL.replace("src_drn", "M1"), "13")
    with pytest.raises(ValueError):
        junction.diffusion_capacitance(CELL, "17")


def test_rule_matches_the_kit_inverter(tmp_path):
    print(f"the rule's drain junction at vdd/2 against {junction.CHECK_CELL}'s extracted diffusion, within 10 %")
    kit_values = junction.kit_drains()
    rule = junction.rule_drains(tmp_path)
    for device, extracted in kit_values.items():
        at_zero, at_half = rule[device]
        print(f"{device}: rule {at_half * 1e18:.1f} aF, kit {extracted * 1e18:.1f} aF")
        assert 40e-18 < extracted < 55e-18
        assert at_zero > at_half
        assert at_half == pytest.approx(extracted, rel=0.10)
