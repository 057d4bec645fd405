# ==============================================================================
# relax_osc.py  drawn MIM-ramp relaxation oscillator
# ==============================================================================

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from rows import (DUMMY, Canvas, column_names, contacts, draw_columns, draw_stack,  # noqa: E402
                  finger_centroids, group_offsets, rows_placed as place_rows, write_cell)


# ------------------------------------------------------------------------------
# Devices, as in cells/relax_osc.spice
# ------------------------------------------------------------------------------

PORTS = ("VDDA", "VSSA", "VREF", "EN", "IRAMP", "ICMP", "OUT")

#  name       model            drain    gate    source  bulk    w     l
DEVICES = {
    "XNRS":   ("nfet_01v8",     "IRAMP", "OUT",  "VSSA", "VSSA", 0.42, 0.5),
    "XRF1":   ("nfet_01v8",     "VRM",   "VDDA", "VREF", "VSSA", 0.42, 10),
    "XRF2":   ("nfet_01v8",     "VRL",   "VDDA", "VRM",  "VSSA", 0.42, 10),
    "XND":    ("nfet_01v8",     "ICMP",  "ICMP", "VSSA", "VSSA", 4,    4),
    "XNB":    ("nfet_01v8",     "NBC",   "ICMP", "VSSA", "VSSA", 2,    4),
    "XNBC":   ("nfet_01v8_lvt", "PB",    "VRL",  "NBC",  "VSSA", 1,    0.5),
    "XPD":    ("pfet_01v8_lvt", "PB",    "PB",   "VDDA", "VDDA", 1,    4),
    "XPT1":   ("pfet_01v8_lvt", "TAIL",  "PB",   "VDDA", "VDDA", 1,    4),
    "XPT2":   ("pfet_01v8_lvt", "TAIL",  "PB",   "VDDA", "VDDA", 1,    4),
    "XPT3":   ("pfet_01v8_lvt", "TAIL",  "PB",   "VDDA", "VDDA", 1,    4),
    "XPT4":   ("pfet_01v8_lvt", "TAIL",  "PB",   "VDDA", "VDDA", 1,    4),
    "XPA":    ("pfet_01v8_lvt", "XA",    "IRAMP", "TAIL", "TAIL", 2,   1),
    "XPB":    ("pfet_01v8_lvt", "X",     "VRL",  "TAIL", "TAIL", 2,    1),
    "XNLA1":  ("nfet_01v8_lvt", "XA",    "XA",   "VSSA", "VSSA", 0.42, 0.5),
    "XNLA2":  ("nfet_01v8_lvt", "XA",    "XA",   "VSSA", "VSSA", 0.42, 0.5),
    "XNLB1":  ("nfet_01v8_lvt", "X",     "XA",   "VSSA", "VSSA", 0.42, 0.5),
    "XNLB2":  ("nfet_01v8_lvt", "X",     "XA",   "VSSA", "VSSA", 0.42, 0.5),
    "XN2":    ("nfet_01v8_lvt", "YC",    "X",    "VSSA", "VSSA", 0.42, 0.5),
    "XN2C":   ("nfet_01v8",     "Y",     "VDDA", "YC",   "VSSA", 0.42, 0.5),
    "XP2":    ("pfet_01v8_lvt", "Y",     "PB",   "VDDA", "VDDA", 1,    4),
    "XNF":    ("nfet_01v8",     "Y",     "OUT",  "NF",   "VSSA", 0.42, 0.5),
    "XNFL":   ("nfet_01v8",     "NF",    "ICMP", "VSSA", "VSSA", 16,   2),
    "XPR":    ("pfet_01v8_lvt", "Y",     "RB",   "VDDA", "VDDA", 0.42, 4),
    "XPO":    ("pfet_01v8",     "OUT",   "Y",    "VDDA", "VDDA", 0.84, 0.5),
    "XNO":    ("nfet_01v8",     "OUT",   "Y",    "NO",   "VSSA", 0.42, 0.5),
    "XNOL":   ("nfet_01v8",     "NO",    "VDDA", "VSSA", "VSSA", 0.42, 2),
    "XNXR":   ("nfet_01v8",     "X",     "OUT",  "VSSA", "VSSA", 0.42, 0.5),
    "XPDL":   ("pfet_01v8_lvt", "RB",    "PB",   "RC",   "VDDA", 1,    4),
    "XPD1":   ("pfet_01v8",     "RC",    "OUT",  "VDDA", "VDDA", 0.42, 0.5),
    "XNDC":   ("nfet_01v8_lvt", "RB",    "ICMP", "NDC",  "VSSA", 2,    0.5),
    "XND2":   ("nfet_01v8",     "NDC",   "ICMP", "ND",   "VSSA", 8,    1),
    "XND1":   ("nfet_01v8",     "ND",    "OUT",  "VSSA", "VSSA", 0.42, 0.5),
    "XPE":    ("pfet_01v8",     "ENB",   "EN",   "VDDA", "VDDA", 0.42, 0.5),
    "XNE":    ("nfet_01v8",     "ENB",   "EN",   "VSSA", "VSSA", 0.42, 0.5),
    "XNXC":   ("nfet_01v8",     "X",     "ENB",  "VSSA", "VSSA", 0.42, 0.5),
    "XPPC":   ("pfet_01v8",     "PB",    "EN",   "VDDA", "VDDA", 0.42, 0.5),
    "XNRC":   ("nfet_01v8",     "IRAMP", "ENB",  "VSSA", "VSSA", 0.42, 0.5),
    "XPYC":   ("pfet_01v8",     "Y",     "EN",   "VDDA", "VDDA", 0.42, 0.5),
    "XPRC":   ("pfet_01v8",     "RB",    "EN",   "VDDA", "VDDA", 0.42, 0.5),
}

# cap_mim_m3_1: name (top plate, bottom plate, w, l)
CAPACITORS = {
    "XCR":    ("IRAMP", "VSSA", 16, 16),
    "XCF":    ("VRL",   "VSSA", 10, 10),
    "XCI":    ("ICMP",  "VSSA", 15, 15),
}


def device(name):
    model, drain, gate, source, bulk, width, length = DEVICES[name]
    return {"model": model, "d": drain, "g": gate, "s": source, "b": bulk, "w": width, "l": length}


# ------------------------------------------------------------------------------
# Placement
# ------------------------------------------------------------------------------
# Fingers as in layout/rows.py: (device, finger width, net on the left side),
# rows bottom to top, each with its tie net. The input pair has its body on
# TAIL, so its row sits in an n-well of its own.

PAIR_DUMMY = DUMMY(1, 1, "pfet_01v8_lvt")
LOAD_DUMMY = DUMMY(0.42, 0.5, "nfet_01v8_lvt")

ROWS = [
    ("bias", "n", "VSSA", [
        ("XNFL", 4, "d"), ("XNFL", 4), ("XNFL", 4, "d"), ("XNFL", 4),
        ("XNB", 2, "d"), ("XND", 2), ("XND", 2, "d")]),
    ("tail", "p", "VDDA", [
        ("XPD", 1, "d"), ("XPT1", 1), ("XPT2", 1, "d"), ("XPT3", 1), ("XPT4", 1, "d")]),
    ("input_pair", "p", "TAIL", [
        PAIR_DUMMY,
        ("XPA", 1, "d"), ("XPB", 1), ("XPB", 1, "d"), ("XPA", 1),
        PAIR_DUMMY]),
    ("comparator", "n", "VSSA", [
        ("XNOL", 0.42), ("XNO", 0.42),
        ("XNF", 0.42), ("XN2C", 0.42, "d"),
        ("XND1", 0.42),
        ("XND2", 2), ("XND2", 2, "d"), ("XND2", 2), ("XND2", 2, "d"),
        ("XNDC", 2),
        ("XNXR", 0.42), ("XNXC", 0.42, "d"),
        ("XN2", 0.42, "d"), LOAD_DUMMY,
        ("XNLA1", 0.42, "d"), ("XNLB1", 0.42), ("XNLB2", 0.42, "d"), ("XNLA2", 0.42),
        LOAD_DUMMY]),
    ("latch", "p", "VDDA", [
        ("XP2", 1),
        ("XPYC", 0.42, "d"), ("XPO", 0.42), ("XPO", 0.42, "d"), ("XPD1", 0.42),
        ("XPR", 0.42, "d"),
        ("XPRC", 0.42, "d"), ("XPDL", 1, "d"),
        ("XPPC", 0.42, "d"), ("XPE", 0.42)]),
    ("filter", "n", "VSSA", [
        ("XRF1", 0.42), ("XRF2", 0.42),
        ("XNE", 0.42, "d"), ("XNRC", 0.42), ("XNRS", 0.42, "d"),
        ("XNBC", 1)]),
]

# Nodes whose capacitance moves the period with the supply (the latch, the
# release node and the comparator's outputs), and NF, whose step at each trip
# kicks ICMP, reach the next row by a short met3 jumper inside the stack, not by
# a column. OUT has a column too, for its port, reached from the filter row alone.
JUMPED = ("X", "XA", "Y", "RB", "OUT", "NF")
PORT_ROW = {"OUT": "filter"}

# Rows stand flush right, by the columns, but for the latch, which stands flush
# left so that its Y and RB devices lie over those of the comparator row.
LEFT = ("latch",)

# Channel tracks bottom to top, None leaving a slot empty. ICMP lies between
# quiet nets, because each kick on it moves the release current. RB has no
# track beside it, and its jumper spans the least height.
CHANNELS = {
    "bias":       ["NF", "NBC", "VSSA", "ICMP"],
    "comparator": ["Y", "NF", "YC", "NO", "OUT", "ND", "NDC", "VSSA", "ICMP", "VDDA", "X", "ENB", "XA", None, "RB"],
    "latch":      ["RB", None, "VDDA", "Y", "ENB", "OUT", "EN", "PB", "RC"],
}

# Columns left to right. VSSA stands first, where the plate of XCI reaches it,
# ICMP between the rails, OUT, which steps at every trip, between the enables,
# and IRAMP last, under the ramp capacitor.
COLUMNS = ["VSSA", "ICMP", "VDDA", "NBC", "PB", "TAIL", "VRL", "EN", "OUT", "ENB", "VREF", "IRAMP"]

# Matched groups: each entry lists the sets of devices whose centroids must agree
GROUPS = [
    ("input pair", [["XPA"], ["XPB"]]),
    ("load pair",  [["XNLA1", "XNLA2"], ["XNLB1", "XNLB2"]]),
]


def fingers(entries):
    return [entry if entry[0] is None or len(entry) == 3 else (entry[0], entry[1], "s") for entry in entries]


def rows_placed():
    """Rows in stack coordinates, bottom to top, without drawing."""
    specs = [(name, kind, fingers(entries), tie) for name, kind, tie, entries in ROWS]
    return place_rows(specs, device, list(DEVICES), orders=CHANNELS)


def centroids(rows=None):
    sums = finger_centroids(rows or rows_placed())
    return {name: (sx / w, sy / w) for name, (sx, sy, w) in sums.items()}


def centroid_offsets():
    """Largest x and y distance between the centroids of the sets of each group."""
    return group_offsets(centroids(), GROUPS)


# ------------------------------------------------------------------------------
# Capacitor geometry (um)
# ------------------------------------------------------------------------------

PLATE_MARGIN = 0.2     # met3 bottom plate beyond the capm
CUT          = 0.2     # via3 from the top plate
CUT_SPACE    = 0.2
CUT_INSET    = 0.26    # capm edge to the nearest cut
CAP_GAP      = 1.5     # capm to capm on the shared plate
CAP_CLEAR    = 1.6     # capm to any other met3 (1.34 in Magic's rules)
STRAP        = 0.6     # met4 from a top plate to its column


def draw_mim(canvas, x0, y0, width, length):
    """capm with its via3 cuts and met4 top plate. The caller draws the met3 bottom plate."""
    canvas.box("capm", x0, y0, x0 + width, y0 + length)
    span_x, span_y = width - 2 * CUT_INSET, length - 2 * CUT_INSET
    for cx in contacts(span_x, CUT, CUT_SPACE, 0.0):
        for cy in contacts(span_y, CUT, CUT_SPACE, 0.0):
            canvas.square("via3", x0 + CUT_INSET + cx, y0 + CUT_INSET + cy, CUT / 2)
    canvas.box("met4", x0 + 0.1, y0 + 0.1, x0 + width - 0.1, y0 + length - 0.1)


def cap_size(name):
    return CAPACITORS[name][2], CAPACITORS[name][3]


# ------------------------------------------------------------------------------
# Drawing
# ------------------------------------------------------------------------------

def column_order(rows):
    """Columns left to right, IRAMP last, under the ramp capacitor."""
    places = {"IRAMP": {"XCR"}, "VRL": {"XCF"}, "ICMP": {"XCI"}, "VSSA": {"XCR", "XCF", "XCI"}}
    names = column_names(rows, PORTS, (), places)
    names = [n for n in names if n not in JUMPED or n in PORT_ROW]
    if sorted(names) != sorted(COLUMNS):
        raise ValueError("columns %s, not %s" % (sorted(COLUMNS), sorted(names)))
    return list(COLUMNS)


def row_reach(row, reach):
    """Columns that a row's tracks run to: a jumped net only from its port row."""
    return {net: x for net, x in reach.items() if net not in JUMPED or PORT_ROW.get(net) == row["name"]}


def jumper_x(lower, upper, taken, y0, y1, limit):
    """A jumper's x: inside both track spans where they overlap, else between
    them, clear of the tracks' own vias and of every jumper beside it."""
    spans = [(min(xs) - 0.16, max(xs) + 0.16) for xs in (lower, upper)]
    low, high = max(s[0] for s in spans), min(s[1] for s in spans)
    if low > high:
        low, high = high, low
    vias = lower + upper

    def free(x, clearance):
        return (all(abs(x - v) >= clearance for v in vias)
                and all(abs(x - tx) >= 0.8 for tx, ty0, ty1 in taken if ty0 < y1 + 0.5 and y0 < ty1 + 0.5))

    steps = int(round((high - low) / 0.05))
    candidates = sorted((low + 0.05 * k for k in range(steps + 1)), key=lambda x: abs(x - (low + high) / 2))
    candidates += sorted((x for x in (low - 0.05 * k for k in range(1, 200)) if x > 0.3),
                         key=lambda x: low - x)
    for clearance in (0.3, 0.0):
        for x in candidates:
            if x < limit and free(x, clearance):
                return x
    raise ValueError("no room for a jumper")


def draw_jumpers(canvas, rows, stubs, limit):
    """Met3 jumpers between consecutive rows of every jumped net, each with its
    tracks stretched on met2 to the jumper where they stop short of it."""
    taken = []
    for net in JUMPED:
        places = [(row, ends[net]) for row, ends in zip(rows, stubs) if net in ends]
        for (row0, xs0), (row1, xs1) in zip(places, places[1:]):
            y0, y1 = row0["tracks"][net], row1["tracks"][net]
            x = jumper_x(xs0, xs1, taken, y0, y1, limit)
            taken.append((x, y0, y1))
            for xs, y in ((xs0, y0), (xs1, y1)):
                canvas.box("met2", min(min(xs) - 0.16, x - 0.3), y - 0.16, max(max(xs) + 0.16, x + 0.3), y + 0.16)
                canvas.square("via2", x, y, 0.1)
            canvas.box("met3", x - 0.2, y0 - 0.3, x + 0.2, y1 + 0.3)
    return taken


def draw_bias_capacitor(canvas, reach, spans, jumpers):
    """XCI over the lower rows, its plate joined to the VSSA column on met3 and its
    top plate brought to the ICMP column on met4."""
    width, length = cap_size("XCI")
    x1 = reach["VSSA"] - 0.2 - 0.7
    x0, y0 = x1 - width, 0.4
    y1 = y0 + length
    for x, j0, j1 in jumpers:
        if x0 - CAP_CLEAR < x < x1 + CAP_CLEAR and j0 - 0.3 < y1 + CAP_CLEAR:
            raise ValueError("a jumper at x = %.2f runs into XCI" % x)
    draw_mim(canvas, x0, y0, width, length)
    canvas.box("met3", x0 - PLATE_MARGIN, y0 - PLATE_MARGIN, reach["VSSA"], y1 + PLATE_MARGIN)
    strap_y = (y0 + y1) / 2
    while any(abs(strap_y - y) < 0.6 for y in spans["ICMP"]):
        strap_y += 0.1
    x = reach["ICMP"]
    canvas.box("met4", x1 - 1.0, strap_y - STRAP / 2, x + STRAP / 2, strap_y + STRAP / 2)
    canvas.square("via3", x, strap_y, CUT / 2)
    spans["ICMP"].append(strap_y)


def build():
    canvas = Canvas("relax_osc")
    rows = rows_placed()
    names = column_order(rows)
    reach, spans, stubs = draw_stack(canvas, rows, names, flush=set(LEFT), reach_of=row_reach)
    jumpers = draw_jumpers(canvas, rows, stubs, max(row["width"] for row in rows) + 0.3)
    draw_bias_capacitor(canvas, reach, spans, jumpers)

    # landing of each top plate's strap, above the column's last track
    landings = {}
    for net in ("VRL", "IRAMP"):
        landings[net] = max(spans[net]) + 0.6
        spans[net].append(landings[net])

    # ramp and filter capacitors above the stack on one met3 bottom plate, clear
    # of every column top but that of VSSA, which runs up into the plate
    column_top = max(max(ys) + 0.3 for net, ys in spans.items() if ys and net != "VSSA")
    column_top = max(column_top, max(min(ys) - 0.3 + 2.0 for ys in spans.values() if ys))
    filter_w, filter_l = cap_size("XCF")
    ramp_w, ramp_l = cap_size("XCR")
    cap_y = column_top + 0.9 + CAP_CLEAR
    ramp_x = reach["IRAMP"] + 1.0 - ramp_w
    filter_x = ramp_x - CAP_GAP - filter_w
    draw_mim(canvas, filter_x, cap_y, filter_w, filter_l)
    draw_mim(canvas, ramp_x, cap_y, ramp_w, ramp_l)
    plate_top = cap_y + max(filter_l, ramp_l) + PLATE_MARGIN
    canvas.box("met3", filter_x - PLATE_MARGIN, cap_y - PLATE_MARGIN,
               ramp_x + ramp_w + PLATE_MARGIN, plate_top)
    spans["VSSA"].append(cap_y + 0.5)

    # top plates down to their columns on met4, VRL with a jog under the ramp capacitor
    half = STRAP / 2
    x, y = reach["IRAMP"], landings["IRAMP"]
    canvas.square("via3", x, y, CUT / 2)
    canvas.box("met4", x - half, y - half, x + half, cap_y + 1.0)
    x, y = reach["VRL"], landings["VRL"]
    bend_y, bend_x = cap_y - 1.0, filter_x + filter_w - 1.0
    canvas.square("via3", x, y, CUT / 2)
    canvas.box("met4", x - half, y - half, x + half, bend_y + half)
    canvas.box("met4", bend_x - half, bend_y - half, x + half, bend_y + half)
    canvas.box("met4", bend_x - half, bend_y - half, bend_x + half, cap_y + 1.0)

    draw_columns(canvas, reach, spans, PORTS)
    return canvas


if __name__ == "__main__":
    write_cell("relax_osc", build, centroid_offsets)
