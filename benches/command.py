# ==============================================================================
# command.py  shared steps of the command benches
# ==============================================================================

import os
import subprocess
from pathlib import Path

from mobilitysense import resistor

from . import rails

UNIT_TOLERANCE = 1e-3


class BenchError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Inputs from the sign-off tool
# ------------------------------------------------------------------------------

def inputs(bench, number):
    """Header, netlist and folder paths, resistor corner, and the number named (TEMP or VDD) of this run."""
    try:
        header = os.environ["SIGNOFF_HEADER"]
        cells = os.environ["SIGNOFF_NETLIST"]
        folder = Path(os.environ["SIGNOFF_DIR"])
        value = float(os.environ[f"SIGNOFF_{number}"])
    except (KeyError, ValueError) as error:
        raise SystemExit(f"{bench} needs SIGNOFF_HEADER, _NETLIST, _DIR and _{number}: {error}")
    try:
        res = resistor.res_key(os.environ.get("SIGNOFF_RES", ""))
    except ValueError as error:
        raise SystemExit(f"{bench}: {error}")
    return header, cells, folder, res, value


def number(bench, name):
    """The number that the sign-off tool sets as SIGNOFF_NAME (TEMP or VDD)."""
    try:
        return float(os.environ[f"SIGNOFF_{name}"])
    except (KeyError, ValueError) as error:
        raise SystemExit(f"{bench} needs SIGNOFF_{name}: {error}")


# ------------------------------------------------------------------------------
# One ngspice run
# ------------------------------------------------------------------------------

def simulate(path, folder):
    """Run ngspice on a deck. Its log is LABEL.log and its error stream LABEL.err, kept apart so that
    notes on the error stream can't split the lines that the deck echoes."""
    log, notes = path.with_suffix(".log"), path.with_suffix(".err")
    with open(log, "w") as out, open(notes, "w") as err:
        done = subprocess.run(["ngspice", "-b", str(path)], cwd=folder, stdout=out, stderr=err)
    return done.returncode, log.read_text(errors="replace"), notes.read_text(errors="replace"), log


def check_log(label, returncode, text, notes, log, allowed=None):
    """Fail on a non-zero exit and on any error line; return how many lines the pattern allowed matched."""
    if returncode != 0:
        raise BenchError(f"ngspice exited with {returncode} in {label}; see {log}")
    passed = 0
    for line in (text + "\n" + notes).split("\n"):
        if allowed is not None and allowed.search(line):
            passed += 1
        elif line.lstrip().lower().startswith(("error", "fatal")) or "Timestep too small" in line:
            raise BenchError(f"ngspice in {label}: {line.strip()}")
    return passed


def rail_excess(label, text, analyses, log):
    """Worst res_xhigh_po node outside the rails over the run's analyses, in mV."""
    try:
        excess = rails.printed(text)
    except ValueError as error:
        raise BenchError(f"{label}: {error}") from None
    if len(excess) != analyses:
        raise BenchError(f"{label} printed {len(excess)} rail figures for {analyses} analyses; see {log}")
    if max(excess) > rails.LIMIT_MV:
        raise BenchError(f"{label}: a res_xhigh_po node went {max(excess):.1f} mV outside the rails; see {log}")
    return max(excess)


def check_unit(label, r_unit_ohm, temp_c, res):
    """The unit resistor against the card, which fails when the coefficient was not restored."""
    card = resistor.unit_resistance(temp_c, res)
    error = r_unit_ohm / card - 1.0
    if abs(error) > UNIT_TOLERANCE:
        raise BenchError(f"{label}: unit resistor is {error * 100:+.3f}% from the card, so the coefficient was not restored")
    return card
