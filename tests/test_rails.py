# ==============================================================================
# test_rails.py  res_xhigh_po nodes and their rail figure
# ==============================================================================

import shutil
import subprocess
from pathlib import Path

import pytest

from benches import rails

CASES = Path(__file__).parent / "cases"
HIERARCHICAL = (CASES / "core_hierarchical.spice").read_text()
FLAT = (CASES / "core_flat.spice").read_text()
TOP = (CASES / "top_small.spice").read_text()
TOP_LINE = "xdut vdda 0 vref en osc_p osc_v mobilitysense"

# ------------------------------------------------------------------------------
# Nodes
# ------------------------------------------------------------------------------


def test_schematic_nodes():
    assert rails.resistor_nodes(HIERARCHICAL + TOP, [TOP_LINE]) == [
        "xdut.xcore.xptat.sr", "xdut.xcore.xptat.rp1", "xdut.xcore.xvth.g1", "xdut.xcore.xvth.rv1"]


def test_flat_nodes():
    assert rails.resistor_nodes(FLAT + TOP, [TOP_LINE]) == [
        "xdut.xcore.xptat_sr", "xdut.xcore.xptat_rp1", "xdut.xcore.xvth_g1", "xdut.xcore.xvth_rv1"]


def test_ports_named_from_above():
    # a unit on a loop-break pin of a core that the deck instantiates itself
    core = HIERARCHICAL.replace("XRP1  sr   rp1", "XRP1  VGK  rp1")
    nodes = rails.resistor_nodes(core, ["xopen vdda 0 ibp ibv vgn vgk d1 m2g bias_core"])
    assert nodes[0] == "vgk"
    assert "xopen.xptat.vgk" not in nodes


def test_ground_dropped_and_a_named_low_rail_kept():
    nodes = rails.resistor_nodes(HIERARCHICAL, ["xcore vdda vssa ibp ibv vgn vgn d1 d1 bias_core"])
    assert "vssa" in nodes
    assert "xcore.xptat.rp1" in nodes
    grounded = rails.resistor_nodes(HIERARCHICAL, ["xcore vdda 0 ibp ibv vgn vgn d1 d1 bias_core"])
    assert "0" not in grounded and None not in grounded


def test_top_level_unit():
    assert rails.resistor_nodes("", ["xunit runit 0 0 sky130_fd_pr__res_xhigh_po w=0.35 l=73"]) == ["runit"]


def test_other_resistors_ignored():
    assert rails.resistor_nodes("xr a b 0 sky130_fd_pr__res_high_po w=0.35 l=10\n") == []


# ------------------------------------------------------------------------------
# Figure
# ------------------------------------------------------------------------------

def test_check_lines_need_nodes():
    with pytest.raises(ValueError, match="no res_xhigh_po"):
        rails.check_lines([])


def test_printed():
    assert rails.printed("x\nres_rail_excess_mv = 0\n  res_rail_excess_mv = 12.5\n") == [0.0, 12.5]
    with pytest.raises(ValueError, match="unreadable"):
        rails.printed("res_rail_excess_mv = nan(x)\n")


NGSPICE_DECK = """rail check
vsup  vdda 0 1.8
vhigh a    0 {high}
r1    a    b 1k
r2    b    0 1k
vlow  c    0 -0.02
r3    c    0 1k
.control
op
source rails.ngs
tran 1u 5u
source rails.ngs
.endc
.end
"""


@pytest.mark.parametrize("high, expected, worst", [(1.85, 50.0, "a_above"), (1.7, 20.0, "c_below")])
def test_check_script_in_ngspice(tmp_path, high, expected, worst):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on the path")
    (tmp_path / rails.CHECK_SCRIPT).write_text("\n".join(["*ng_script", *rails.check_lines(["a", "b", "c"])]) + "\n")
    (tmp_path / "deck.sp").write_text(NGSPICE_DECK.format(high=high))
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=60)
    assert rails.printed(done.stdout) == [pytest.approx(expected, abs=1e-6)] * 2
    assert done.stdout.count(f"rail check: worst node {worst}") == 2


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

def write_deck(folder, core):
    (folder / "cells.spice").write_text(core)
    (folder / "top.spice").write_text(TOP)
    (folder / "deck.sp").write_text("title\n.include top.spice\n.include /opt/pdk/sky130A/libs.tech/combined/models.spice\n"
                                    f"{TOP_LINE}\n.control\nop\n.endc\n.end\n")


@pytest.mark.parametrize("core, first", [(HIERARCHICAL, "xdut.xcore.xptat.sr"), (FLAT, "xdut.xcore.xptat_sr")])
def test_scripts_for_a_deck(tmp_path, core, first):
    write_deck(tmp_path, core)
    assert rails.main([str(tmp_path / "deck.sp"), "--cells", str(tmp_path / "cells.spice"), "--folder", str(tmp_path)]) == 0
    check = (tmp_path / rails.CHECK_SCRIPT).read_text().split("\n")
    save = (tmp_path / rails.SAVE_SCRIPT).read_text().split("\n")
    assert check[0] == save[0] == "*ng_script"
    assert f"let rails_step = vecmax(v({first}) - v(vdda))" in check
    assert f"let rails_step = vecmax(0 - v({first}))" in check
    assert check[-2] == 'echo "res_rail_excess_mv = $&res_rail_excess_mv"'
    assert save[1].startswith(f"save v({first}) ") and save[1].endswith(" v(vdda)")


def test_deck_without_units_fails_and_leaves_no_script(tmp_path, capsys):
    write_deck(tmp_path, HIERARCHICAL.replace("sky130_fd_pr__res_xhigh_po", "sky130_fd_pr__res_high_po"))
    (tmp_path / rails.CHECK_SCRIPT).write_text("*ng_script\n")
    assert rails.main([str(tmp_path / "deck.sp"), "--cells", str(tmp_path / "cells.spice"), "--folder", str(tmp_path)]) == 1
    assert capsys.readouterr().out.startswith("Error: rail check:")
    assert not (tmp_path / rails.CHECK_SCRIPT).exists()


def test_missing_include_fails(tmp_path):
    write_deck(tmp_path, HIERARCHICAL)
    (tmp_path / "top.spice").unlink()
    assert rails.main([str(tmp_path / "deck.sp"), "--cells", str(tmp_path / "cells.spice"), "--folder", str(tmp_path)]) == 1


def test_root_in_includes(tmp_path):
    (tmp_path / "cells").mkdir()
    (tmp_path / "cells" / "top.spice").write_text(TOP)
    (tmp_path / "deck.sp").write_text("title\n.include $ROOT/cells/top.spice\n")
    assert ".subckt mobilitysense" in rails.read_deck(tmp_path / "deck.sp", root=tmp_path)


@pytest.mark.parametrize("name", ["conversion.sp", "loop.sp", "refs_dc.sp"])
def test_project_decks_run_the_check(name):
    text = (Path(rails.ROOT) / "benches" / name).read_text()
    assert f"shell PYTHONPATH=$ROOT python3 -m benches.rails $ROOT/benches/{name}" in text
    assert f"source {rails.CHECK_SCRIPT}" in text
