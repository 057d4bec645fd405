# ==============================================================================
# test_floorplan.py  wire lengths and loads of the analog top
# ==============================================================================

import re

import pytest

from layout_tables import ROOT, script

floorplan = script("floorplan")


# ------------------------------------------------------------------------------
# Spanning tree
# ------------------------------------------------------------------------------

def test_two_points():
    assert floorplan.spanning_length([(0, 0), (3, 4)]) == pytest.approx(7)


def test_three_points_take_the_shorter_links():
    # a star from the first point would be 10 + 12; the tree joins the far pair directly
    assert floorplan.spanning_length([(0, 0), (10, 0), (12, 0)]) == pytest.approx(12)
    assert floorplan.spanning_length([(12, 0), (0, 0), (10, 0)]) == pytest.approx(12)


def test_one_point_is_no_wire():
    assert floorplan.spanning_length([(5, 5)]) == 0


def test_no_point_fails():
    with pytest.raises(floorplan.FloorplanError):
        floorplan.spanning_length([])


def test_overlapping_boxes_found():
    boxes = {"a": (0, 0, 10, 10), "b": (9, 9, 20, 20), "c": (10, 0, 20, 5)}
    assert floorplan.overlaps(boxes) == [("a", "b")]


def test_missing_layout_fails(tmp_path):
    with pytest.raises(floorplan.FloorplanError):
        floorplan.plan(str(tmp_path / "{cell}.gds"))


# ------------------------------------------------------------------------------
# Analog top against the floorplan
# ------------------------------------------------------------------------------

def top_loads():
    loads = {}
    for line in (ROOT / "cells" / "mobilitysense.spice").read_text().splitlines():
        match = re.match(r"\s*(cw_\w+)\s+\S+\s+VSSA\s+([\d.]+)f\b", line)
        if match:
            loads[match[1]] = float(match[2])
    return loads


def test_top_carries_the_floorplan_loads():
    _, wires = floorplan.plan()
    expected = {load: round(farads) for _, load, _, _, farads in wires}
    assert top_loads() == expected
