"""Reading the loop filter's values from a netlist."""

import pytest

from pennant import netlist

TEXT = """* cells
.subckt lf VCTRL VSS
* loop filter
R1 VCTRL nc1 {6.8k*rscale}
C1 nc1 VSS {64p*cscale}
C2 VCTRL VSS
+ {3.2p*cscale}
.ends lf
"""


def test_values_follow_the_corner():
    r1, c1, c2 = netlist.loop_filter(TEXT, {"rscale": 1.2, "cscale": 0.9})
    assert r1 == pytest.approx(8160)
    assert c1 == pytest.approx(57.6e-12)
    assert c2 == pytest.approx(2.88e-12)


def test_plain_numbers_and_suffixes():
    assert netlist.spice_value("6.8k", {}) == pytest.approx(6800)
    assert netlist.spice_value("1meg", {}) == pytest.approx(1e6)
    assert netlist.spice_value("2.5e-12", {}) == pytest.approx(2.5e-12)
    assert netlist.spice_value("{(0.15f+0.2f)*wire_scale}", {"wire_scale": 2}) == pytest.approx(0.7e-15)


def test_missing_cell_element_or_parameter_fails():
    with pytest.raises(netlist.NetlistError):
        netlist.loop_filter("* nothing\n", {})
    with pytest.raises(netlist.NetlistError):
        netlist.loop_filter(TEXT.replace("C2 VCTRL", "C3 VCTRL"), {"rscale": 1, "cscale": 1})
    with pytest.raises(netlist.NetlistError):
        netlist.loop_filter(TEXT, {"rscale": 1})
    with pytest.raises(netlist.NetlistError):
        netlist.spice_value("{6.8k*}", {})
