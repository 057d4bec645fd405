# ==============================================================================
# bias_core.py  drawn PTAT and threshold references
# ==============================================================================

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from rows import (Canvas, DUMMY, TRACK, contacts, column_names, draw_columns, draw_stack,  # noqa: E402
                  finger_centroids, group_offsets, rows_placed as place_rows, stub, write_cell)


# ------------------------------------------------------------------------------
# Devices, as in cells/ptat_ref.spice and cells/vth_ref.spice
# ------------------------------------------------------------------------------

PORTS = ("VDDA", "VSSA", "IBP", "IBV", "VGN", "VGK", "D1", "M2G")
LOOP_BREAKS = (("VGN", "VGK"), ("D1", "M2G"))

# The PTAT start-up's pull-up sits on the threshold reference's PMOS gate line
SHARED = {"VGPV": "vth.vgp"}

#  name           model            drain   gate    source  bulk    w      l
PTAT = {
    "XMN1":   ("nfet_01v8",     "xn1",  "VGN",  "VSSA", "VSSA", 6,     3),
    "XMN1C":  ("nfet_01v8_lvt", "VGN",  "VCN",  "xn1",  "VSSA", 12,    4),
    "XMN2A":  ("nfet_01v8",     "xn2",  "VGK",  "sr",   "VSSA", 6,     3),
    "XMN2B":  ("nfet_01v8",     "xn2",  "VGK",  "sr",   "VSSA", 6,     3),
    "XMN2C":  ("nfet_01v8",     "xn2",  "VGK",  "sr",   "VSSA", 6,     3),
    "XMN2D":  ("nfet_01v8",     "xn2",  "VGK",  "sr",   "VSSA", 6,     3),
    "XMN2E":  ("nfet_01v8",     "xn2",  "VGK",  "sr",   "VSSA", 6,     3),
    "XMN2F":  ("nfet_01v8",     "xn2",  "VGK",  "sr",   "VSSA", 6,     3),
    "XMN2G":  ("nfet_01v8",     "xn2",  "VGK",  "sr",   "VSSA", 6,     3),
    "XMN2H":  ("nfet_01v8",     "xn2",  "VGK",  "sr",   "VSSA", 6,     3),
    "XMN2K":  ("nfet_01v8_lvt", "vcp",  "VCN",  "xn2",  "VSSA", 24,    4),
    "XMP1":   ("pfet_01v8_lvt", "p1",   "vgp",  "VDDA", "VDDA", 2,     6),
    "XMP1C":  ("pfet_01v8_lvt", "VGN",  "vcp",  "p1",   "VDDA", 6,     3),
    "XMP2":   ("pfet_01v8_lvt", "vgp",  "vgp",  "VDDA", "VDDA", 2,     6),
    "XMP2C":  ("pfet_01v8_lvt", "vcp",  "vcp",  "vgp",  "VDDA", 6,     3),
    "XMPB":   ("pfet_01v8_lvt", "VCN",  "vgp",  "VDDA", "VDDA", 0.5,   12),
    "XMNB1":  ("nfet_01v8",     "VCN",  "VCN",  "nb",   "VSSA", 0.42,  10),
    "XMNB2":  ("nfet_01v8",     "nb",   "VCN",  "VSSA", "VSSA", 0.42,  10),
    "XMNO":   ("nfet_01v8",     "xo",   "VGN",  "VSSA", "VSSA", 6,     3),
    "XMNOC":  ("nfet_01v8_lvt", "IBP",  "VCN",  "xo",   "VSSA", 12,    4),
    "XMU1":   ("pfet_01v8_lvt", "su",   "VGPV", "VDDA", "VDDA", 0.42, 16),
    "XMU2":   ("pfet_01v8_lvt", "kg",   "VGPV", "su",   "VDDA", 0.42, 16),
    "XMS":    ("nfet_01v8",     "ks",   "VGK",  "VSSA", "VSSA", 2,     3),
    "XMSC":   ("nfet_01v8_lvt", "kg",   "VCN",  "ks",   "VSSA", 2,     1),
    "XMK":    ("nfet_01v8",     "vcp",  "kg",   "VSSA", "VSSA", 0.42,  1),
}

VTH = {
    "XM1":    ("nfet_01v8",     "x1",   "g1",   "VSSA", "VSSA", 4,     3),
    "XM1C":   ("nfet_01v8_lvt", "D1",   "VCN",  "x1",   "VSSA", 8,     4),
    "XM2":    ("nfet_01v8",     "vgp",  "M2G",  "g1",   "VSSA", 6,     1),
    "XMP1":   ("pfet_01v8_lvt", "p1",   "vgp",  "VDDA", "VDDA", 2,     6),
    "XMP1C":  ("pfet_01v8_lvt", "vgp",  "vgp",  "p1",   "VDDA", 24,    3),
    "XMP2":   ("pfet_01v8_lvt", "p2",   "vgp",  "VDDA", "VDDA", 2,     6),
    "XMP2C":  ("pfet_01v8_lvt", "D1",   "vgp",  "p2",   "VDDA", 24,    3),
    "XCC":    ("nfet_01v8",     "VSSA", "D1",   "VSSA", "VSSA", 10,    10),
    "XMPB":   ("pfet_01v8_lvt", "VCN",  "vgp",  "VDDA", "VDDA", 0.5,   12),
    "XMNB1":  ("nfet_01v8",     "VCN",  "VCN",  "nb",   "VSSA", 0.42,  10),
    "XMNB2":  ("nfet_01v8",     "nb",   "VCN",  "VSSA", "VSSA", 0.42,  10),
    "XMO":    ("nfet_01v8",     "xo",   "g1",   "VSSA", "VSSA", 4,     3),
    "XMOC":   ("nfet_01v8_lvt", "IBV",  "VCN",  "xo",   "VSSA", 8,     4),
    "XMU1":   ("pfet_01v8",     "su",   "su",   "VDDA", "VDDA", 0.42,  8),
    "XMU2":   ("pfet_01v8",     "kg",   "VCN",  "su",   "VDDA", 0.42,  8),
    "XMS":    ("nfet_01v8",     "ks",   "g1",   "VSSA", "VSSA", 1.2,   3),
    "XMSC":   ("nfet_01v8_lvt", "kg",   "VCN",  "ks",   "VSSA", 1.2,   1),
    "XMK":    ("nfet_01v8",     "vgp",  "kg",   "g1",   "VSSA", 0.42,  1),
}

# res_xhigh_po units, w = 0.35, l = 73: name (end a, end b, body)
PTAT_RES = {
    "XRP1":  ("sr",   "rp1",  "VSSA"),
    "XRP2":  ("rp1",  "rp2",  "VSSA"),
    "XRP3":  ("rp2",  "rp3",  "VSSA"),
    "XRP4":  ("rp3",  "rp4",  "VSSA"),
    "XRP5":  ("rp4",  "VSSA", "VSSA"),
}
VTH_RES = {
    "XRV01": ("g1",   "rv01", "VSSA"),
    "XRV02": ("rv01", "rv02", "VSSA"),
    "XRV03": ("rv02", "rv03", "VSSA"),
    "XRV04": ("rv03", "rv04", "VSSA"),
    "XRV05": ("rv04", "rv05", "VSSA"),
    "XRV06": ("rv05", "rv06", "VSSA"),
    "XRV07": ("rv06", "rv07", "VSSA"),
    "XRV08": ("rv07", "rv08", "VSSA"),
    "XRV09": ("rv08", "rv09", "VSSA"),
    "XRV10": ("rv09", "rv10", "VSSA"),
    "XRV11": ("rv10", "rv11", "VSSA"),
    "XRV12": ("rv11", "rv12", "VSSA"),
    "XRV13": ("rv12", "rv13", "VSSA"),
    "XRV14": ("rv13", "rv14", "VSSA"),
    "XRV15": ("rv14", "rv15", "VSSA"),
    "XRV16": ("rv15", "rv16", "VSSA"),
    "XRV17": ("rv16", "rv17", "VSSA"),
    "XRV18": ("rv17", "rv18", "VSSA"),
    "XRV19": ("rv18", "rv19", "VSSA"),
    "XRV20": ("rv19", "rv20", "VSSA"),
    "XRV21": ("rv20", "rv21", "VSSA"),
    "XRV22": ("rv21", "rv22", "VSSA"),
    "XRV23": ("rv22", "rv23", "VSSA"),
    "XRV24": ("rv23", "rv24", "VSSA"),
    "XRV25": ("rv24", "rv25", "VSSA"),
    "XRV26": ("rv25", "rv26", "VSSA"),
    "XRV27": ("rv26", "rv27", "VSSA"),
    "XRV28": ("rv27", "rv28", "VSSA"),
    "XRV29": ("rv28", "rv29", "VSSA"),
    "XRV30": ("rv29", "rv30", "VSSA"),
    "XRV31": ("rv30", "rv31", "VSSA"),
    "XRV32": ("rv31", "rv32", "VSSA"),
    "XRV33": ("rv32", "VSSA", "VSSA"),
}

BLOCKS = {"ptat": (PTAT, PTAT_RES), "vth": (VTH, VTH_RES)}


def net_name(block, net):
    if net in SHARED:
        return SHARED[net]
    return net if net in PORTS else block + "." + net


def device(name):
    block, local = name.split(".")
    model, drain, gate, source, bulk, width, length = BLOCKS[block][0][local]
    return {"model": model, "d": net_name(block, drain), "g": net_name(block, gate),
            "s": net_name(block, source), "b": net_name(block, bulk), "w": width, "l": length}


# ------------------------------------------------------------------------------
# Placement
# ------------------------------------------------------------------------------
# Fingers as in layout/rows.py: (device, finger width, net on the left side).

def P(name, width, left="s"):
    return ("ptat." + name, width, left)


def V(name, width, left="s"):
    return ("vth." + name, width, left)


NMOS_DUMMY    = DUMMY(3, 3, "nfet_01v8")
SENSE_DUMMY   = DUMMY(2, 3, "nfet_01v8")
MIRROR_DUMMY  = DUMMY(1, 6, "pfet_01v8_lvt")
CASCODE_DUMMY = DUMMY(3, 3, "pfet_01v8_lvt")
WIDE_DUMMY    = DUMMY(6, 3, "pfet_01v8_lvt")

ROWS = [
    ("beta_lower", "n", [
        NMOS_DUMMY,
        P("XMN2A", 3), P("XMN2A", 3, "d"), P("XMN2B", 3), P("XMN2B", 3, "d"),
        P("XMN1", 3, "d"), P("XMNO", 3),
        P("XMN2C", 3), P("XMN2C", 3, "d"), P("XMN2D", 3), P("XMN2D", 3, "d"),
        NMOS_DUMMY]),
    ("beta_upper", "n", [
        NMOS_DUMMY,
        P("XMN2E", 3), P("XMN2E", 3, "d"), P("XMN2F", 3), P("XMN2F", 3, "d"),
        P("XMNO", 3, "d"), P("XMN1", 3),
        P("XMN2G", 3), P("XMN2G", 3, "d"), P("XMN2H", 3), P("XMN2H", 3, "d"),
        NMOS_DUMMY]),
    ("sense", "n", [
        SENSE_DUMMY,
        V("XM1", 2, "d"), V("XMO", 2), V("XMO", 2, "d"), V("XM1", 2),
        SENSE_DUMMY]),
    ("cascodes", "n", [
        P("XMN1C", 6), P("XMN1C", 6, "d"),
        P("XMN2K", 6), P("XMN2K", 6, "d"), P("XMN2K", 6), P("XMN2K", 6, "d"),
        P("XMNOC", 6), P("XMNOC", 6, "d"),
        V("XM1C", 4), V("XM1C", 4, "d"), V("XMOC", 4), V("XMOC", 4, "d")]),
    ("periphery", "n", [
        P("XMNB1", 0.42, "d"), P("XMNB2", 0.42, "d"),
        P("XMK", 0.42, "d"), P("XMS", 2), P("XMSC", 2),
        V("XMNB1", 0.42, "d"), V("XMNB2", 0.42, "d"),
        V("XMS", 1.2, "d"), V("XMK", 0.42), V("XMSC", 1.2, "d"),
        V("XM2", 6, "d"),
        V("XCC", 5), V("XCC", 5, "d")]),
    ("ptat_mirror", "p", [
        MIRROR_DUMMY,
        P("XMP1", 1, "d"), P("XMP2", 1), P("XMP2", 1, "d"), P("XMP1", 1),
        MIRROR_DUMMY,
        CASCODE_DUMMY,
        P("XMP1C", 3, "d"), P("XMP2C", 3), P("XMP2C", 3, "d"), P("XMP1C", 3),
        CASCODE_DUMMY]),
    ("vth_mirror", "p", [
        MIRROR_DUMMY,
        V("XMP1", 1, "d"), V("XMP2", 1), V("XMP2", 1, "d"), V("XMP1", 1),
        MIRROR_DUMMY,
        WIDE_DUMMY,
        V("XMP1C", 6, "d"), V("XMP1C", 6),
        V("XMP2C", 6, "d"), V("XMP2C", 6), V("XMP2C", 6, "d"), V("XMP2C", 6),
        V("XMP1C", 6, "d"), V("XMP1C", 6),
        WIDE_DUMMY]),
    ("bias_sources", "p", [
        P("XMPB", 0.5), V("XMPB", 0.5),
        P("XMU1", 0.42), P("XMU2", 0.42), V("XMU1", 0.42), V("XMU2", 0.42)]),
]

# Resistor row, left to right: unit name or None for a dummy. An odd number of
# units cannot mirror about the middle of an even row, so R_P's fifth unit sits
# on the strip left of the middle. That leaves an offset of half a pitch shared
# by both groups, the least that whole strip positions allow.
R_P_POSITIONS = (5, 12, 19, 27, 34)
STRIPS = [None] * 40
for unit, position in zip(sorted(PTAT_RES), R_P_POSITIONS):
    STRIPS[position] = "ptat." + unit
for unit, position in zip(sorted(VTH_RES), [p for p in range(1, 39) if p not in R_P_POSITIONS]):
    STRIPS[position] = "vth." + unit

# Matched groups: each entry lists the sets of devices whose centroids must agree
GROUPS = [
    ("beta multiplier", [["ptat.XMN1"], ["ptat.XMNO"], ["ptat.XMN2" + c for c in "ABCDEFGH"]]),
    ("threshold sense", [["vth.XM1"], ["vth.XMO"]]),
    ("ptat mirror",     [["ptat.XMP1"], ["ptat.XMP2"]]),
    ("ptat cascode",    [["ptat.XMP1C"], ["ptat.XMP2C"]]),
    ("vth mirror",      [["vth.XMP1"], ["vth.XMP2"]]),
    ("vth cascode",     [["vth.XMP1C"], ["vth.XMP2C"]]),
    ("resistors",       [["ptat." + u for u in PTAT_RES], ["vth." + u for u in VTH_RES]]),
]

# ------------------------------------------------------------------------------
# Resistor geometry (um)
# ------------------------------------------------------------------------------

STRIP      = 0.83    # resistor pitch
BODY       = 73.0
NEAR_LANE  = 1.0     # vth links, across the head pads
FAR_LANE   = 2.535   # ptat links, beyond the vth heads


def rows_placed():
    """Rows in stack coordinates, bottom to top, without drawing."""
    names = [block + "." + local for block, (devices, _) in BLOCKS.items() for local in devices]
    return place_rows(ROWS, device, names, LOOP_BREAKS)


def resistor_ends(name):
    block, local = name.split(".")
    a, b, body = BLOCKS[block][1][local]
    if body != "VSSA":
        raise ValueError("%s has its body on %s, not on the substrate" % (name, body))
    return net_name(block, a), net_name(block, b)


def strip_heads():
    """Net at the top and bottom head of every strip: a chain alternates ends."""
    heads, seen = [], {}
    for position, name in enumerate(STRIPS):
        if name is None:
            heads.append(("VSSA", "VSSA"))
            continue
        a, b = resistor_ends(name)
        # the end shared with an earlier strip goes on that strip's side
        if a in seen:
            top, bottom = (a, b) if seen[a] == "top" else (b, a)
        elif b in seen:
            top, bottom = (b, a) if seen[b] == "top" else (a, b)
        else:
            top, bottom = a, b
        seen[top], seen[bottom] = "top", "bottom"
        heads.append((top, bottom))
    return heads


def centroids(rows=None):
    """Width-weighted centroid (x, y) of every device, in its own array's frame."""
    sums = finger_centroids(rows or rows_placed())
    for position, name in enumerate(STRIPS):
        if name is not None:
            sums[name] = [position * STRIP, BODY / 2, 1.0]
    return {name: (sx / w, sy / w) for name, (sx, sy, w) in sums.items()}


def centroid_offsets():
    """Largest x and y distance between the centroids of the sets of each group."""
    return group_offsets(centroids(), GROUPS)


# ------------------------------------------------------------------------------
# Drawing
# ------------------------------------------------------------------------------

def draw_resistors(canvas, ox, oy, external):
    heads = strip_heads()
    xs = [ox + p * STRIP for p in range(len(STRIPS))]
    far = [name is not None and name.startswith("ptat.") for name in STRIPS]
    left, right = xs[0] - 0.635, xs[-1] + 0.635
    tap_x = (left - 1.6, right + 1.6)
    sides = ((1, oy + BODY), (-1, oy))

    # strips and contact heads
    canvas.box("urpm", left, oy - 2.28, right, oy + BODY + 2.28)
    canvas.box("psdm", xs[0] - 0.285, oy - 2.19, xs[-1] + 0.285, oy + BODY + 2.19)
    for p, x in enumerate(xs):
        canvas.box("poly", x - 0.175, oy - 2.08, x + 0.175, oy + BODY + 2.08)
        canvas.box("npc", x - 0.27, oy - 2.175, x + 0.27, oy + BODY + 2.175)
        canvas.box("polyres", x - 0.175, oy, x + 0.175, oy + BODY)
        for sign, edge in sides:
            canvas.box("licon", x - 0.095, edge, x + 0.095, edge + sign * 2.0)
            if far[p]:
                # the far lane is reached on li, under the near lane's met1
                canvas.box("li", x - 0.175, edge - sign * 0.08, x + 0.175, edge + sign * 2.7)
                canvas.square("mcon", x, edge + sign * FAR_LANE, 0.085)
            else:
                canvas.box("li", x - 0.175, edge - sign * 0.08, x + 0.175, edge + sign * 2.08)
                for k in range(6):
                    canvas.square("mcon", x, edge + sign * (0.095 + 0.36 * k), 0.085)
                canvas.box("met1", x - 0.125, edge - sign * 0.055, x + 0.125, edge + sign * 2.05)

    # substrate taps at both sides
    length = BODY + 5.8
    for tx in tap_x:
        canvas.box("tap", tx - 0.205, oy - 2.9, tx + 0.205, oy + BODY + 2.9)
        canvas.box("psdm", tx - 0.33, oy - 3.025, tx + 0.33, oy + BODY + 3.025)
        for cy in contacts(length, 0.17, 0.17, 0.12):
            canvas.square("licon", tx, oy - 2.9 + cy, 0.085)
        canvas.box("li", tx - 0.17, oy - 2.9, tx + 0.17, oy + BODY + 2.9)
        for cy in contacts(length, 0.17, 0.19, 0.12):
            canvas.square("mcon", tx, oy - 2.9 + cy, 0.085)
        canvas.box("met1", tx - 0.16, oy - 3.0, tx + 0.16, oy + BODY + 3.2)

    # links, ties to the side taps, and chain ends to the channel above
    ends, bars = [], []
    for index, (sign, edge) in enumerate(sides):
        def lane(p):
            return edge + sign * (FAR_LANE if far[p] else NEAR_LANE)
        heads_of = {}
        for p, pair in enumerate(heads):
            heads_of.setdefault(pair[index], []).append(p)
        for net, positions in heads_of.items():
            if net == "VSSA":
                for p in positions:
                    tx = tap_x[0] if p < len(STRIPS) / 2 else tap_x[1]
                    bars.append((lane(p), min(xs[p], tx), max(xs[p], tx), net))
            elif net in external and index == 0 and len(positions) == 1:
                p = positions[0]
                ends.append((net, xs[p], lane(p)))
                bars.append((lane(p), xs[p], xs[p], net))
            elif net not in external and len(positions) == 2 and far[positions[0]] == far[positions[1]]:
                bars.append((lane(positions[0]), xs[positions[0]], xs[positions[1]], net))
            else:
                raise ValueError("strip heads of %s cannot be linked" % net)
    for a in bars:
        for b in bars:
            if a[3] != b[3] and a[0] == b[0] and a[1] <= b[2] + 0.5 and b[1] <= a[2] + 0.5:
                raise ValueError("links %s and %s cross" % (a[3], b[3]))
        height = 0.145 if abs(abs(a[0] - oy - BODY / 2) - BODY / 2 - FAR_LANE) < 1e-6 else 0.4
        canvas.box("met1", a[1] - 0.125, a[0] - height, a[2] + 0.125, a[0] + height)
    for net, x, y in ends:
        for lane_y, x0, x1, other in bars:
            if other != net and lane_y > y and x0 - 0.5 < x < x1 + 0.5:
                raise ValueError("end %s crosses link %s" % (net, other))
    ends += [("VSSA", tx, oy + BODY + 3.0) for tx in tap_x]
    return ends


def build():
    canvas = Canvas("bias_core")
    rows = rows_placed()

    # columns: every net met in more than one place, and every port
    external = set(net for row in rows for net in row["tracks"])
    heads = set(n for pair in strip_heads() for n in pair) & external
    names = column_names(rows, PORTS, LOOP_BREAKS, {net: {"resistors"} for net in sorted(heads)})
    reach, spans, _ = draw_stack(canvas, rows, names)

    # resistor row right of the columns. Its channel lies above every track of
    # the stack, because both reach the same columns from opposite sides.
    res_x = reach[names[-1]] + 4.5
    res_y = max(rows[-1]["top"] + 1.0 - BODY - 3.2, 3.5)
    ends = draw_resistors(canvas, res_x, res_y, external)
    channel = {}
    for net, x, y in ends:
        channel.setdefault(net, []).append((x, y))
    base = res_y + BODY + 4.2
    for k, (net, points) in enumerate(channel.items()):
        ty = base + TRACK * k
        for x, y in points:
            stub(canvas, x, y - 0.2, ty)
        canvas.box("met2", reach[net] - 0.2, ty - 0.16, max(x for x, _ in points) + 0.16, ty + 0.16)
        canvas.square("via2", reach[net], ty, 0.1)
        spans[net].append(ty)

    draw_columns(canvas, reach, spans, PORTS)
    return canvas


if __name__ == "__main__":
    write_cell("bias_core", build, centroid_offsets)
