# ==============================================================================
# powerup_post.py  oscillator edges after a ramp with EN high
# ==============================================================================

import os
import sys
from pathlib import Path

from . import waveform

WINDOW_S = (500e-6, 600e-6)
NAMES = ["osc_p", "osc_v"]


def figures(signals, vdd):
    start, stop = WINDOW_S
    result = {}
    for name in NAMES:
        edges = waveform.crossings(*signals[name], vdd / 2)
        result[f"{name}_edges"] = waveform.count_between(edges, start, stop)
    result["edges_min"] = min(result[f"{name}_edges"] for name in NAMES)
    return result


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        vdd = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError) as error:
        print(f"power-up figures need SIGNOFF_DIR and SIGNOFF_VDD: {error}", file=sys.stderr)
        return 1
    try:
        signals = waveform.read_wrdata(folder / "powerup.txt", NAMES)
        if signals["osc_p"][0][-1] < WINDOW_S[1]:
            raise waveform.WaveformError(f"the record ends at {signals['osc_p'][0][-1] * 1e6:.1f} us, before the window closes")
        result = figures(signals, vdd)
    except waveform.WaveformError as error:
        print(f"power-up figures failed: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
