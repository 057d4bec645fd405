# ==============================================================================
# test_shift.py  threshold-shift alters for a deck
# ==============================================================================

from pathlib import Path

import pytest

from benches import shift

CASES = Path(__file__).parent / "cases"


def test_alter_lines_known_answer():
    lines = shift.alter_lines(["m.x1.xa.msky130_fd_pr__nfet_01v8", "m.x1.xb.msky130_fd_pr__nfet_01v8_lvt"], -0.04)
    assert lines == [
        "let shifted = @m.x1.xa.msky130_fd_pr__nfet_01v8[delvto] + -0.04",
        "alter @m.x1.xa.msky130_fd_pr__nfet_01v8[delvto] = shifted",
        "let shifted = @m.x1.xb.msky130_fd_pr__nfet_01v8_lvt[delvto] + -0.04",
        "alter @m.x1.xb.msky130_fd_pr__nfet_01v8_lvt[delvto] = shifted",
        "let nmos_shifted = 2",
    ]


def test_alter_lines_need_devices():
    with pytest.raises(ValueError, match="no NMOS"):
        shift.alter_lines([], 0.04)


def write_deck(folder, cells):
    (folder / "cells.spice").write_text(cells)
    (folder / "deck.sp").write_text("title\nxdut vdd 0 a b pair\n.control\nop\n.endc\n.end\n")


PAIR = """.subckt pair vdd vss a b
xn1 a a vss vss sky130_fd_pr__nfet_01v8 w=1 l=1
xn2 b a vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=1
xp1 a b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1
.ends pair
"""


def test_script_for_a_deck(tmp_path, capsys):
    write_deck(tmp_path, PAIR)
    arguments = [str(tmp_path / "deck.sp"), "0.04", "--cells", str(tmp_path / "cells.spice"), "--folder", str(tmp_path)]
    assert shift.main(arguments) == 0
    script = (tmp_path / shift.SCRIPT).read_text().split("\n")
    assert script[0] == "*ng_script"
    assert "alter @m.xdut.xn1.msky130_fd_pr__nfet_01v8[delvto] = shifted" in script
    assert "alter @m.xdut.xn2.msky130_fd_pr__nfet_01v8_lvt[delvto] = shifted" in script
    assert not any("pfet" in line for line in script)
    assert script[-2] == "let nmos_shifted = 2"
    assert capsys.readouterr().out == "shift: 2 NMOS moved by +40 mV\n"


def test_deck_without_nmos_fails_and_leaves_no_script(tmp_path, capsys):
    write_deck(tmp_path, PAIR.replace("nfet", "pfet"))
    (tmp_path / shift.SCRIPT).write_text("*ng_script\n")
    arguments = [str(tmp_path / "deck.sp"), "0.04", "--cells", str(tmp_path / "cells.spice"), "--folder", str(tmp_path)]
    assert shift.main(arguments) == 1
    assert capsys.readouterr().out.startswith("Error: shift:")
    assert not (tmp_path / shift.SCRIPT).exists()


def test_device_the_walk_misses_fails(tmp_path):
    write_deck(tmp_path, PAIR.replace("xn1 a a", "mn1 a a"))
    arguments = [str(tmp_path / "deck.sp"), "0.04", "--cells", str(tmp_path / "cells.spice"), "--folder", str(tmp_path)]
    assert shift.main(arguments) == 1
