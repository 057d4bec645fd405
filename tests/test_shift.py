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


# ------------------------------------------------------------------------------
# PFET mode
# ------------------------------------------------------------------------------

def test_pfet_alter_lines_lower_delvto():
    lines = shift.alter_lines(["m.x1.xa.msky130_fd_pr__pfet_01v8"], 0.04, shift.PFET)
    assert lines == [
        "let shifted = @m.x1.xa.msky130_fd_pr__pfet_01v8[delvto] + -0.04",
        "alter @m.x1.xa.msky130_fd_pr__pfet_01v8[delvto] = shifted",
        "let pfet_shifted = 1",
    ]
    assert shift.alter_lines(["m.x1.xa.msky130_fd_pr__pfet_01v8"], -0.04, shift.PFET)[0].endswith("+ 0.04")


def test_pfet_alter_lines_need_devices():
    with pytest.raises(ValueError, match="no PFET"):
        shift.alter_lines([], 0.04, shift.PFET)


FLAVOURS = """.subckt pair vdd vss a b
xp1 a b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1
xp2 b a vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1
xp3 a a vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=1
xn1 a a vss vss sky130_fd_pr__nfet_01v8 w=1 l=1
.ends pair
"""


def test_pfet_script_for_a_deck(tmp_path, capsys):
    write_deck(tmp_path, FLAVOURS)
    arguments = [str(tmp_path / "deck.sp"), "0.04", "--pfet", "--cells", str(tmp_path / "cells.spice"),
                 "--folder", str(tmp_path)]
    assert shift.main(arguments) == 0
    script = (tmp_path / shift.SCRIPT).read_text().split("\n")
    for name in ("xp1.msky130_fd_pr__pfet_01v8", "xp2.msky130_fd_pr__pfet_01v8_lvt",
                 "xp3.msky130_fd_pr__pfet_01v8_hvt"):
        assert f"let shifted = @m.xdut.{name}[delvto] + -0.04" in script
    assert not any("nfet" in line for line in script)
    assert script[-2] == "let pfet_shifted = 3"
    assert capsys.readouterr().out == "shift: 3 PFET moved by +40 mV\n"


def test_nmos_mode_unchanged_beside_pfet(tmp_path):
    write_deck(tmp_path, FLAVOURS)
    arguments = [str(tmp_path / "deck.sp"), "0.04", "--cells", str(tmp_path / "cells.spice"), "--folder", str(tmp_path)]
    assert shift.main(arguments) == 0
    script = (tmp_path / shift.SCRIPT).read_text().split("\n")
    assert script[1:] == ["let shifted = @m.xdut.xn1.msky130_fd_pr__nfet_01v8[delvto] + 0.04",
                          "alter @m.xdut.xn1.msky130_fd_pr__nfet_01v8[delvto] = shifted",
                          "let nmos_shifted = 1", ""]


def test_deck_without_pfet_fails(tmp_path, capsys):
    write_deck(tmp_path, PAIR.replace("pfet", "nfet"))
    arguments = [str(tmp_path / "deck.sp"), "0.04", "--pfet", "--cells", str(tmp_path / "cells.spice"),
                 "--folder", str(tmp_path)]
    assert shift.main(arguments) == 1
    assert capsys.readouterr().out.startswith("Error: shift: no PFET")
    assert not (tmp_path / shift.SCRIPT).exists()


def test_pfet_the_walk_misses_fails(tmp_path, capsys):
    write_deck(tmp_path, PAIR.replace("xp1 a b", "mp1 a b"))
    arguments = [str(tmp_path / "deck.sp"), "0.04", "--pfet", "--cells", str(tmp_path / "cells.spice"),
                 "--folder", str(tmp_path)]
    assert shift.main(arguments) == 1
    assert "0 PFET found by the hierarchy walk, but the netlist holds 1" in capsys.readouterr().out


def test_reference_deck_moves_its_sense_device(tmp_path):
    (tmp_path / "cells.spice").write_text("")
    paths = shift.write_script(Path(__file__).parent.parent / "benches" / "refs_p_dc.sp", tmp_path / "cells.spice",
                               tmp_path, 0.04, shift.PFET)
    assert paths == ["m.xmp.msky130_fd_pr__pfet_01v8"]
