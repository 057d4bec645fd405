# ==============================================================================
# shift.py  threshold-shift alters for every NMOS of a deck
# ==============================================================================
"""A plain deck runs this module from its .control section, which writes the control script shift.ngs into
the run folder. The script raises the evaluated delvto of every NMOS below the deck's top level by the shift,
and sets nmos_shifted to their count:

    shell PYTHONPATH=$ROOT python3 -m benches.shift $ROOT/benches/NAME.sp 0.04
    source shift.ngs
"""

import argparse
import sys
from pathlib import Path

from . import netlist, rails

SCRIPT = "shift.ngs"


def alter_lines(paths, shift):
    """Control lines that move the delvto of every device path by shift volts."""
    if not paths:
        raise ValueError("no NMOS to shift")
    lines = []
    for path in paths:
        lines += [f"let shifted = @{path}[delvto] + {shift:g}", f"alter @{path}[delvto] = shifted"]
    return lines + [f"let nmos_shifted = {len(paths)}"]


def write_script(deck, cells, folder, shift):
    """Write the shift script for a deck and return the devices it moves."""
    path = Path(folder) / SCRIPT
    path.unlink(missing_ok=True)
    text = Path(cells).read_text() + "\n" + rails.read_deck(deck)
    paths = netlist.device_paths(text)
    count = netlist.device_count(text)
    if len(paths) != count:
        raise netlist.NetlistError(f"{len(paths)} NMOS found by the hierarchy walk, but the netlist holds {count}")
    path.write_text("\n".join(["*ng_script", *alter_lines(paths, shift)]) + "\n")
    return paths


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m benches.shift")
    parser.add_argument("deck")
    parser.add_argument("shift", type=float)
    parser.add_argument("--cells", default="cells.spice")
    parser.add_argument("--folder", default=".")
    options = parser.parse_args(argv)
    try:
        paths = write_script(options.deck, options.cells, options.folder, options.shift)
    except (OSError, ValueError) as error:
        # ngspice's log shows this line, and the missing script stops the run
        print(f"Error: shift: {error}")
        return 1
    print(f"shift: {len(paths)} NMOS moved by {options.shift * 1e3:+g} mV")
    return 0


if __name__ == "__main__":
    sys.exit(main())
