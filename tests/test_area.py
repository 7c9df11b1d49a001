import pytest

from gielift.area import block_areas

NETLIST = """* two blocks
.subckt one A B
XC1 A B sky130_fd_pr__cap_mim_m3_1 W=10 L=20 MF=1 m=2
XR1 A B B sky130_fd_pr__res_xhigh_po_0p69 L=100 mult=1 m=1
XM1 A B B B sky130_fd_pr__nfet_01v8 L=0.5 W=4 nf=2 m=1
.ends
.subckt two A
XM1 A A A A sky130_fd_pr__pfet_01v8 L=1 W=3 nf=1 m=3
.ends
"""


def test_bodies_by_kind():
    areas = block_areas(NETLIST)
    assert areas["one"] == pytest.approx({"mim": 400.0, "resistor": 69.0, "mos": 2.0})
    assert areas["two"] == pytest.approx({"mim": 0.0, "resistor": 0.0, "mos": 9.0})


def test_suffixed_length_fails():
    with pytest.raises(ValueError):
        block_areas(".subckt bad A\nXC1 A A sky130_fd_pr__cap_mim_m3_1 W=10u L=10u m=1\n.ends\n")
