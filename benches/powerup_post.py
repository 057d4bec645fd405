# ==============================================================================
# powerup_post.py  oscillator edges after a ramp with EN high
# ==============================================================================

import sys

from . import waveform

WINDOW_S = (500e-6, 600e-6)
NAMES = ["osc_p", "osc_v"]


def figures(signals, vdd):
    start, stop = WINDOW_S
    if signals["osc_p"][0][-1] < stop:
        raise waveform.WaveformError(f"the record ends at {signals['osc_p'][0][-1] * 1e6:.1f} us, before the window closes")
    result = {}
    for name in NAMES:
        edges = waveform.crossings(*signals[name], vdd / 2)
        result[f"{name}_edges"] = waveform.count_between(edges, start, stop)
    result["edges_min"] = min(result[f"{name}_edges"] for name in NAMES)
    return result


def main():
    return waveform.post("power-up", "powerup.txt", NAMES, figures)


if __name__ == "__main__":
    sys.exit(main())
