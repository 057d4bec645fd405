# ==============================================================================
# flow_bench.py  Yosys and OpenROAD flow of the conversion control
# ==============================================================================

import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "flow" / "config.mk"
MEASURE = ROOT / "flow" / "measure.tcl"
STAGES = Path("sky130hd") / "mobilitysense_ctrl" / "base"
CORNERS = ("slow", "fast")
CORES = 2
SEED = 42

# No real path comes near this, but OpenSTA reports a corner without any
# path as an infinite slack.
NO_PATH_NS = 1e6

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
CORNER_FIGURES = ("constraints_clean", "setup_slack_ns", "hold_slack_ns", "cells", "core_area_um2")


class FlowError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Reports
# ------------------------------------------------------------------------------

def figures(text, names, source):
    """The 'name = number' lines of the names given, each printed exactly once."""
    found = {}
    for line in text.splitlines():
        match = re.fullmatch(rf"\s*(\w+) = ({NUMBER})\s*", line)
        if match and match[1] in names:
            if match[1] in found:
                raise FlowError(f"{source} prints {match[1]} twice")
            found[match[1]] = float(match[2])
    missing = [name for name in names if name not in found]
    if missing:
        raise FlowError(f"{source} prints no {', '.join(missing)}")
    return found


def corner_figures(text, corner):
    values = figures(text, CORNER_FIGURES, f"the {corner} corner's measurement")
    if values["constraints_clean"] != 1:
        raise FlowError(f"check_setup is not clean at the {corner} corner")
    for name in ("setup_slack_ns", "hold_slack_ns"):
        if abs(values[name]) >= NO_PATH_NS:
            raise FlowError(f"the {corner} corner has no timed path for {name}")
    return values


def route_violations(report, log):
    """Violations of the router's final report, which must agree with its last count in the log."""
    count = 0
    for line in report.splitlines():
        if line.startswith("violation type:"):
            count += 1
        elif line.strip() and not (count and line[0].isspace()):
            raise FlowError(f"unreadable line in the router's report: {line.strip()}")
    counts = re.findall(r"Number of violations = (\d+)", log)
    if not counts:
        raise FlowError("the router's log gives no count of violations")
    if int(counts[-1]) != count:
        raise FlowError(f"the router's report holds {count} violations and its log {counts[-1]}")
    return count


def worst_slack(corners):
    """The least slack over setup and hold at every corner, with where it lies."""
    return min((values[name], f"{corner} {name.split('_')[0]}")
               for corner, values in corners.items()
               for name in ("setup_slack_ns", "hold_slack_ns"))


# ------------------------------------------------------------------------------
# Flow
# ------------------------------------------------------------------------------

def make(work, log, *arguments, **variables):
    command = ["make", "-f", f"{os.environ['FLOW_HOME']}/Makefile", f"DESIGN_CONFIG={CONFIG}",
               f"WORK_HOME={work}", f"NUM_CORES={CORES}", f"OR_SEED={SEED}", *arguments]
    command += [f"{name}={value}" for name, value in variables.items()]
    # Yosys's abc hangs with a long TMPDIR when TERM is unset or dumb.
    environment = dict(os.environ, TMPDIR="/tmp")
    with open(log, "w") as out:
        done = subprocess.run(command, cwd=work, stdout=out, stderr=subprocess.STDOUT, env=environment)
    text = log.read_text(errors="replace")
    if done.returncode != 0:
        tail = "\n".join(text.splitlines()[-20:])
        raise FlowError(f"make {' '.join(arguments)} exited with {done.returncode}; see {log}\n{tail}")
    return text


def read(path):
    if not path.is_file():
        raise FlowError(f"missing report {path}")
    return path.read_text(errors="replace")


def run(folder):
    if "FLOW_HOME" not in os.environ:
        raise FlowError("FLOW_HOME is not set")
    work = folder / "orfs"
    shutil.rmtree(work, ignore_errors=True)
    work.mkdir(parents=True)

    start = time.monotonic()
    make(work, folder / "flow.log", "finish")
    minutes = (time.monotonic() - start) / 60

    corners = {}
    for corner in CORNERS:
        text = make(work, folder / f"measure_{corner}.log", "run", RUN_SCRIPT=MEASURE,
                    RUN_LOG_NAME_STEM=f"measure_{corner}", MEASURE_CORNER=corner)
        corners[corner] = corner_figures(text, corner)
    for name in ("cells", "core_area_um2"):
        if corners["slow"][name] != corners["fast"][name]:
            raise FlowError(f"the two corners read a different {name} from one database")

    violations = route_violations(read(work / "reports" / STAGES / "5_route_drc.rpt"),
                                  read(work / "logs" / STAGES / "5_2_route.log"))

    slack, where = worst_slack(corners)
    for corner, values in corners.items():
        print(f"{corner} corner: setup slack {values['setup_slack_ns']:.4f} ns, "
              f"hold slack {values['hold_slack_ns']:.4f} ns")
    print(f"cells: {corners['slow']['cells']:.0f} with signal pins, "
          f"flow time {minutes:.1f} min on {CORES} cores")
    print(f"parasitics: OpenRCX on the routed block, maximum RC at slow and minimum at fast; least slack at {where}")
    print(f"worst_slack_ns = {slack:.4f}")
    print(f"route_violations = {violations}")
    print(f"core_area_um2 = {corners['slow']['core_area_um2']:.2f}")


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "flow").resolve()
    try:
        run(folder)
    except FlowError as error:
        sys.exit(f"flow_bench: {error}")


if __name__ == "__main__":
    main()
