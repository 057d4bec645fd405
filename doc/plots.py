# ==============================================================================
# plots.py  datasheet curves from recorded runs
# ==============================================================================
"""python3 doc/plots.py [RUN]

RUN is a sign-off run folder of the monitor (default build/signoff/mobilitysense). The model's curves come
from doc/records/, written by make model-records.
"""

import csv
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches import waveform  # noqa: E402

DOC = ROOT / "doc"
RECORDS = DOC / "records"
CORNERS = ("tt", "ss_cold", "ff_hot")
SUPPLIES = (1.62, 1.8, 1.98)
SHIFTS_MV = (-40.0, 40.0)
COLOURS = {"tt": "tab:blue", "ss_cold": "tab:green", "ff_hot": "tab:red"}
SIZE = (6.4, 4.0)
DPI = 90


class PlotError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Inputs
# ------------------------------------------------------------------------------

def model_errors():
    """{(corner, vdd): ([temp], [error])} from the model records."""
    path = RECORDS / "model_errors.csv"
    curves = {}
    try:
        lines = [line for line in path.read_text().splitlines() if not line.startswith("#")]
    except OSError as error:
        raise PlotError(f"no model records: {error}") from None
    for row in csv.DictReader(lines):
        temps, errors = curves.setdefault((row["corner"], float(row["vdd"])), ([], []))
        temps.append(float(row["temp_c"]))
        errors.append(float(row["error_c"]))
    return curves


def trim_runs(run):
    """{(corner, temp): {"temp_error_c": [per supply], "vth_error_mv": [per shift]}} from the trim bench's logs."""
    found = {}
    for log in sorted((run / "spec" / "trim").glob("*_temp_*/command.log")):
        match = re.fullmatch(r"(\w+?)_temp_([\d.]+)", log.parent.name)
        if not match:
            continue
        text = log.read_text()
        values = {name: [float(value) for value in re.findall(rf"(?m)^{name} = (\S+)$", text)]
                  for name in ("temp_error_c", "vth_error_mv")}
        if len(values["temp_error_c"]) != len(SUPPLIES) or len(values["vth_error_mv"]) != len(SHIFTS_MV):
            raise PlotError(f"{log} does not hold a reading for every supply and shift")
        found[(match[1], float(match[2]))] = values
    if not found:
        raise PlotError(f"no trim runs under {run}")
    return found


# ------------------------------------------------------------------------------
# Curves
# ------------------------------------------------------------------------------

def plot_temperature_error(curves, trims):
    figure, axes = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        if (corner, 1.8) in curves:
            axes.plot(*curves[(corner, 1.8)], color=COLOURS[corner], label=f"{corner} model, 1.8 V")
        points = sorted((temp, values["temp_error_c"][1]) for (name, temp), values in trims.items() if name == corner)
        if points:
            axes.plot(*zip(*points), "o", color=COLOURS[corner], label=f"{corner} transistors")
    axes.axhline(2.5, color="grey", linestyle=":")
    axes.axhline(-2.5, color="grey", linestyle=":")
    axes.set_xlabel("temperature (C)")
    axes.set_ylabel("error after two-point trim (C)")
    axes.set_ylim(-3.0, 3.0)
    axes.legend(fontsize=7, ncol=2)
    axes.grid(alpha=0.3)
    save(figure, "curve_temperature_error.png")


def plot_supply_shift(curves, trims):
    figure, axes = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        if all((corner, vdd) in curves for vdd in SUPPLIES):
            temps = curves[(corner, 1.8)][0]
            low, high = curves[(corner, 1.62)][1], curves[(corner, 1.98)][1]
            axes.plot(temps, [b - a for a, b in zip(low, high)], color=COLOURS[corner], label=f"{corner} model")
        points = sorted((temp, values["temp_error_c"][2] - values["temp_error_c"][0])
                        for (name, temp), values in trims.items() if name == corner)
        if points:
            axes.plot(*zip(*points), "o", color=COLOURS[corner], label=f"{corner} transistors")
    axes.set_xlabel("temperature (C)")
    axes.set_ylabel("reading at 1.98 V less 1.62 V (C)")
    axes.legend(fontsize=7, ncol=2)
    axes.grid(alpha=0.3)
    save(figure, "curve_supply_shift.png")


def plot_threshold(trims):
    figure, axes = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        for index, (shift, marker) in enumerate(zip(SHIFTS_MV, ("v", "^"))):
            points = sorted((temp, values["vth_error_mv"][index]) for (name, temp), values in trims.items()
                            if name == corner)
            if points:
                axes.plot(*zip(*points), marker + "-", color=COLOURS[corner], label=f"{corner}, {shift:+.0f} mV")
    axes.axhline(10.0, color="grey", linestyle=":")
    axes.axhline(-10.0, color="grey", linestyle=":")
    axes.set_xlabel("temperature (C)")
    axes.set_ylabel("shift read less the DC reference's shift (mV)")
    axes.set_ylim(-12.0, 12.0)
    axes.legend(fontsize=7, ncol=3)
    axes.grid(alpha=0.3)
    save(figure, "curve_threshold.png")


def plot_startup(run):
    startup = run / "spec" / "startup" / "tt_temp_0" / "startup.txt"
    conversion = run / "spec" / "conversion" / "tt" / "conversion.txt"
    references = waveform.read_wrdata(startup, ["ip", "iv", "vdda"])
    codes = waveform.read_wrdata(conversion, ["osc_p", "osc_v", "done", "en", "temp_code", "vth_code", "i_vsup"])
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(SIZE[0], SIZE[1] * 1.5), sharex=False)
    for name, label in (("ip", "I_P"), ("iv", "I_V")):
        time, value = references[name]
        top.plot(time * 1e6, value * 1e9, label=label)
    time, supply = references["vdda"]
    twin = top.twinx()
    twin.plot(time * 1e6, supply, color="grey", linestyle=":", label="VDDA")
    twin.set_ylabel("VDDA (V)")
    top.set_xlim(0.0, 300.0)
    top.set_ylim(0.0, 60.0)
    top.set_xlabel("time (us), tt, 0 C")
    top.set_ylabel("reference current (nA)")
    top.legend(fontsize=7, loc="lower right")
    top.grid(alpha=0.3)
    for name, label in (("temp_code", "temp_code"), ("vth_code", "vth_code")):
        time, value = codes[name]
        bottom.plot(time * 1e3, value, label=label)
    time, done = codes["done"]
    bottom.plot(time * 1e3, done / max(done.max(), 1e-9) * 10.0, color="grey", linewidth=0.8, label="done")
    bottom.set_xlabel("time (ms), tt, 27 C, N = 4")
    bottom.set_ylabel("code")
    bottom.legend(fontsize=7)
    bottom.grid(alpha=0.3)
    figure.tight_layout()
    save(figure, "curve_startup.png")


def save(figure, name):
    figure.tight_layout()
    figure.savefig(DOC / name, dpi=DPI)
    plt.close(figure)
    print(f"wrote doc/{name}")


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    run = Path(argv[0]) if argv else ROOT / "build" / "signoff" / "mobilitysense"
    try:
        curves = model_errors()
        trims = trim_runs(run)
        plot_temperature_error(curves, trims)
        plot_supply_shift(curves, trims)
        plot_threshold(trims)
        plot_startup(run)
    except (PlotError, waveform.WaveformError) as error:
        print(f"plots failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
