# ==============================================================================
# test_netlist.py  device paths through a hierarchy
# ==============================================================================

import pytest

from benches import netlist

DECK = """* title
.subckt leaf a b
xm1 a b 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xm2 a b 1 1 sky130_fd_pr__pfet_01v8_lvt w=1 l=1
XM3 a b 0 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=1 $ lvt copy
.ends
.subckt top a
xleft a n leaf
xright n a leaf
.ends top
xdut a top
.control
xnot a b leaf
.endc
"""


def test_paths_through_hierarchy():
    assert netlist.device_paths(DECK) == [
        "m.xdut.xleft.xm1.msky130_fd_pr__nfet_01v8",
        "m.xdut.xleft.xm3.msky130_fd_pr__nfet_01v8_lvt",
        "m.xdut.xright.xm1.msky130_fd_pr__nfet_01v8",
        "m.xdut.xright.xm3.msky130_fd_pr__nfet_01v8_lvt",
    ]


def test_unclosed_subcircuit():
    with pytest.raises(netlist.NetlistError, match="never closed"):
        netlist.parse(".subckt a x\nxm1 x x 0 0 sky130_fd_pr__nfet_01v8\n")


def test_stray_ends():
    with pytest.raises(netlist.NetlistError, match="without"):
        netlist.parse(".ends\n")


def test_sense_path():
    assert netlist.sense_path(DECK.replace("xright n a leaf", ""), "leaf", "xm1") == "m.xdut.xleft.xm1.msky130_fd_pr__nfet_01v8"


def test_sense_path_not_unique():
    with pytest.raises(netlist.NetlistError, match="2 devices"):
        netlist.sense_path(DECK, "leaf", "xm1")
