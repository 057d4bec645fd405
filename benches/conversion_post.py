# ==============================================================================
# conversion_post.py  figures of the whole-circuit conversion run
# ==============================================================================
"""Reads the conversion bench's record and prints its figures.

Each code is compared with the count that the oscillator's own periods predict over its window, which closes
CAPTURE_CYCLES clock periods before done. The first codes are compared with the final frequency, taken from
the last periods before the oscillators are disabled, so that only one quantization enters.
"""

import sys

import numpy as np

from mobilitysense import decoder

from . import waveform

N = 4
CAPTURE_CYCLES = 3
FINAL_CYCLES = 20
IDLE_SETTLE_S = 50e-6
NAMES = ["osc_p", "osc_v", "done", "en", "temp_code", "vth_code", "i_vsup"]


def figures(signals, vdd, n=N):
    t_clk = 1.0 / decoder.CLOCK_HZ
    window = 2 ** n * t_clk
    per_count = decoder.periods_per_count(n)
    half = vdd / 2

    dones = waveform.crossings(*signals["done"], half)
    if dones.size < 2:
        raise waveform.WaveformError(f"{dones.size} done pulses, two needed")
    en_falls = waveform.crossings(*signals["en"], half, rising=False)
    en_falls = en_falls[en_falls > dones[1]]
    if en_falls.size < 1:
        raise waveform.WaveformError("en never falls after the second done")

    edges = {name: waveform.crossings(*signals[name], half) for name in ("osc_p", "osc_v")}
    codes = {"osc_p": "temp_code", "osc_v": "vth_code"}
    result = {"first_done_ms": dones[0] * 1e3}

    errors, first_errors = [], []
    for name, code_name in codes.items():
        time, value = signals[code_name]
        final = waveform.frequency(edges[name], FINAL_CYCLES, before=en_falls[0])
        for index, done in enumerate(dones[:2]):
            code = int(round(float(np.interp(done + 1e-6, time, value))))
            close = done - CAPTURE_CYCLES * t_clk
            expected = waveform.expected_count(edges[name], close - window, close, per_count)
            errors.append(abs(code - expected))
            result[f"{code_name}_{index + 1}"] = code
            result[f"{code_name}_{index + 1}_expected"] = expected
            if index == 0:
                ideal = final * window / per_count
                first_errors.append(abs(code - ideal) / ideal * 100.0)
        result[f"f_{name[-1]}_khz"] = final / 1e3

    result["code_error_counts"] = max(errors)
    result["first_code_error_pct"] = max(first_errors)

    time, current = signals["i_vsup"]
    result["iavg_ua"] = -waveform.average(time, current, dones[0], dones[1]) * 1e6
    idle_start = en_falls[0] + IDLE_SETTLE_S
    result["idle_ua"] = -waveform.average(time, current, idle_start, time[-1]) * 1e6
    return result


def main():
    return waveform.post("conversion", "conversion.txt", NAMES, figures)


if __name__ == "__main__":
    sys.exit(main())
