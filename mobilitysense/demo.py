# ==============================================================================
# demo.py  whole monitor at the typical corner
# ==============================================================================
"""Runs the conversion bench and the trim bench at tt, 27 C, and decodes the codes of the conversion."""

import argparse
import re
import subprocess
import sys
import time
from pathlib import Path

from . import decoder

CONFIG = "signoff/mobilitysense.toml"
OUT = "build/demo"
BENCHES = ("trim", "conversion")
TRIM_NAMES = ("trim_gain", "trim_offset_k", "trim_vgs_low_v", "trim_vgs_high_v")
POLL_S = 2.0
N_READ = 4
N_RANGE = (decoder.N_MIN, decoder.N_MAX)


def start(bench, out):
    # signoff takes one run at a time in a folder, so each bench has its own
    return subprocess.Popen(["signoff", "sim", CONFIG, bench, "--corner", "tt", "--at", "temp=27", "--out", str(Path(out) / bench)],
                            stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True)


def figures(bench, stdout, stderr, returncode):
    print(stdout, end="")
    if returncode != 0:
        print(stderr, end="", file=sys.stderr)
        raise SystemExit(f"signoff sim {bench} failed")
    found = re.search(rf"(?m)^{bench} tt[^:]*: (.*)$", stdout)
    if not found:
        raise SystemExit(f"signoff sim {bench} printed no figures")
    return parse(found[1])


def parse(line):
    """Single figures of a `signoff sim` line; a figure printed several times shows as a range and is left out."""
    values = {}
    for item in line.split(", "):
        name, equals, value = item.partition("=")
        if not equals:
            raise SystemExit(f"unreadable figure {item!r}")
        if ".." in value:
            continue
        try:
            values[name.strip()] = float(value)
        except ValueError:
            raise SystemExit(f"unreadable figure {item!r}") from None
    return values


# ------------------------------------------------------------------------------
# Progress
# ------------------------------------------------------------------------------

class Progress:
    """Prints a line as each simulation starts and ends.

    The trim bench writes one deck per ngspice run into its run folder, so a new deck there is a run that
    started, and it has ended once the next one starts or the bench is done.
    """

    def __init__(self, out):
        self.folder = Path(out) / "trim" / "spec" / "trim"
        self.since = time.monotonic()
        # decks of an earlier run in the same folder are older than this
        self.wall = time.time() - 1.0
        self.seen = []

    def line(self, text):
        print(f"[{time.monotonic() - self.since:6.0f} s] {text}", flush=True)

    def poll(self):
        if not self.folder.is_dir():
            return
        decks = sorted((path for path in self.folder.glob("*/*.sp") if path.stat().st_mtime >= self.wall),
                       key=lambda path: path.stat().st_mtime)
        for path in decks:
            if path.stem not in self.seen:
                if self.seen:
                    self.line(f"trim: ngspice run {self.seen[-1]} ended")
                self.seen.append(path.stem)
                self.line(f"trim: ngspice run {path.stem} started")

    def finish(self):
        self.poll()
        if self.seen:
            self.line(f"trim: ngspice run {self.seen[-1]} ended")


def run_all(out):
    progress = Progress(out)
    # both benches run side by side, one ngspice each
    runs = {}
    for bench in BENCHES:
        runs[bench] = start(bench, out)
        progress.line(f"{bench}: signoff sim started")
    results = {}
    while len(results) < len(runs):
        for bench, process in runs.items():
            if bench not in results and process.poll() is not None:
                stdout, stderr = process.communicate()
                if bench == "trim":
                    progress.finish()
                results[bench] = (stdout, stderr, process.returncode)
                state = "ended" if process.returncode == 0 else f"failed with exit code {process.returncode}"
                progress.line(f"{bench}: signoff sim {state}")
        progress.poll()
        if len(results) < len(runs):
            time.sleep(POLL_S)
    return {bench: figures(bench, *results[bench]) for bench in BENCHES}


# ------------------------------------------------------------------------------
# Readings
# ------------------------------------------------------------------------------

def resolution(trim, f_p):
    """Temperature step of one count at each end of the N range, in C."""
    return ", ".join(f"{decoder.resolution_c(trim, f_p, n):.2f} C per count at N = {n}" for n in N_RANGE)


def report(trim_values, conversion):
    missing = [name for name in TRIM_NAMES + ("temp_code_2", "vth_code_2", "f_p_khz", "f_v_khz") if name not in trim_values | conversion]
    if missing:
        raise SystemExit(f"missing figures: {', '.join(missing)}")
    trim = decoder.Trim(*(trim_values[name] for name in TRIM_NAMES))
    code_p, code_v = int(conversion["temp_code_2"]), int(conversion["vth_code_2"])
    temp_c, shift_mv = decoder.decode_codes(trim, code_p, code_v, N_READ)
    lines = [f"temp_code = {code_p}, vth_code = {code_v} at N = {N_READ}",
             f"from the codes: temperature = {temp_c:.1f} C, threshold shift = {shift_mv:+.1f} mV"
             f" ({resolution(trim, decoder.code_to_frequency(code_p, N_READ))})"]
    f_p, f_v = conversion["f_p_khz"] * 1e3, conversion["f_v_khz"] * 1e3
    temp_c, shift_mv = decoder.decode(trim, f_p, f_v)
    lines.append(f"from the periods of the same run: temperature = {temp_c:.2f} C, threshold shift = {shift_mv:+.2f} mV"
                 f" ({resolution(trim, f_p)})")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m mobilitysense.demo")
    parser.add_argument("--out", default=OUT, help=f"run folder (default {OUT})")
    options = parser.parse_args(argv)
    found = run_all(options.out)
    for line in report(found["trim"], found["conversion"]):
        print(line)
    return 0


if __name__ == "__main__":
    sys.exit(main())
