# ==============================================================================
# test_layout_mirror_bank.py  tables, matching and ports of the mirror bank
# ==============================================================================

import pytest

from layout_tables import ROOT, assert_table_mirrors, drawn_widths, port_labels, script

layout = script("mirror_bank")


# ------------------------------------------------------------------------------
# Table against the schematic
# ------------------------------------------------------------------------------

def test_ports_in_cell_order():
    text = (ROOT / "cells" / "mirror_bank.spice").read_text()
    line = next(line for line in text.splitlines() if line.lower().startswith(".subckt"))
    assert tuple(line.split()[2:]) == layout.PORTS


def test_table_mirrors_schematic():
    assert_table_mirrors(layout.DEVICES, "mirror_bank.spice")


def test_every_device_drawn_at_its_width():
    drawn = drawn_widths(layout.rows_placed())
    assert set(drawn) == set(layout.DEVICES)
    for name, values in layout.DEVICES.items():
        assert drawn[name] == pytest.approx(values[5]), name


# ------------------------------------------------------------------------------
# Matching
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("group", [g for g, _ in layout.GROUPS])
def test_groups_share_centroid(group):
    assert layout.centroid_offsets()[group] == (0.0, 0.0)


@pytest.mark.parametrize("channel", ["P", "V"])
def test_matched_rows_hold_one_channel_with_dummies(channel):
    rows = {row["name"]: row for row in layout.rows_placed()}
    prefix = "X" + channel
    for row_name, units in (("mirror", ("I1", "I2", "R1", "R2", "K1")),
                            ("cascode", ("I3", "I4", "R3", "R4", "K2"))):
        fingers = rows[channel.lower() + "_" + row_name]["fingers"]
        names = [f["name"] for f in fingers]
        assert names[0] is None and names[-1] is None
        assert sorted(names[1:-1]) == sorted(prefix + u for u in units)
        assert names[len(names) // 2] == prefix + units[-1]
        lengths = set(f["l"] for f in fingers)
        assert len(lengths) == 1


def test_cascodes_follow_the_mirror_order():
    rows = {row["name"]: row for row in layout.rows_placed()}
    below = {"I3": "I", "I4": "I", "R3": "R", "R4": "R", "K2": "K"}
    above = {"I1": "I", "I2": "I", "R1": "R", "R2": "R", "K1": "K"}
    for channel in ("p", "v"):
        mirror = [above[f["name"][2:]] for f in rows[channel + "_mirror"]["fingers"] if f["name"]]
        cascode = [below[f["name"][2:]] for f in rows[channel + "_cascode"]["fingers"] if f["name"]]
        assert mirror == cascode


def test_enable_and_bias_outside_matched_rows():
    matched = {n for _, sets in layout.GROUPS for members in sets for n in members}
    for row in layout.rows_placed():
        names = {f["name"] for f in row["fingers"] if f["name"]}
        if row["name"] in ("enable", "bias"):
            assert not names & matched
        else:
            assert names <= matched


# ------------------------------------------------------------------------------
# Drawn cell
# ------------------------------------------------------------------------------

def test_ports_labelled_on_metal():
    canvas = layout.build()
    assert port_labels(canvas) == set(layout.PORTS)
    box = canvas.top.dbbox()
    assert box.width() < 150 and box.height() < 50
