# ==============================================================================
# test_layout_relax_osc.py  tables, matching and ports of the drawn oscillator
# ==============================================================================

import klayout.db as db
import pytest

from layout_tables import assert_table_mirrors, drawn_widths, port_labels, schematic, script

layout = script("relax_osc")


# ------------------------------------------------------------------------------
# Tables against the schematic
# ------------------------------------------------------------------------------

def test_table_mirrors_schematic():
    assert_table_mirrors(layout.DEVICES, "relax_osc.spice", layout.CAPACITORS)
    instances = schematic("relax_osc.spice")
    for name, (top, bottom, width, length) in layout.CAPACITORS.items():
        nodes, card, parameters = instances[name]
        assert nodes == [top, bottom], name
        assert card == "sky130_fd_pr__cap_mim_m3_1", name
        assert (float(parameters["w"]), float(parameters["l"])) == (width, length), name


def test_every_device_drawn_at_its_width():
    drawn = drawn_widths(layout.rows_placed())
    assert set(drawn) == set(layout.DEVICES)
    for name, values in layout.DEVICES.items():
        assert drawn[name] == pytest.approx(values[5]), name


def test_input_pair_sits_in_its_own_well():
    rows = {row["name"]: row for row in layout.rows_placed()}
    assert rows["input_pair"]["tie"] == "TAIL"
    assert all(row["tie"] in ("VSSA", "VDDA") for name, row in rows.items() if name != "input_pair")


# ------------------------------------------------------------------------------
# Matching
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("group", [g for g, _ in layout.GROUPS])
def test_groups_share_centroid(group):
    assert layout.centroid_offsets()[group] == (0.0, 0.0)


@pytest.mark.parametrize("row_name, members", [
    ("input_pair", ("XPA", "XPB")),
    ("comparator", ("XNLA1", "XNLA2", "XNLB1", "XNLB2")),
])
def test_matched_groups_end_in_dummies(row_name, members):
    row = [r for r in layout.rows_placed() if r["name"] == row_name][0]
    names = [f["name"] for f in row["fingers"]]
    inside = [k for k, name in enumerate(names) if name in members]
    assert names[inside[0] - 1] is None and names[inside[-1] + 1] is None
    assert all(names[k] in members for k in range(inside[0], inside[-1] + 1))


# ------------------------------------------------------------------------------
# Drawn cell
# ------------------------------------------------------------------------------

def test_ports_labelled_on_metal():
    canvas = layout.build()
    assert port_labels(canvas) == set(layout.PORTS)
    box = canvas.top.dbbox()
    assert box.width() < 50 and box.height() < 75


def test_capacitors_keep_clear_of_other_met3():
    canvas = layout.build()
    plates = db.Region(canvas.top.begin_shapes_rec(canvas.index["capm"]))
    metal = db.Region(canvas.top.begin_shapes_rec(canvas.index["met3"])).merged()
    # Magic wants 1.34 um from a capm to any met3 but its own plate
    near = metal.interacting(plates.sized(1340))
    assert near.interacting(plates).count() == near.count()
