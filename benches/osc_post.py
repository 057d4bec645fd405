# ==============================================================================
# osc_post.py  period check of the oscillator bench
# ==============================================================================

import argparse
import sys

from . import waveform

WINDOW_S = (80e-6, 380e-6)
NAMES = ["out_p", "out_v"]


def figures(signals, vdd, window=WINDOW_S):
    start, stop = window
    result = {}
    for name in signals:
        time, value = signals[name]
        if time[-1] < stop:
            raise waveform.WaveformError(f"the record ends at {time[-1] * 1e6:.1f} us, before the window closes")
        edges = waveform.crossings(time, value, vdd / 2)
        waveform.check_periods(edges, start, stop)
        result[f"{name}_periods_checked"] = waveform.count_between(edges, start, stop) - 1
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m benches.osc_post")
    parser.add_argument("--names", nargs="+", default=NAMES)
    parser.add_argument("--window", nargs=2, type=float, default=WINDOW_S)
    options = parser.parse_args(argv)
    return waveform.post("oscillator", "osc.txt", options.names,
                         lambda signals, vdd: figures(signals, vdd, options.window))


if __name__ == "__main__":
    sys.exit(main())
