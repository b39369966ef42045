"""Tests of the transistor count."""

import pytest

from meridian_cal import netlist
from meridian_cal.measure import MeasureError

TEXT = """
.subckt inv A Y VDD VSS
XP Y A VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15
XN Y A VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends
.subckt top A Y VDD VSS
X1 A B VDD VSS inv
X2 B Y VDD VSS
+ inv
XT B VSS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 m=10 $ tail, ten units
XR B VSS VSS sky130_fd_pr__res_high_po w=1 l=5
C1 B VSS 1f
.ends
"""


def test_count_follows_the_hierarchy():
    subcircuits = netlist.read_subcircuits(TEXT)
    assert netlist.count_transistors(subcircuits, "inv") == 2
    assert netlist.count_transistors(subcircuits, "top") == 5


def test_count_fails_on_an_undefined_master():
    subcircuits = netlist.read_subcircuits(TEXT.replace("+ inv", "+ nokit_inv"))
    with pytest.raises(MeasureError, match="nokit_inv"):
        netlist.count_transistors(subcircuits, "top")
    with pytest.raises(MeasureError):
        netlist.count_transistors(subcircuits, "absent")
