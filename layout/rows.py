# ==============================================================================
# rows.py  transistor rows, channels and met3 columns shared by the drawn blocks
# ==============================================================================
"""Drawing of a block as a stack of transistor rows with klayout.db.

A row lists its fingers left to right as (device, finger width, net on the left side): "s" puts the source left,
"d" the drain. Neighbours whose facing nets agree share one diffusion. A dummy is (None, width, length, model),
with every terminal on the row's tie net. Every net of a row runs on a met2 track of the channel above the row,
and every net met in more than one place runs on a met3 column right of the stack, where its port is labelled.

A block script gives its device table through a function device(name) that returns the model, the drain,
gate, source and bulk nets and the width and length of a device, and calls rows_placed() and build_stack().
"""

import os
import sys

import klayout.db as db

GRID = 0.005

# ------------------------------------------------------------------------------
# Layers (GDS layer, datatype)
# ------------------------------------------------------------------------------

LAYERS = {
    "nwell":   (64, 20), "diff":    (65, 20), "tap":     (65, 44),
    "poly":    (66, 20), "licon":   (66, 44), "polyres": (66, 13),
    "li":      (67, 20), "mcon":    (67, 44), "met1":    (68, 20),
    "via":     (68, 44), "met2":    (69, 20), "via2":    (69, 44),
    "met3":    (70, 20), "met3lbl": (70, 5),  "met3pin": (70, 16),
    "via3":    (70, 44), "met4":    (71, 20), "capm":    (89, 44),
    "nsdm":    (93, 44), "psdm":    (94, 20), "npc":     (95, 20),
    "lvtn":    (125, 44), "urpm":   (79, 20),
}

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


def snap(value):
    return round(value / GRID) * GRID


class Canvas:
    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(name)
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


def via_stack(canvas, x, y):
    canvas.square("via", x, y, 0.075)
    canvas.square("met2", x, y, 0.185)
    canvas.square("via2", x, y, 0.1)


def DUMMY(width, length, model):
    return (None, width, length, model)


# ------------------------------------------------------------------------------
# Placement
# ------------------------------------------------------------------------------

def place_row(fingers, tie, device):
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


def drawn_widths(row_specs):
    """Total drawn width of every device over all rows."""
    drawn = {}
    for spec in row_specs:
        for entry in spec[2]:
            if entry[0] is not None:
                drawn[entry[0]] = drawn.get(entry[0], 0) + entry[1]
    return drawn


def rows_placed(row_specs, device, names, loop_breaks=(), ties=("VSSA", "VDDA"), orders=None):
    """Rows in stack coordinates, bottom to top, without drawing.

    names lists every device of the table, each of which must be drawn at its full width. A row is
    (name, "n" or "p", fingers), with its tie net ties[0] for "n" and ties[1] for "p", or
    (name, kind, fingers, tie). orders maps a row's name to its channel's tracks bottom to top, None leaving a
    slot empty, in place of the order met along the row.
    """
    drawn = drawn_widths(row_specs)
    for name in names:
        if abs(drawn.get(name, 0) - device(name)["w"]) > 1e-9:
            raise ValueError("%s drawn %s wide" % (name, drawn.get(name)))
    unknown = sorted(set(drawn) - set(names))
    if unknown:
        raise ValueError("rows draw devices not in the table: %s" % ", ".join(unknown))
    rows, y = [], 0.0
    for spec in row_specs:
        name, kind, fingers = spec[:3]
        tie = spec[3] if len(spec) > 3 else ties[0] if kind == "n" else ties[1]
        segments, placed, width = place_row(fingers, tie, device)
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
        for first, second in loop_breaks:
            if first in nets and second in nets:
                rest = [n for n in nets if n not in (first, second, tie)]
                nets = [second] + ([tie] if tie in nets else []) + rest + [first]
        if orders and name in orders:
            if sorted(net for net in orders[name] if net) != sorted(nets):
                raise ValueError("channel of %s lists %s, not %s" % (name, orders[name], sorted(nets)))
            nets = list(orders[name])
        tracks = {net: top + 0.2 + TRACK * k for k, net in enumerate(nets) if net}
        row_top = top + 0.2 + TRACK * len(nets)
        for finger in placed:
            finger["y"] = diff_y
        rows.append({"name": name, "kind": kind, "tie": tie, "segments": segments,
                     "fingers": placed, "width": width, "tap_y": tap_y, "diff_y": diff_y,
                     "tracks": tracks, "top": row_top})
        y = row_top + ROW_GAP
    return rows


def finger_centroids(rows):
    """Width-weighted centroid (x, y) of every device drawn in the rows."""
    sums = {}
    for row in rows:
        for f in row["fingers"]:
            if f["name"] is None:
                continue
            entry = sums.setdefault(f["name"], [0.0, 0.0, 0.0])
            entry[0] += f["w"] * (f["x0"] + f["x1"]) / 2
            entry[1] += f["w"] * (f["y"] + f["w"] / 2)
            entry[2] += f["w"]
    return sums


def group_offsets(points, groups):
    """Largest x and y distance between the centroids of the sets of each group."""
    result = {}
    for group, sets in groups:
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


def column_names(rows, ports, loop_breaks=(), extra_places=None):
    """Nets that get a met3 column, left to right: every net met in more than one place, and every port.

    extra_places maps a net to further places where it is met outside the rows (a resistor row, a capacitor).
    The two nets of each loop-break pair stand at opposite ends of the columns.
    """
    places = {}
    for row in rows:
        for net in row["tracks"]:
            places.setdefault(net, set()).add(row["name"])
        places.setdefault(row["tie"], set()).add(row["name"] + " tap")
    for net, where in (extra_places or {}).items():
        places.setdefault(net, set()).update(where)
    names = [n for n in places if len(places[n]) > 1 or n in ports]
    names += [p for p in ports if p not in names]
    return ([first for first, _ in loop_breaks] + [n for n in names if all(n not in pair for pair in loop_breaks)]
            + [second for _, second in loop_breaks])


def draw_stack(canvas, rows, names, flush="left", reach_of=None):
    """Draws the rows and their n-wells; returns each column's x, the heights that it must reach, and each row's
    contact and gate positions by net.

    flush "right" ends every row against the columns, which keeps the tracks of short rows short; a set of row
    names keeps those rows left and the rest right. reach_of(row, reach) gives the columns that a row's tracks
    run to (all of them by default). Each run of adjacent PMOS rows on one tie shares an n-well.
    """
    stack_width = max(row["width"] for row in rows)
    column_x0 = stack_width + 1.5
    reach = {net: column_x0 + COLUMN * k for k, net in enumerate(names)}
    spans = {net: [] for net in names}
    stubs = []
    for row in rows:
        if flush == "left" or (not isinstance(flush, str) and row["name"] in flush):
            row["x"] = 0.0
        else:
            row["x"] = stack_width - row["width"]
        local = reach_of(row, reach) if reach_of else reach
        stubs.append(draw_mos_row(canvas, row, row["x"], 0.0, local))
        for net, y in row["tracks"].items():
            if net in local:
                canvas.square("via2", local[net], y, 0.1)
                spans[net].append(y)
        rail_y = row["tap_y"] + TAP_HEIGHT / 2
        via_stack(canvas, reach[row["tie"]], rail_y)
        spans[row["tie"]].append(rail_y)

    wells = []
    for index, row in enumerate(rows):
        if row["kind"] != "p":
            continue
        if wells and wells[-1][-1] is rows[index - 1] and wells[-1][-1]["tie"] == row["tie"]:
            wells[-1].append(row)
        else:
            wells.append([row])
    for well in wells:
        canvas.box("nwell", min(r["x"] for r in well) - 0.6, well[0]["tap_y"] - 0.6,
                   max(r["x"] + r["width"] for r in well) + 0.6,
                   max(r["diff_y"] + max(f["w"] for f in r["fingers"]) for r in well) + HEAD + 0.6)
    return reach, spans, stubs


def draw_columns(canvas, reach, spans, ports):
    """Columns on met3, ports labelled at their top."""
    for net, x in reach.items():
        ys = spans[net] or [0.0]
        y0, y1 = min(ys) - 0.3, max(ys) + 0.3
        if y1 - y0 < 2.0:
            y1 = y0 + 2.0
        canvas.box("met3", x - 0.2, y0, x + 0.2, y1)
        if net in ports:
            canvas.box("met3pin", x - 0.2, y1 - 1.0, x + 0.2, y1)
            canvas.text("met3lbl", net, x, y1 - 0.5)


def write_cell(name, build, centroid_offsets=None):
    """Prints each matched group's centroid offset, draws the cell and writes it to the path given on the command
    line, or to build/gds/NAME.gds."""
    if centroid_offsets:
        for group, (dx, dy) in centroid_offsets().items():
            print("centroid offset  %-16s  x %8.4f um  y %8.4f um" % (group, dx, dy))
    canvas = build()
    default = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "build", "gds", name + ".gds")
    path = sys.argv[1] if len(sys.argv) > 1 else default
    os.makedirs(os.path.dirname(os.path.abspath(path)), exist_ok=True)
    canvas.layout.write(path)
    box = canvas.top.dbbox()
    print("%s  %.2f x %.2f um  %s" % (name, box.width(), box.height(), os.path.normpath(path)))
