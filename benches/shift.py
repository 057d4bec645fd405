# ==============================================================================
# shift.py  threshold-shift alters for every NMOS or PFET of a deck
# ==============================================================================
"""A plain deck runs this module from its .control section, which writes the control script shift.ngs into
the run folder. The script moves the evaluated delvto of every NMOS below the deck's top level by the shift,
or of every PFET with --pfet, and sets nmos_shifted or pfet_shifted to their count:

    shell PYTHONPATH=$ROOT python3 -m benches.shift $ROOT/benches/NAME.sp 0.04
    shell PYTHONPATH=$ROOT python3 -m benches.shift $ROOT/benches/NAME.sp 0.04 --pfet
    source shift.ngs

A positive shift raises the magnitude of the threshold in both modes.
"""

import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

from . import netlist, rails

SCRIPT = "shift.ngs"


@dataclass(frozen=True)
class Kind:
    label: str
    models: tuple
    sign: int

    @property
    def counter(self):
        return f"{self.label.lower()}_shifted"


NMOS = Kind("NMOS", netlist.NMOS_MODELS, +1)

# BSIM4 adds delvto to the signed vth0, which is negative in the kit's PMOS cards,
# so a PFET's delvto is lowered by the shift. A raw delvto of +40 mV lowers V_SG,P
# of the refs_p_dc device by about 40 mV, and that bench prints the sign at every run.
PFET = Kind("PFET", netlist.PFET_MODELS, -1)


def alter_lines(paths, shift, kind=NMOS):
    """Control lines that move the threshold magnitude of every device path up by shift volts."""
    if not paths:
        raise ValueError(f"no {kind.label} to shift")
    step = kind.sign * shift
    lines = []
    for path in paths:
        lines += [f"let shifted = @{path}[delvto] + {step:g}", f"alter @{path}[delvto] = shifted"]
    return lines + [f"let {kind.counter} = {len(paths)}"]


def checked_devices(text, kind=NMOS):
    """(path, parent, model) of every device of the kind, once the hierarchy walk agrees with a line count."""
    found = netlist.devices(text, kind.models)
    count = netlist.device_count(text, kind.models)
    if len(found) != count:
        raise netlist.NetlistError(f"{len(found)} {kind.label} found by the hierarchy walk,"
                                   f" but the netlist holds {count}")
    return found


def write_script(deck, cells, folder, shift, kind=NMOS):
    """Write the shift script for a deck and return the devices it moves."""
    path = Path(folder) / SCRIPT
    path.unlink(missing_ok=True)
    text = Path(cells).read_text() + "\n" + rails.read_deck(deck)
    paths = [found for found, _, _ in checked_devices(text, kind)]
    path.write_text("\n".join(["*ng_script", *alter_lines(paths, shift, kind)]) + "\n")
    return paths


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m benches.shift")
    parser.add_argument("deck")
    parser.add_argument("shift", type=float)
    parser.add_argument("--cells", default="cells.spice")
    parser.add_argument("--folder", default=".")
    parser.add_argument("--pfet", action="store_true",
                        help="move every pfet_01v8, pfet_01v8_lvt and pfet_01v8_hvt instead of the NMOS")
    options = parser.parse_args(argv)
    kind = PFET if options.pfet else NMOS
    try:
        paths = write_script(options.deck, options.cells, options.folder, options.shift, kind)
    except (OSError, ValueError) as error:
        # ngspice's log shows this line, and the missing script stops the run
        print(f"Error: shift: {error}")
        return 1
    print(f"shift: {len(paths)} {kind.label} moved by {options.shift * 1e3:+g} mV")
    return 0


if __name__ == "__main__":
    sys.exit(main())
