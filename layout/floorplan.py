# ==============================================================================
# floorplan.py  placement of the drawn blocks and wire loads between them
# ==============================================================================
"""Places the four drawn cells of the analog top, reads their port labels and estimates each wire between blocks
as a minimum spanning tree of Manhattan segments between the ports that it joins. Prints the table of
doc/floorplan.md, and the loads that cells/mobilitysense.spice must carry.
"""

import os
import sys

import klayout.db as db

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
GDS = os.path.join(ROOT, "build", "gds", "{cell}.gds")

# Wire capacitance of a minimum-width met2 or met3 wire over the field, area and both fringes
FF_PER_UM = 0.1

# Instances of the analog top: name, cell, lower-left corner (um)
PLACEMENT = [
    ("xbank",  "mirror_bank", (0.0,   0.0)),
    ("xcore",  "bias_core",   (0.0,   50.0)),
    ("xosc_p", "relax_osc",   (152.0, 0.0)),
    ("xosc_v", "relax_osc",   (203.0, 0.0)),
    ("xbuf_p", "out_buffer",  (183.0, 70.0)),
    ("xbuf_v", "out_buffer",  (234.0, 70.0)),
]

# Nets between blocks: top-level name, load name in the top, (instance, port) joined
NETS = [
    ("ibp",       "cw_ibp",     [("xcore", "IBP"), ("xbank", "IBP")]),
    ("ibv",       "cw_ibv",     [("xcore", "IBV"), ("xbank", "IBV")]),
    ("vgn",       "cw_vgn",     [("xcore", "VGN"), ("xcore", "VGK")]),
    ("d1",        "cw_d1",      [("xcore", "D1"), ("xcore", "M2G")]),
    ("ramp_p",    "cw_ramp_p",  [("xbank", "RAMP_P"), ("xosc_p", "IRAMP")]),
    ("ramp_v",    "cw_ramp_v",  [("xbank", "RAMP_V"), ("xosc_v", "IRAMP")]),
    ("cmp_p",     "cw_cmp_p",   [("xbank", "CMP_P"), ("xosc_p", "ICMP")]),
    ("cmp_v",     "cw_cmp_v",   [("xbank", "CMP_V"), ("xosc_v", "ICMP")]),
    ("cmp_out_p", "cw_out_p",   [("xosc_p", "OUT"), ("xbuf_p", "IN")]),
    ("cmp_out_v", "cw_out_v",   [("xosc_v", "OUT"), ("xbuf_v", "IN")]),
    ("EN",        "cw_en",      [("xbank", "EN"), ("xosc_p", "EN"), ("xosc_v", "EN"),
                                 ("xbuf_p", "EN"), ("xbuf_v", "EN")]),
    ("VREF",      "cw_vref",    [("xosc_p", "VREF"), ("xosc_v", "VREF")]),
]


class FloorplanError(RuntimeError):
    pass


def ports(path):
    """Port label positions of a drawn cell, and its bounding box, in um."""
    if not os.path.exists(path):
        raise FloorplanError("no layout %s: run make layout first" % path)
    layout = db.Layout()
    layout.read(path)
    top = layout.top_cell()
    found = {}
    for index in layout.layer_indexes():
        for shape in top.shapes(index).each():
            if shape.is_text():
                found[shape.text_string] = (shape.text_pos.x * layout.dbu, shape.text_pos.y * layout.dbu)
    box = top.dbbox()
    return found, (box.left, box.bottom, box.right, box.top)


def spanning_length(points):
    """Length of a minimum spanning tree of Manhattan segments over the points (Prim)."""
    if not points:
        raise FloorplanError("a net with no ports")
    joined, rest, total = [points[0]], list(points[1:]), 0.0
    while rest:
        distance, index = min((abs(a[0] - b[0]) + abs(a[1] - b[1]), k)
                              for k, b in enumerate(rest) for a in joined)
        total += distance
        joined.append(rest.pop(index))
    return total


def overlaps(boxes):
    """Pairs of placed instances whose boxes overlap."""
    names = sorted(boxes)
    pairs = []
    for i, first in enumerate(names):
        for second in names[i + 1:]:
            a, b = boxes[first], boxes[second]
            if a[0] < b[2] and b[0] < a[2] and a[1] < b[3] and b[1] < a[3]:
                pairs.append((first, second))
    return pairs


def plan(gds=GDS):
    """Placed boxes and, for each net, its length in um and its load in fF."""
    cells, boxes, pins = {}, {}, {}
    for instance, cell, (x, y) in PLACEMENT:
        if cell not in cells:
            cells[cell] = ports(gds.format(cell=cell))
        labels, (left, bottom, right, top) = cells[cell]
        boxes[instance] = (x, y, x + right - left, y + top - bottom)
        pins[instance] = {name: (x + px - left, y + py - bottom) for name, (px, py) in labels.items()}
    clashes = overlaps(boxes)
    if clashes:
        raise FloorplanError("placed cells overlap: %s" % ", ".join("%s and %s" % pair for pair in clashes))
    wires = []
    for net, load, joined in NETS:
        points = []
        for instance, port in joined:
            if port not in pins[instance]:
                raise FloorplanError("%s has no port %s" % (instance, port))
            points.append(pins[instance][port])
        length = spanning_length(points)
        wires.append((net, load, joined, length, length * FF_PER_UM))
    return boxes, wires


def main():
    try:
        boxes, wires = plan()
    except FloorplanError as error:
        print(error, file=sys.stderr)
        return 1
    width = max(box[2] for box in boxes.values()) - min(box[0] for box in boxes.values())
    height = max(box[3] for box in boxes.values()) - min(box[1] for box in boxes.values())
    print("| Instance | Cell | Lower left (um) | Size (um) |")
    print("|---|---|---|---|")
    for instance, cell, (x, y) in PLACEMENT:
        box = boxes[instance]
        print("| %s | %s | %.1f, %.1f | %.2f x %.2f |" % (instance, cell, x, y, box[2] - box[0], box[3] - box[1]))
    print()
    print("Analog top: %.1f x %.1f um" % (width, height))
    print()
    print("| Net | Load in the top | Joins | Length (um) | Load (fF) |")
    print("|---|---|---|---|---|")
    for net, load, joined, length, farads in wires:
        ends = ", ".join("%s %s" % (instance, port) for instance, port in joined)
        print("| %s | %s | %s | %.0f | %.0f |" % (net, load, ends, length, round(farads)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
