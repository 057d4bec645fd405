# ==============================================================================
# mirror_bank.py  drawn cascoded PMOS mirror bank
# ==============================================================================

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from rows import (Canvas, DUMMY, column_names, draw_columns, draw_stack, finger_centroids,  # noqa: E402
                  group_offsets, rows_placed as place_rows, write_cell)


# ------------------------------------------------------------------------------
# Devices, as in cells/mirror_bank.spice
# ------------------------------------------------------------------------------

PORTS = ("VDDA", "VSSA", "IBP", "IBV", "EN", "RAMP_P", "CMP_P", "RAMP_V", "CMP_V")

#  name        model            drain     gate    source  bulk    w      l
DEVICES = {
    # cascode bias
    "XPC1":  ("pfet_01v8_lvt", "NCA",    "IBP",  "VDDA", "VDDA", 1,     20),
    "XPC2":  ("pfet_01v8_lvt", "NCD",    "IBP",  "NCA",  "VDDA", 1,     20),
    "XPC3":  ("pfet_01v8",     "NCB",    "ENB",  "NCD",  "VDDA", 0.42,  0.5),
    "XNC1":  ("nfet_01v8",     "NCB",    "NCB",  "VSSA", "VSSA", 1,     4),
    "XNC2":  ("nfet_01v8",     "VCP",    "NCB",  "VSSA", "VSSA", 1,     4),
    "XPB0":  ("pfet_01v8",     "NCE",    "ENB",  "VDDA", "VDDA", 0.42,  0.5),
    "XPB1":  ("pfet_01v8_lvt", "NCC",    "VCP",  "NCE",  "VDDA", 0.42,  19),
    "XPB2":  ("pfet_01v8_lvt", "VCP",    "VCP",  "NCC",  "VDDA", 0.42,  19),
    "XCB1":  ("nfet_01v8",     "VSSA",   "VCP",  "VSSA", "VSSA", 2,     3),

    # enable inverter and VCP hold
    "XENP":  ("pfet_01v8",     "ENB",    "EN",   "VDDA", "VDDA", 0.42,  0.5),
    "XENN":  ("nfet_01v8",     "ENB",    "EN",   "VSSA", "VSSA", 0.42,  0.5),
    "XCBD":  ("nfet_01v8",     "VCP",    "ENB",  "VSSA", "VSSA", 0.42,  0.5),

    # cascode gate switches
    "XSP1":  ("pfet_01v8",     "VCP",    "ENB",  "VCOP", "VDDA", 0.42,  0.5),
    "XSP2":  ("pfet_01v8",     "VCOP",   "EN",   "VDDA", "VDDA", 0.42,  0.5),
    "XSV1":  ("pfet_01v8",     "VCP",    "ENB",  "VCOV", "VDDA", 0.42,  0.5),
    "XSV2":  ("pfet_01v8",     "VCOV",   "EN",   "VDDA", "VDDA", 0.42,  0.5),

    # P channel
    "XPI1":  ("pfet_01v8_lvt", "NPI",    "IBP",  "VDDA", "VDDA", 1,     16),
    "XPI2":  ("pfet_01v8_lvt", "NPI",    "IBP",  "VDDA", "VDDA", 1,     16),
    "XPI3":  ("pfet_01v8_lvt", "IBP",    "VCP",  "NPI",  "VDDA", 1,     4),
    "XPI4":  ("pfet_01v8_lvt", "IBP",    "VCP",  "NPI",  "VDDA", 1,     4),
    "XPR1":  ("pfet_01v8_lvt", "NPR",    "IBP",  "VDDA", "VDDA", 1,     16),
    "XPR2":  ("pfet_01v8_lvt", "NPR",    "IBP",  "VDDA", "VDDA", 1,     16),
    "XPR3":  ("pfet_01v8_lvt", "RAMP_P", "VCOP", "NPR",  "VDDA", 1,     4),
    "XPR4":  ("pfet_01v8_lvt", "RAMP_P", "VCOP", "NPR",  "VDDA", 1,     4),
    "XPK1":  ("pfet_01v8_lvt", "NPK",    "IBP",  "VDDA", "VDDA", 1,     16),
    "XPK2":  ("pfet_01v8_lvt", "CMP_P",  "VCOP", "NPK",  "VDDA", 1,     4),

    # V channel
    "XVI1":  ("pfet_01v8_lvt", "NVI",    "IBV",  "VDDA", "VDDA", 1,     16),
    "XVI2":  ("pfet_01v8_lvt", "NVI",    "IBV",  "VDDA", "VDDA", 1,     16),
    "XVI3":  ("pfet_01v8_lvt", "IBV",    "VCP",  "NVI",  "VDDA", 1,     4),
    "XVI4":  ("pfet_01v8_lvt", "IBV",    "VCP",  "NVI",  "VDDA", 1,     4),
    "XVR1":  ("pfet_01v8_lvt", "NVR",    "IBV",  "VDDA", "VDDA", 1,     16),
    "XVR2":  ("pfet_01v8_lvt", "NVR",    "IBV",  "VDDA", "VDDA", 1,     16),
    "XVR3":  ("pfet_01v8_lvt", "RAMP_V", "VCOV", "NVR",  "VDDA", 1,     4),
    "XVR4":  ("pfet_01v8_lvt", "RAMP_V", "VCOV", "NVR",  "VDDA", 1,     4),
    "XVK1":  ("pfet_01v8_lvt", "NVK",    "IBV",  "VDDA", "VDDA", 1,     16),
    "XVK2":  ("pfet_01v8_lvt", "CMP_V",  "VCOV", "NVK",  "VDDA", 1,     4),
}


def device(name):
    model, drain, gate, source, bulk, width, length = DEVICES[name]
    return {"model": model, "d": drain, "g": gate, "s": source, "b": bulk, "w": width, "l": length}


# ------------------------------------------------------------------------------
# Placement
# ------------------------------------------------------------------------------
# Fingers as in layout/rows.py: (device, finger width, net on the left side).

MIRROR_DUMMY  = DUMMY(1, 16, "pfet_01v8_lvt")
CASCODE_DUMMY = DUMMY(1, 4, "pfet_01v8_lvt")


def mirror_row(channel):
    """Ramp, input, comparator, input, ramp between dummies.

    Each ramp unit shares its source with the input unit beside it, and the comparator unit stands
    alone in the middle, so the diffusion gaps lie mirrored about the middle of the row as the units do.
    """
    return [MIRROR_DUMMY,
            ("X%sR1" % channel, 1, "d"), ("X%sI1" % channel, 1, "s"),
            ("X%sK1" % channel, 1, "d"),
            ("X%sI2" % channel, 1, "d"), ("X%sR2" % channel, 1, "s"),
            MIRROR_DUMMY]


def cascode_row(channel):
    return [CASCODE_DUMMY,
            ("X%sR3" % channel, 1, "s"), ("X%sI3" % channel, 1, "s"),
            ("X%sK2" % channel, 1, "s"),
            ("X%sI4" % channel, 1, "d"), ("X%sR4" % channel, 1, "d"),
            CASCODE_DUMMY]


ROWS = [
    ("enable", "n", [
        ("XCB1", 2, "s"),
        ("XNC1", 1, "d"), ("XNC2", 1, "s"),
        ("XCBD", 0.42, "d"), ("XENN", 0.42, "s")]),
    ("bias", "p", [
        ("XPC1", 1, "s"), ("XPC2", 1, "s"), ("XPC3", 0.42, "s"),
        ("XPB0", 0.42, "s"), ("XPB1", 0.42, "s"), ("XPB2", 0.42, "s"),
        ("XSP1", 0.42, "d"), ("XSP2", 0.42, "d"), ("XSV2", 0.42, "s"), ("XSV1", 0.42, "s"),
        ("XENP", 0.42, "s")]),
    ("p_mirror",  "p", mirror_row("P")),
    ("p_cascode", "p", cascode_row("P")),
    ("v_mirror",  "p", mirror_row("V")),
    ("v_cascode", "p", cascode_row("V")),
]

# Matched groups: each entry lists the sets of devices whose centroids must agree
GROUPS = [
    ("p mirror",  [["XPI1", "XPI2"], ["XPR1", "XPR2"], ["XPK1"]]),
    ("p cascode", [["XPI3", "XPI4"], ["XPR3", "XPR4"], ["XPK2"]]),
    ("v mirror",  [["XVI1", "XVI2"], ["XVR1", "XVR2"], ["XVK1"]]),
    ("v cascode", [["XVI3", "XVI4"], ["XVR3", "XVR4"], ["XVK2"]]),
]


def rows_placed():
    """Rows in stack coordinates, bottom to top, without drawing."""
    return place_rows(ROWS, device, list(DEVICES))


def centroids(rows=None):
    """Width-weighted centroid (x, y) of every device."""
    sums = finger_centroids(rows or rows_placed())
    return {name: (sx / w, sy / w) for name, (sx, sy, w) in sums.items()}


def centroid_offsets():
    """Largest x and y distance between the centroids of the sets of each group."""
    return group_offsets(centroids(), GROUPS)


# ------------------------------------------------------------------------------
# Drawing
# ------------------------------------------------------------------------------

def build():
    canvas = Canvas("mirror_bank")
    rows = rows_placed()
    if [row["kind"] for row in rows] != ["n"] + ["p"] * (len(rows) - 1):
        raise ValueError("the n-well needs the PMOS rows together above the NMOS row")
    names = column_names(rows, PORTS)
    reach, spans, _ = draw_stack(canvas, rows, names, flush="right")
    draw_columns(canvas, reach, spans, PORTS)
    return canvas


if __name__ == "__main__":
    write_cell("mirror_bank", build, centroid_offsets)
