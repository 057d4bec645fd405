# ==============================================================================
# bias_core.py  drawn PTAT and threshold references
# ==============================================================================

import os
import sys

import klayout.db as db

GRID = 0.005
OUTPUT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "build", "gds", "bias_core.gds")

# ------------------------------------------------------------------------------
# Layers (GDS layer, datatype)
# ------------------------------------------------------------------------------

LAYERS = {
    "nwell":   (64, 20), "diff":    (65, 20), "tap":     (65, 44),
    "poly":    (66, 20), "licon":   (66, 44), "polyres": (66, 13),
    "li":      (67, 20), "mcon":    (67, 44), "met1":    (68, 20),
    "via":     (68, 44), "met2":    (69, 20), "via2":    (69, 44),
    "met3":    (70, 20), "met3lbl": (70, 5),  "met3pin": (70, 16),
    "nsdm":    (93, 44), "psdm":    (94, 20), "npc":     (95, 20),
    "lvtn":    (125, 44), "urpm":   (79, 20),
}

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
# A row lists its fingers left to right as (device, finger width, net on the
# left side): "s" puts the source left, "d" the drain. Neighbours whose facing
# nets agree share one diffusion. A dummy is (None, width, length, model).

def P(name, width, left="s"):
    return ("ptat." + name, width, left)


def V(name, width, left="s"):
    return ("vth." + name, width, left)


def DUMMY(width, length, model):
    return (None, width, length, model)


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
# Geometry (um)
# ------------------------------------------------------------------------------

REGION     = 0.34    # contacted source or drain
SEGMENT    = 0.8     # diffusion to diffusion between segments
HEAD       = 0.485   # gate contact head above the diffusion
ENDCAP     = 0.15
TAP_HEIGHT = 0.41
TAP_GAP    = 0.6
TRACK      = 0.5
ROW_GAP    = 0.6
COLUMN     = 0.9
STRIP      = 0.83    # resistor pitch
BODY       = 73.0
NEAR_LANE  = 1.0     # vth links, across the head pads
FAR_LANE   = 2.535   # ptat links, beyond the vth heads


def snap(value):
    return round(value / GRID) * GRID


def place_row(fingers, tie):
    """Fingers and diffusion segments of one row in row coordinates."""
    segments, placed, x = [], [], 0.0
    previous = None
    for entry in fingers:
        if entry[0] is None:
            width, length, model = entry[1], entry[2], entry[3]
            name, left, gate, right = None, tie, tie, tie
        else:
            name, width, side = entry
            dev = device(name)
            if dev["b"] != tie:
                raise ValueError("%s has its body on %s, not on the well's %s" % (name, dev["b"], tie))
            model, length = dev["model"], dev["l"]
            left, right = (dev["s"], dev["d"]) if side == "s" else (dev["d"], dev["s"])
            gate = dev["g"]
        shared = (previous is not None and previous["right"] == left
                  and previous["w"] == width and previous["model"] == model)
        if not shared:
            if previous is not None:
                x += REGION + SEGMENT
            segments.append({"x0": x, "w": width, "model": model, "regions": [(x, left)]})
        segment = segments[-1]
        gate_x0 = x + REGION
        finger = {"name": name, "model": model, "w": width, "l": length, "left": left,
                  "gate": gate, "right": right, "x0": gate_x0, "x1": gate_x0 + length}
        placed.append(finger)
        segment["regions"].append((finger["x1"], right))
        x = finger["x1"]
        segment["x1"] = x + REGION
        previous = finger
    return segments, placed, x + REGION


def rows_placed():
    """Rows in stack coordinates, bottom to top, without drawing."""
    drawn = {}
    for _, _, fingers in ROWS:
        for entry in fingers:
            if entry[0] is not None:
                drawn[entry[0]] = drawn.get(entry[0], 0) + entry[1]
    for block, (devices, _) in BLOCKS.items():
        for local, values in devices.items():
            if abs(drawn.get(block + "." + local, 0) - values[5]) > 1e-9:
                raise ValueError("%s.%s drawn %s wide" % (block, local, drawn.get(block + "." + local)))
    rows, y = [], 0.0
    for name, kind, fingers in ROWS:
        tie = "VSSA" if kind == "n" else "VDDA"
        segments, placed, width = place_row(fingers, tie)
        tap_y = y
        diff_y = tap_y + TAP_HEIGHT + TAP_GAP
        top = diff_y + max(f["w"] for f in placed) + HEAD + 0.4
        nets = []
        for segment in segments:
            for _, net in segment["regions"]:
                if net not in nets:
                    nets.append(net)
        for finger in placed:
            if finger["gate"] not in nets:
                nets.append(finger["gate"])
        # a loop-break pair takes the channel's outer tracks, with the tie net beside the first
        for first, second in LOOP_BREAKS:
            if first in nets and second in nets:
                rest = [n for n in nets if n not in (first, second, tie)]
                nets = [second] + ([tie] if tie in nets else []) + rest + [first]
        tracks = {net: top + 0.2 + TRACK * k for k, net in enumerate(nets)}
        row_top = top + 0.2 + TRACK * len(nets)
        for finger in placed:
            finger["y"] = diff_y
        rows.append({"name": name, "kind": kind, "tie": tie, "segments": segments,
                     "fingers": placed, "width": width, "tap_y": tap_y, "diff_y": diff_y,
                     "tracks": tracks, "top": row_top})
        y = row_top + ROW_GAP
    return rows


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
    rows = rows or rows_placed()
    sums = {}
    for row in rows:
        for f in row["fingers"]:
            if f["name"] is None:
                continue
            entry = sums.setdefault(f["name"], [0.0, 0.0, 0.0])
            entry[0] += f["w"] * (f["x0"] + f["x1"]) / 2
            entry[1] += f["w"] * (f["y"] + f["w"] / 2)
            entry[2] += f["w"]
    for position, name in enumerate(STRIPS):
        if name is not None:
            sums[name] = [position * STRIP, BODY / 2, 1.0]
    return {name: (sx / w, sy / w) for name, (sx, sy, w) in sums.items()}


def centroid_offsets():
    """Largest x and y distance between the centroids of the sets of each group."""
    points = centroids()
    result = {}
    for group, sets in GROUPS:
        centres = []
        for members in sets:
            xs = [points[m][0] for m in members]
            ys = [points[m][1] for m in members]
            centres.append((sum(xs) / len(xs), sum(ys) / len(ys)))
        dx = max(c[0] for c in centres) - min(c[0] for c in centres)
        dy = max(c[1] for c in centres) - min(c[1] for c in centres)
        result[group] = (round(dx, 6), round(dy, 6))
    return result


# ------------------------------------------------------------------------------
# Drawing
# ------------------------------------------------------------------------------

class Canvas:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell("bias_core")
        self.index = {key: self.layout.layer(*value) for key, value in LAYERS.items()}

    def box(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((x0, x1))
        y0, y1 = sorted((y0, y1))
        self.top.shapes(self.index[layer]).insert(
            db.DBox(snap(x0), snap(y0), snap(x1), snap(y1)))

    def square(self, layer, x, y, half):
        self.box(layer, x - half, y - half, x + half, y + half)

    def text(self, layer, label, x, y):
        self.top.shapes(self.index[layer]).insert(db.DText(label, db.DTrans(snap(x), snap(y))))


def contacts(length, size, space, edge):
    """Centres of a column of cuts along a length, kept edge from both ends."""
    count = max(1, int((length - 2 * edge - size) // (size + space)) + 1)
    span = count * size + (count - 1) * space
    start = (length - span) / 2 + size / 2
    return [start + k * (size + space) for k in range(count)]


def stub(canvas, x, y0, y1):
    canvas.box("met1", x - 0.13, y0, x + 0.13, y1 + 0.16)
    canvas.square("via", x, y1, 0.075)


def draw_mos_row(canvas, row, ox, oy, reach):
    tie = row["tie"]
    implant = "nsdm" if row["kind"] == "n" else "psdm"
    tap_implant = "psdm" if row["kind"] == "n" else "nsdm"
    diff_y = oy + row["diff_y"]
    ends = {}

    # diffusion, implant and threshold marker of each segment
    for segment in row["segments"]:
        x0, x1 = ox + segment["x0"], ox + segment["x1"]
        canvas.box("diff", x0, diff_y, x1, diff_y + segment["w"])
        canvas.box(implant, x0 - 0.125, diff_y - 0.125, x1 + 0.125, diff_y + segment["w"] + 0.125)
        if segment["model"].endswith("_lvt"):
            canvas.box("lvtn", x0 - 0.18, diff_y - 0.18, x1 + 0.18, diff_y + segment["w"] + 0.18)

        # source and drain contacts
        for x, net in segment["regions"]:
            cx = ox + x + REGION / 2
            cuts = contacts(segment["w"], 0.17, 0.17, 0.06)
            for cy in cuts:
                canvas.square("licon", cx, diff_y + cy, 0.085)
            li0, li1 = diff_y + cuts[0] - 0.165, diff_y + cuts[-1] + 0.165
            canvas.box("li", cx - 0.085, li0, cx + 0.085, li1)
            vias = contacts(li1 - li0, 0.17, 0.19, 0.0)
            for cy in vias:
                canvas.square("mcon", cx, li0 + cy, 0.085)
            bottom = li0 + vias[0] - 0.085 - 0.06
            stub(canvas, cx, bottom, oy + row["tracks"][net])
            ends.setdefault(net, []).append(cx)

    # gates with a contact head above the diffusion
    for f in row["fingers"]:
        x0, x1 = ox + f["x0"], ox + f["x1"]
        top = diff_y + f["w"]
        canvas.box("poly", x0, diff_y - ENDCAP, x1, top + HEAD)
        cx, cy = (x0 + x1) / 2, top + 0.32
        canvas.square("licon", cx, cy, 0.085)
        canvas.box("npc", cx - 0.185, cy - 0.185, cx + 0.185, cy + 0.185)
        canvas.box("li", cx - 0.2, cy - 0.085, cx + 0.2, cy + 0.085)
        canvas.square("mcon", cx, cy, 0.085)
        stub(canvas, cx, cy - 0.145, oy + row["tracks"][f["gate"]])
        ends.setdefault(f["gate"], []).append(cx)

    # tap rail under the row, on met1 to the tie column
    ty0, ty1 = oy + row["tap_y"], oy + row["tap_y"] + TAP_HEIGHT
    tx0, tx1 = ox, ox + row["width"]
    canvas.box("tap", tx0, ty0, tx1, ty1)
    canvas.box(tap_implant, tx0 - 0.125, ty0 - 0.125, tx1 + 0.125, ty1 + 0.125)
    for cx in contacts(tx1 - tx0, 0.17, 0.17, 0.1):
        canvas.square("licon", tx0 + cx, (ty0 + ty1) / 2, 0.085)
    canvas.box("li", tx0, ty0 + 0.035, tx1, ty1 - 0.035)
    for cx in contacts(tx1 - tx0, 0.17, 0.19, 0.1):
        canvas.square("mcon", tx0 + cx, (ty0 + ty1) / 2, 0.085)
    rail_y = (ty0 + ty1) / 2
    canvas.box("met1", tx0, rail_y - 0.16, reach[tie] + 0.2, rail_y + 0.16)

    # channel tracks on met2 towards the columns
    for net, y in row["tracks"].items():
        xs = ends[net]
        canvas.box("met2", min(xs) - 0.16, oy + y - 0.16, max(max(xs) + 0.16, reach.get(net, 0) + 0.2),
                   oy + y + 0.16)
    return ends


def via_stack(canvas, x, y):
    canvas.square("via", x, y, 0.075)
    canvas.square("met2", x, y, 0.185)
    canvas.square("via2", x, y, 0.1)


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
    canvas = Canvas()
    rows = rows_placed()
    stack_width = max(row["width"] for row in rows)

    # columns: every net met in more than one place, and every port
    external = set(net for row in rows for net in row["tracks"])
    places = {}
    for row in rows:
        for net in row["tracks"]:
            places.setdefault(net, set()).add(row["name"])
        places.setdefault(row["tie"], set()).add(row["name"] + " tap")
    for net in sorted(set(n for pair in strip_heads() for n in pair) & external):
        places.setdefault(net, set()).add("resistors")
    names = [n for n in places if len(places[n]) > 1 or n in PORTS]
    names += [p for p in PORTS if p not in names]
    # the two nets of each loop-break pair at opposite ends of the columns
    names = ([first for first, _ in LOOP_BREAKS] + [n for n in names if all(n not in pair for pair in LOOP_BREAKS)]
             + [second for _, second in LOOP_BREAKS])
    column_x0 = stack_width + 1.5
    reach = {net: column_x0 + COLUMN * k for k, net in enumerate(names)}
    spans = {net: [] for net in names}

    # MOS stack
    for row in rows:
        draw_mos_row(canvas, row, 0.0, 0.0, reach)
        for net, y in row["tracks"].items():
            if net in reach:
                canvas.square("via2", reach[net], y, 0.1)
                spans[net].append(y)
        rail_y = row["tap_y"] + TAP_HEIGHT / 2
        via_stack(canvas, reach[row["tie"]], rail_y)
        spans[row["tie"]].append(rail_y)
    nwell_rows = [row for row in rows if row["kind"] == "p"]
    if nwell_rows:
        canvas.box("nwell", -0.6, nwell_rows[0]["tap_y"] - 0.6,
                   max(r["width"] for r in nwell_rows) + 0.6,
                   max(r["diff_y"] + max(f["w"] for f in r["fingers"]) for r in nwell_rows) + HEAD + 0.6)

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

    # columns on met3, ports labelled at their top
    for net, x in reach.items():
        ys = spans[net] or [0.0]
        y0, y1 = min(ys) - 0.3, max(ys) + 0.3
        if y1 - y0 < 2.0:
            y1 = y0 + 2.0
        canvas.box("met3", x - 0.2, y0, x + 0.2, y1)
        if net in PORTS:
            canvas.box("met3pin", x - 0.2, y1 - 1.0, x + 0.2, y1)
            canvas.text("met3lbl", net, x, y1 - 0.5)
    return canvas


def main():
    for group, (dx, dy) in centroid_offsets().items():
        print("centroid offset  %-16s  x %8.4f um  y %8.4f um" % (group, dx, dy))
    canvas = build()
    path = sys.argv[1] if len(sys.argv) > 1 else OUTPUT
    os.makedirs(os.path.dirname(os.path.abspath(path)), exist_ok=True)
    canvas.layout.write(path)
    box = canvas.top.dbbox()
    print("bias_core  %.2f x %.2f um  %s" % (box.width(), box.height(), os.path.normpath(path)))


if __name__ == "__main__":
    main()
