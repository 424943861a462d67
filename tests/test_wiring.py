"""Known-answer tests of the extracted wiring sum."""

import pytest

from coord_measure import coupling, drawn_pairs, spice_value, wiring_by_net

NETLIST = """* extracted
.subckt other a b
C1 a b 100f
.ends
.SUBCKT coord_core x y vss
X0 x y vss vss sg13_lv_nmos w=1u l=0.13u
C1 x vss 2.5f
C2 x y
+ 1e-15
c3 y vss 0.5F
.ENDS
"""


def test_values_with_suffixes():
    assert spice_value("2.5f") == pytest.approx(2.5e-15)
    assert spice_value("1e-15") == pytest.approx(1e-15)
    assert spice_value("3p") == pytest.approx(3e-12)
    assert spice_value("2meg") == pytest.approx(2e6)


def test_sum_by_net_in_one_cell():
    wiring = wiring_by_net(NETLIST, "coord_core")
    assert wiring["x"] == pytest.approx(3.5e-15)
    assert wiring["y"] == pytest.approx(1.5e-15)
    assert wiring["vss"] == pytest.approx(3.0e-15)
    # the other cell's 100 fF stays out
    assert "a" not in wiring


def test_capacitor_to_itself_counts_once():
    wiring = wiring_by_net(".subckt coord_core x\nC1 x x 1f\n.ends\n", "coord_core")
    assert wiring["x"] == pytest.approx(1e-15)


@pytest.mark.parametrize("text", [
    ".subckt coord_core x\nC1 x 0 1q\n.ends\n",
    ".subckt coord_core x\nC1 x 0 -1f\n.ends\n",
    ".subckt coord_core x\nC1 x 0 1f\n",
    ".subckt coord_other x\nC1 x 0 1f\n.ends\n",
    "",
])
def test_garbled_netlists_fail(text):
    with pytest.raises(ValueError):
        wiring_by_net(text, "coord_core")


DRAWN = """.subckt coord_core x y a vss
X1 y x cap_cmim l=10u w=10u
X2 a vss sg13_lv_nmos w=1u l=0.13u
C1 x y 2f
C2 y x 1f
C3 x a 0.3f
C4 x vss 4f
C5 a vss 0.7f
.ends
"""


def test_coupling_beside_a_drawn_capacitor_is_left_out():
    pairs = drawn_pairs(DRAWN, "coord_core")
    assert pairs == {frozenset(("x", "y"))}
    wiring = wiring_by_net(DRAWN, "coord_core", skip=pairs)
    assert wiring["x"] == pytest.approx(4.3e-15)
    assert wiring["a"] == pytest.approx(1.0e-15)
    assert "y" not in wiring
    # without the skip both parallel pieces count on both plates
    assert wiring_by_net(DRAWN, "coord_core")["y"] == pytest.approx(3e-15)


def test_coupling_between_two_nets_in_either_order():
    assert coupling(DRAWN, "coord_core", "x", "y") == pytest.approx(3e-15)
    assert coupling(DRAWN, "coord_core", "y", "x") == pytest.approx(3e-15)
    assert coupling(DRAWN, "coord_core", "a", "x") == pytest.approx(0.3e-15)
    assert coupling(DRAWN, "coord_core", "y", "a") == 0.0


def test_drawn_capacitor_with_three_terminals_fails():
    with pytest.raises(ValueError):
        drawn_pairs(".subckt coord_core x y\nX1 x y z cap_cmim w=1u l=1u\n.ends\n", "coord_core")
