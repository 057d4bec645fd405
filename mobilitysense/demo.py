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


def simulate(bench):
    done = subprocess.run(["signoff", "sim", CONFIG, bench, "--corner", "tt", "--at", "temp=27"],
                          capture_output=True, text=True)
    print(done.stdout, end="")
    if done.returncode != 0:
        print(done.stderr, end="", file=sys.stderr)
        raise SystemExit(f"signoff sim {bench} failed")
    found = re.search(rf"(?m)^{bench} tt[^:]*: (.*)$", done.stdout)
    if not found:
        raise SystemExit(f"signoff sim {bench} printed no figures")
    values = {}
    for item in found[1].split(", "):
        name, _, value = item.partition("=")
        try:
            values[name.strip()] = float(value)
        except ValueError:
            raise SystemExit(f"unreadable figure {item!r} from {bench}") from None
    return values


def main():
    trim_values = simulate("trim")
    conversion = simulate("conversion")
    missing = [name for name in TRIM_NAMES + ("temp_code_2", "vth_code_2") if name not in trim_values | conversion]
    if missing:
        raise SystemExit(f"missing figures: {', '.join(missing)}")
    trim = decoder.Trim(*(trim_values[name] for name in TRIM_NAMES))
    code_p, code_v = int(conversion["temp_code_2"]), int(conversion["vth_code_2"])
    temp_c, shift_mv = decoder.decode_codes(trim, code_p, code_v, 4)
    print(f"temp_code = {code_p}, vth_code = {code_v} at N = 4")
    print(f"temperature = {temp_c:.1f} C, threshold shift = {shift_mv:+.1f} mV "
          f"(one count at N = 4 is about {100 / code_p:.1f} % of the PTAT code)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
