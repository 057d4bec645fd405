# ==============================================================================
# test_layout_out_buffer.py  table, rows and ports of the drawn output buffer
# ==============================================================================

import pytest

from layout_tables import assert_table_mirrors, drawn_widths, port_labels, script

layout = script("out_buffer")


# ------------------------------------------------------------------------------
# Table against the schematic
# ------------------------------------------------------------------------------

def test_table_mirrors_schematic():
    assert_table_mirrors(layout.DEVICES, "out_buffer.spice")


def test_every_device_drawn_at_its_width():
    drawn = drawn_widths(layout.rows_placed())
    assert set(drawn) == set(layout.DEVICES)
    for name, values in layout.DEVICES.items():
        assert drawn[name] == pytest.approx(values[5]), name


# ------------------------------------------------------------------------------
# Rows
# ------------------------------------------------------------------------------

def test_rows_hold_one_polarity_each():
    for row in layout.rows_placed():
        prefix = "nfet" if row["kind"] == "n" else "pfet"
        assert all(finger["model"].startswith(prefix) for finger in row["fingers"]), row["name"]


def test_pmos_row_clears_the_stack():
    rows = layout.rows_placed()
    assert rows[-1]["kind"] == "p"
    assert rows[-1]["tap_y"] > max(row["top"] for row in rows[:-1])


# ------------------------------------------------------------------------------
# Drawn cell
# ------------------------------------------------------------------------------

def test_ports_labelled_on_metal():
    canvas = layout.build()
    assert port_labels(canvas) == set(layout.PORTS)
    box = canvas.top.dbbox()
    assert box.width() < 20 and box.height() < 20
