# ==============================================================================
# rails.py  res_xhigh_po nodes checked against the rails
# ==============================================================================
"""The kit's res_xhigh_po model has false solutions of hundreds of volts, at the operating point and in
transient. Every bench lists the terminal nodes of its res_xhigh_po units and prints how far the worst of
them went outside VSSA and VDDA, as res_rail_excess_mv.

A plain deck runs this module from its .control section, which writes two control scripts into the run
folder (rails.ngs prints the figure for the current plot, rails_save.ngs saves the nodes for a deck that
saves selectively):

    shell PYTHONPATH=$ROOT python3 -m benches.rails $ROOT/benches/NAME.sp
    source rails.ngs
"""

import argparse
import os
import re
import sys
from pathlib import Path

from . import netlist

RESISTOR = "sky130_fd_pr__res_xhigh_po"
FIGURE = "res_rail_excess_mv"
# A false solution sits volts outside the rails. The PTAT reference's source
# node rings 13 mV below VSSA in the supply ramp at ss, 0 C, which no junction
# notices, so the bound is 50 mV.
LIMIT_MV = 50.0
CHECK_SCRIPT = "rails.ngs"
SAVE_SCRIPT = "rails_save.ngs"

ROOT = Path(__file__).resolve().parent.parent


# ------------------------------------------------------------------------------
# Nodes
# ------------------------------------------------------------------------------

def resistor_nodes(text, top_lines=()):
    """ngspice names of the two terminal nodes of every res_xhigh_po unit reached from the top level.

    text holds the subcircuits (and may hold top-level lines), top_lines the bench's own instance lines.
    A port is named by the net it is joined to above, and ground is left out, so every name exists in
    ngspice, for the schematic and for a flat extraction alike.
    """
    names = []
    for leaf in netlist.Hierarchy(text, top_lines).leaves():
        if leaf.model.startswith(RESISTOR):
            names += [node for node in leaf.nodes[:2] if node is not None]
    return list(dict.fromkeys(names))


# ------------------------------------------------------------------------------
# Figure
# ------------------------------------------------------------------------------

def worst_lines(nodes, high="vdda", low=None):
    """Control lines that leave the worst excess over the rails, in V, in the vector rails_worst and its node in
    $rails_node, for the current plot; they print nothing."""
    if not nodes:
        raise ValueError("no res_xhigh_po nodes to check")
    floor = f"v({low})" if low else "0"
    lines = ["let rails_worst = 0", "set rails_node = none"]
    for node in nodes:
        for step, side in ((f"vecmax(v({node}) - v({high}))", "above"), (f"vecmax({floor} - v({node}))", "below")):
            lines += [f"let rails_step = {step}",
                      "if rails_step > rails_worst",
                      "  let rails_worst = rails_step",
                      f"  set rails_node = {node}_{side}",
                      "end"]
    return lines


def check_lines(nodes, high="vdda", low=None):
    """Control lines that print res_rail_excess_mv for the current plot (an operating point or a transient)."""
    return [*worst_lines(nodes, high, low),
            f"let {FIGURE} = 1e3 * rails_worst",
            'echo "rail check: worst node $rails_node"',
            f'echo "{FIGURE} = $&{FIGURE}"']


def save_lines(nodes, high="vdda", low=None):
    return ["save " + " ".join(f"v({node})" for node in [*nodes, high, *([low] if low else [])])]


def printed(text):
    """Every res_rail_excess_mv that a log prints."""
    values = []
    for found in re.finditer(rf"(?m)^\s*{FIGURE}\s*=\s*(\S+)", text):
        try:
            values.append(float(found[1]))
        except ValueError:
            raise ValueError(f"unreadable {FIGURE}: {found[0].strip()!r}") from None
    return values


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

def read_deck(path, root=ROOT, pdk=None, title=True):
    """A deck's text, less its title line, with its project .include files read in. The kit's model files are left out."""
    pdk = pdk or os.environ.get("PDK_ROOT", "/opt/pdk")
    path = Path(path)
    text = re.sub(r"\$ROOT\b|\$\{ROOT\}", str(root), path.read_text())
    lines = []
    given = text.split("\n")
    if title and given and not given[0].startswith("."):
        given = given[1:]
    for line in given:
        found = re.match(r"""\s*\.(inc\w*|lib)\s+['"]?([^'"\s]+)""", line, re.I)
        if not found:
            lines.append(line)
            continue
        name = os.path.expandvars(found[2])
        if name.startswith(pdk) or "sky130_fd_pr" in name or "libs.tech" in name:
            continue
        if found[1].lower() == "lib":
            raise netlist.NetlistError(f"{path}: a .lib of a project file: {line.strip()!r}")
        other = path.parent / name if (path.parent / name).exists() else Path(name)
        if not other.exists():
            raise netlist.NetlistError(f"{path}: no file {name} to include")
        lines.append(read_deck(other, root, pdk, title=False))
    return "\n".join(lines)


def write_scripts(deck, cells, folder, high="vdda", low=None):
    """Write the check and save scripts for a deck and return its nodes."""
    folder = Path(folder)
    for name in (CHECK_SCRIPT, SAVE_SCRIPT):
        (folder / name).unlink(missing_ok=True)
    nodes = resistor_nodes(Path(cells).read_text() + "\n" + read_deck(deck))
    if not nodes:
        raise netlist.NetlistError(f"{deck} reaches no {RESISTOR} unit")
    (folder / SAVE_SCRIPT).write_text("\n".join(["*ng_script", *save_lines(nodes, high, low)]) + "\n")
    (folder / CHECK_SCRIPT).write_text("\n".join(["*ng_script", *check_lines(nodes, high, low)]) + "\n")
    return nodes


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m benches.rails")
    parser.add_argument("deck")
    parser.add_argument("--cells", default="cells.spice")
    parser.add_argument("--high", default="vdda")
    parser.add_argument("--low", default=None)
    parser.add_argument("--folder", default=".")
    options = parser.parse_args(argv)
    try:
        nodes = write_scripts(options.deck, options.cells, options.folder, options.high.lower(),
                              options.low.lower() if options.low else None)
    except (OSError, ValueError) as error:
        # ngspice's log shows this line, and the missing script stops the run
        print(f"Error: rail check: {error}")
        return 1
    print(f"rail check: {len(nodes)} res_xhigh_po nodes against {options.high} and {options.low or 'ground'}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
