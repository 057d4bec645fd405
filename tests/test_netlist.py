# ==============================================================================
# test_netlist.py  device and node names through a hierarchy
# ==============================================================================

from pathlib import Path

import pytest

from benches import netlist

CASES = Path(__file__).parent / "cases"
HIERARCHICAL = (CASES / "core_hierarchical.spice").read_text()
FLAT = (CASES / "core_flat.spice").read_text()
TOP = (CASES / "top_small.spice").read_text()
TOP_LINE = "xdut vdda 0 vref en osc_p osc_v mobilitysense"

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


def whole(core):
    return "\n".join([core, TOP, TOP_LINE])


# ------------------------------------------------------------------------------
# Parsing
# ------------------------------------------------------------------------------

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


def test_spaced_parameters_and_braces():
    circuit = netlist.circuits("xr a b sky130_fd_pr__res_xhigh_po w = 0.35 l = {2 * 36.5}\n")[""]
    assert circuit.instances == [netlist.Instance("xr", ("a", "b"), "sky130_fd_pr__res_xhigh_po")]


def test_first_definition_kept():
    text = ".subckt leaf a\nxm1 a a 0 0 sky130_fd_pr__nfet_01v8\n.ends\n.subckt leaf a\n.ends\nx1 n leaf\n"
    assert netlist.device_paths(text) == ["m.x1.xm1.msky130_fd_pr__nfet_01v8"]


def test_port_count_checked():
    with pytest.raises(netlist.NetlistError, match="gives 1 nodes"):
        netlist.Hierarchy(".subckt leaf a b\n.ends\nx1 n leaf\n").levels()


# ------------------------------------------------------------------------------
# Schematic and flat extraction
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("core, count", [(HIERARCHICAL, 9), (FLAT, 9)])
def test_nmos_of_both_forms(core, count):
    paths = netlist.device_paths(whole(core))
    assert len(paths) == count
    assert netlist.device_count(whole(core)) == count
    assert "m.xdut.xlp.xln.msky130_fd_pr__nfet_01v8" in paths


def test_flat_devices_renumbered():
    paths = netlist.device_paths(whole(FLAT))
    assert "m.xdut.xcore.x7.msky130_fd_pr__nfet_01v8" in paths
    assert not [path for path in paths if ".xptat." in path]


def test_count_sees_a_device_that_the_walk_misses():
    text = whole(FLAT).replace("X11 IBV", "M11 IBV")
    assert len(netlist.device_paths(text)) == 8
    assert netlist.device_count(text) == 9


def test_count_follows_copies():
    assert netlist.device_count(DECK) == 4


@pytest.mark.parametrize("path, hierarchical, flat", [
    ("xdut.xcore.xptat.sr",  "xdut.xcore.xptat.sr",  "xdut.xcore.xptat_sr"),
    ("xdut.xcore.xptat.vcn", "xdut.xcore.xptat.vcn", "xdut.xcore.xptat_vcn"),
    ("xdut.xcore.xvth.rv1",  "xdut.xcore.xvth.rv1",  "xdut.xcore.xvth_rv1"),
    ("xdut.xcore.xptat.vgn", "xdut.vgn",             None),
    ("xdut.xcore.xvth.m2g",  "xdut.d1",              None),
    ("xdut.xcore.vgk",       "xdut.vgn",             "xdut.vgn"),
    ("xdut.vgn",             "xdut.vgn",             "xdut.vgn"),
    ("xdut.xcore.xptat.vssa", None,                  None),
    ("xdut.xcore.xptat.nope", None,                  None),
    ("xdut.xnone.sr",        None,                   None),
])
def test_node_names(path, hierarchical, flat):
    assert netlist.Hierarchy(whole(HIERARCHICAL)).node(path) == hierarchical
    assert netlist.Hierarchy(whole(FLAT)).node(path) == flat


def test_top_lines_join_the_text():
    text = "\n".join([HIERARCHICAL, TOP])
    alone = netlist.Hierarchy(whole(HIERARCHICAL)).leaves()
    joined = netlist.Hierarchy(text, [TOP_LINE]).leaves()
    twice = netlist.Hierarchy(whole(HIERARCHICAL), [TOP_LINE]).leaves()
    assert alone == joined == twice


def test_top_lines_that_disagree():
    with pytest.raises(netlist.NetlistError, match="twice"):
        netlist.Hierarchy(whole(HIERARCHICAL), [TOP_LINE.replace("vref", "vref2")])


def test_leaf_nodes_resolved_to_ngspice_names():
    leaves = {leaf.path: leaf for leaf in netlist.Hierarchy(whole(HIERARCHICAL)).leaves()}
    assert leaves["xdut.xcore.xptat.xmno"].nodes == ("xdut.ibp", "xdut.vgn", None, None)
    assert leaves["xdut.xcore.xvth.xm2"].nodes == ("vdda", "xdut.d1", "xdut.xcore.xvth.g1", None)


def test_pfet_paths_through_hierarchy():
    assert netlist.device_paths(DECK, netlist.PFET_MODELS) == [
        "m.xdut.xleft.xm2.msky130_fd_pr__pfet_01v8_lvt",
        "m.xdut.xright.xm2.msky130_fd_pr__pfet_01v8_lvt",
    ]
    assert netlist.device_count(DECK, netlist.PFET_MODELS) == 2
