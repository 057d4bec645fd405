# ==============================================================================
# osc_post.py  period check of the oscillator bench
# ==============================================================================

import os
import sys
from pathlib import Path

from . import waveform

WINDOW_S = (80e-6, 380e-6)
NAMES = ["out_p", "out_v"]


def figures(signals, vdd):
    start, stop = WINDOW_S
    result = {}
    for name in NAMES:
        time, value = signals[name]
        if time[-1] < stop:
            raise waveform.WaveformError(f"the record ends at {time[-1] * 1e6:.1f} us, before the window closes")
        edges = waveform.crossings(time, value, vdd / 2)
        waveform.check_periods(edges, start, stop)
        result[f"{name}_periods_checked"] = waveform.count_between(edges, start, stop) - 1
    return result


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        vdd = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError) as error:
        print(f"oscillator figures need SIGNOFF_DIR and SIGNOFF_VDD: {error}", file=sys.stderr)
        return 1
    try:
        result = figures(waveform.read_wrdata(folder / "osc.txt", NAMES), vdd)
    except waveform.WaveformError as error:
        print(f"oscillator figures failed: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
