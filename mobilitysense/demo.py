# ==============================================================================
# demo.py  whole monitor at the typical corner
# ==============================================================================
"""Runs the conversion bench and the trim bench at tt, 27 C, and decodes the codes of the conversion."""

import re
import subprocess
import sys

from . import decoder

CONFIG = "signoff/mobilitysense.toml"
TRIM_NAMES = ("trim_gain", "trim_offset_k", "trim_vgs_low_v", "trim_vgs_high_v")


def start(bench):
    return subprocess.Popen(["signoff", "sim", CONFIG, bench, "--corner", "tt", "--at", "temp=27"],
                            stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True)


def figures(bench, process):
    stdout, stderr = process.communicate()
    print(stdout, end="")
    if process.returncode != 0:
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


def main():
    # both benches run side by side, one ngspice each
    runs = {bench: start(bench) for bench in ("trim", "conversion")}
    trim_values = figures("trim", runs["trim"])
    conversion = figures("conversion", runs["conversion"])
    missing = [name for name in TRIM_NAMES + ("temp_code_2", "vth_code_2", "f_p_khz", "f_v_khz") if name not in trim_values | conversion]
    if missing:
        raise SystemExit(f"missing figures: {', '.join(missing)}")
    trim = decoder.Trim(*(trim_values[name] for name in TRIM_NAMES))
    code_p, code_v = int(conversion["temp_code_2"]), int(conversion["vth_code_2"])
    temp_c, shift_mv = decoder.decode_codes(trim, code_p, code_v, 4)
    print(f"temp_code = {code_p}, vth_code = {code_v} at N = 4")
    print(f"from the codes: temperature = {temp_c:.1f} C, threshold shift = {shift_mv:+.1f} mV "
          f"(one count at N = 4 is about {100 / code_p:.1f} % of the PTAT code)")
    temp_c, shift_mv = decoder.decode(trim, conversion["f_p_khz"] * 1e3, conversion["f_v_khz"] * 1e3)
    print(f"from the periods of the same run: temperature = {temp_c:.2f} C, threshold shift = {shift_mv:+.2f} mV")
    return 0


if __name__ == "__main__":
    sys.exit(main())
