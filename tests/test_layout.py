# ==============================================================================
# test_layout.py  tables, matching and ports of the drawn core
# ==============================================================================

import pytest

from layout_tables import assert_table_mirrors, port_labels, schematic, script

layout = script("bias_core")


# ------------------------------------------------------------------------------
# Tables against the schematics
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("cell, devices, resistors", [
    ("ptat_ref.spice", layout.PTAT, layout.PTAT_RES),
    ("vth_ref.spice", layout.VTH, layout.VTH_RES),
])
def test_tables_mirror_schematic(cell, devices, resistors):
    assert_table_mirrors(devices, cell, resistors)
    instances = schematic(cell)
    for name, ends in resistors.items():
        nodes, card, parameters = instances[name]
        assert tuple(nodes) == ends, name
        assert card == "sky130_fd_pr__res_xhigh_po", name
        assert (float(parameters["w"]), float(parameters["l"])) == (0.35, layout.BODY), name


def test_every_device_drawn_at_its_width():
    rows = layout.rows_placed()
    drawn = {}
    for row in rows:
        for finger in row["fingers"]:
            if finger["name"] is not None:
                drawn[finger["name"]] = drawn.get(finger["name"], 0) + finger["w"]
    for block, (devices, _) in layout.BLOCKS.items():
        for name, values in devices.items():
            assert drawn[block + "." + name] == pytest.approx(values[5]), name


# ------------------------------------------------------------------------------
# Matching
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("group", [g for g, _ in layout.GROUPS if g != "resistors"])
def test_transistor_groups_share_centroid(group):
    assert layout.centroid_offsets()[group] == (0.0, 0.0)


def test_resistor_row():
    strips = layout.STRIPS
    assert len(strips) == 40 and strips[0] is None and strips[-1] is None
    assert strips.count(None) == 2
    positions = sorted(layout.R_P_POSITIONS)
    centre = (len(strips) - 1) / 2
    pairs = positions[:2] + positions[-2:]
    assert sorted(2 * centre - p for p in pairs) == pairs
    # Five and 33 units on 38 whole positions cannot share a centroid: the
    # sum of the five would have to be 97.5. What remains is half a position
    # split between the two groups, and the row must reach that least value.
    least = layout.STRIP * (0.5 / 5 + 0.5 / 33)
    dx, dy = layout.centroid_offsets()["resistors"]
    assert dx == pytest.approx(least, abs=1e-6)
    assert dy == 0.0


def test_strip_links_pair_up():
    heads = layout.strip_heads()
    for side in (0, 1):
        count = {}
        for pair in heads:
            count[pair[side]] = count.get(pair[side], 0) + 1
        for net, n in count.items():
            if net not in ("VSSA", "ptat.sr", "vth.g1"):
                assert n == 2, (net, side)


# ------------------------------------------------------------------------------
# Drawn cell
# ------------------------------------------------------------------------------

def test_ports_labelled_on_metal():
    canvas = layout.build()
    assert port_labels(canvas) == set(layout.PORTS)
    box = canvas.top.dbbox()
    assert box.width() < 150 and box.height() < 120
