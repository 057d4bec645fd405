# ==============================================================================
# out_buffer.py  drawn oscillator output buffer
# ==============================================================================

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from rows import (HEAD, ROW_GAP, TAP_HEIGHT, Canvas, column_names, draw_columns,  # noqa: E402
                  draw_mos_row, draw_stack, rows_placed as place_rows, via_stack, write_cell)


# ------------------------------------------------------------------------------
# Devices, as in cells/out_buffer.spice
# ------------------------------------------------------------------------------

PORTS = ("VDDA", "VSSA", "EN", "IN", "OUT")

#  name      model          drain   gate    source  bulk    w      l
DEVICES = {
    "XP1":  ("pfet_01v8",  "SP",   "VSSA", "VDDA", "VDDA", 0.42,  5),
    "XPI":  ("pfet_01v8",  "S1",   "IN",   "SP",   "VDDA", 0.42,  0.5),
    "XN1":  ("nfet_01v8",  "S1",   "IN",   "NE",   "VSSA", 0.42,  0.5),
    "XNE":  ("nfet_01v8",  "NE",   "EN",   "VSSA", "VSSA", 0.42,  0.5),
    "XPE":  ("pfet_01v8",  "S1",   "EN",   "VDDA", "VDDA", 0.42,  0.5),
    "XP2":  ("pfet_01v8",  "S2",   "S1",   "VDDA", "VDDA", 0.42,  0.5),
    "XN2":  ("nfet_01v8",  "S2",   "S1",   "VSSA", "VSSA", 0.42,  0.5),
    "XP3":  ("pfet_01v8",  "S3",   "S2",   "VDDA", "VDDA", 0.42,  0.5),
    "XN3":  ("nfet_01v8",  "S3",   "S2",   "VSSA", "VSSA", 0.42,  0.5),
    "XP4":  ("pfet_01v8",  "OUT",  "S3",   "VDDA", "VDDA", 0.84,  0.5),
    "XN4":  ("nfet_01v8",  "OUT",  "S3",   "VSSA", "VSSA", 0.42,  0.5),
}


def device(name):
    model, drain, gate, source, bulk, width, length = DEVICES[name]
    return {"model": model, "d": drain, "g": gate, "s": source, "b": bulk, "w": width, "l": length}


# ------------------------------------------------------------------------------
# Placement
# ------------------------------------------------------------------------------
# Fingers as in layout/rows.py: (device, finger width, net on the left side).
# The PMOS row, with XP1's 5 um gate, is about as wide as the NMOS row and the
# columns together, so it goes above both. XP4 is split into two fingers of the
# row's width, so that it shares one diffusion with XP3.

NMOS = [
    ("nmos", "n", [
        ("XN1", 0.42, "d"), ("XNE", 0.42, "d"), ("XN2", 0.42, "s"),
        ("XN3", 0.42, "d"), ("XN4", 0.42, "s")]),
]
PMOS = [
    ("pmos", "p", [
        ("XP1", 0.42, "s"), ("XPI", 0.42, "s"), ("XPE", 0.42, "d"), ("XP2", 0.42, "s"),
        ("XP3", 0.42, "d"), ("XP4", 0.42, "s"), ("XP4", 0.42, "d")]),
]

def rows_placed():
    """The NMOS row and the PMOS row above it, in cell coordinates."""
    pmos_names = [name for name, values in DEVICES.items() if values[0].startswith("pfet")]
    stack = place_rows(NMOS, device, [name for name in DEVICES if name not in pmos_names])
    top = place_rows(PMOS, device, pmos_names)[0]
    shift = stack[-1]["top"] + ROW_GAP
    for key in ("tap_y", "diff_y", "top"):
        top[key] += shift
    top["tracks"] = {net: y + shift for net, y in top["tracks"].items()}
    for finger in top["fingers"]:
        finger["y"] += shift
    return stack + [top]


# ------------------------------------------------------------------------------
# Drawing
# ------------------------------------------------------------------------------

def draw_top_row(canvas, row, reach, spans):
    """A row above the columns, whose contacts lie on both sides of them."""
    ends = draw_mos_row(canvas, row, 0.0, 0.0, reach)

    # tracks and tap rail drawn out to columns left of their contacts, which
    # draw_mos_row leaves short because it expects every column on the right
    for net, y in row["tracks"].items():
        if net not in reach:
            continue
        if reach[net] < min(ends[net]):
            canvas.box("met2", reach[net] - 0.2, y - 0.16, min(ends[net]) + 0.16, y + 0.16)
        canvas.square("via2", reach[net], y, 0.1)
        spans[net].append(y)
    rail_y = row["tap_y"] + TAP_HEIGHT / 2
    canvas.box("met1", 0.0, rail_y - 0.16, row["width"], rail_y + 0.16)
    via_stack(canvas, reach[row["tie"]], rail_y)
    spans[row["tie"]].append(rail_y)

    width = max(f["w"] for f in row["fingers"])
    canvas.box("nwell", -0.6, row["tap_y"] - 0.6, row["width"] + 0.6, row["diff_y"] + width + HEAD + 0.6)


def build():
    canvas = Canvas("out_buffer")
    rows = rows_placed()
    stack, top = rows[:-1], rows[-1]
    places = {net: {top["name"]} for net in top["tracks"]}
    places[top["tie"]].add(top["name"] + " tap")
    names = column_names(stack, PORTS, extra_places=places)
    reach, spans, _ = draw_stack(canvas, stack, names)
    draw_top_row(canvas, top, reach, spans)
    draw_columns(canvas, reach, spans, PORTS)
    return canvas


if __name__ == "__main__":
    write_cell("out_buffer", build)
