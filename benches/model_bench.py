# ==============================================================================
# model_bench.py  model against transistors, noise estimate, records
# ==============================================================================
"""Command bench of the model at one corner and temperature.

The block runs (references, mirror bank, comparator trip and delay) at 10 and 60 C and at the bench's
temperature give the model's parameters. The transistor runs are the trim pair and one read at the bench's
temperature. A noise run gives the spectra of both ramp currents and both comparators. All of them run side by
side. With --record the bench runs blocks from 0 to 70 C instead of transistors, and writes the block figures
and the model's trimmed error in 1 C steps to the run folder.
"""

import math
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from mobilitysense import decoder, model, resistor

from . import command, mismatch, netlist, trim_bench, waveform
from .command import BenchError

# Temperatures
RECORD_TEMPS_C = (0.0, 10.0, 20.0, 30.0, 40.0, 50.0, 60.0, 70.0)
CURVE_TEMPS_C = tuple(float(temp) for temp in range(0, 71))
N_VALUES = tuple(range(decoder.N_MIN, decoder.N_MAX + 1))

# Noise run. The ramp is held through a noiseless resistor, so that only the
# circuit's own noise reaches it, and the body of res_xhigh_po is silent in
# .noise, so every unit is replaced by a plain resistor of the card's value.
CLAMP_OHM = 10e3
RAMP_SWEEP = "dec 20 1 1e6"
TRIP_SWEEP = "dec 20 1 1e8"
TRIP_NODE = "x"
RESISTOR_MODEL = re.compile(r"^sky130_fd_pr__res_xhigh_po(?:_(\d+)p(\d+))?$")
BOLTZMANN = 1.380649e-23

ROOT = Path(__file__).resolve().parent.parent
TOP = ROOT / "cells" / "mobilitysense.spice"

CHANNELS = mismatch.CHANNELS


# ------------------------------------------------------------------------------
# Noise deck
# ------------------------------------------------------------------------------

def linear_resistors(cells_text, temp_c, res):
    """The netlist with every res_xhigh_po unit replaced by a plain resistor of its card value; (text, count)."""
    lines, count = [], 0
    for line in netlist.logical_lines(cells_text):
        words = line.split()
        plain = [word for word in words if "=" not in word]
        match = RESISTOR_MODEL.match(plain[-1]) if words[0].startswith("x") and len(plain) >= 4 else None
        if not match:
            lines.append(line)
            continue
        sizes = dict(word.split("=", 1) for word in words if "=" in word)
        try:
            width = float(f"{match[1]}.{match[2]}") if match[1] else float(sizes["w"])
            length = float(sizes["l"])
            mult = float(sizes.get("mult", sizes.get("m", "1")))
        except (KeyError, ValueError):
            raise netlist.NetlistError(f"res_xhigh_po unit without a plain size: {line!r}") from None
        value = resistor.unit_resistance(temp_c, res, width, length) / mult
        lines.append(f"r{words[0]} {plain[1]} {plain[2]} {value:.6g}")
        count += 1
    if not count:
        raise netlist.NetlistError("the netlist holds no res_xhigh_po unit")
    return "\n".join(lines) + "\n", count


def noise_top(vdd, loads):
    """The block bench's top level with the ramps held through noiseless resistors and AC on the clamps."""
    lines = []
    for line in mismatch.bench_lines(vdd, loads):
        words = line.split()
        if words and words[0] in ("xsw_ramp_p", "xsw_ramp_v"):
            channel = words[0][-1]
            lines.append(f"rclamp_{channel}   ramp_{channel}     clamp_{channel}    {CLAMP_OHM:g} noisy=0")
        elif words and words[0] in ("vclamp_p", "vclamp_v"):
            lines.append(line + " ac 1")
        else:
            lines.append(line)
    return lines


def noise_deck(header, cells, setup, temp_c, res, vdd):
    wide = {channel: (model.VREF_V - mismatch.WIDE_SPAN_V, model.VREF_V + mismatch.WIDE_SPAN_V) for channel in CHANNELS}
    lines = [
        *mismatch.head_lines(f"* noise run at {temp_c:g} C, {vdd:g} V", header, cells, setup, temp_c, res, vdd,
                             noise_top(vdd, setup.loads), wide, mismatch.WIDE_STEPS),
        "",
        "* ramp currents at the ramp's mean voltage",
        *mismatch.mean_lines(setup, vdd),
    ]
    for channel in CHANNELS:
        lines += [f"let copy = i(vam_ramp_{channel})", f'echo "ramp_{channel}_a = $&copy"']
    for channel in CHANNELS:
        lines += [f"noise v(ramp_{channel}) vclamp_{channel} {RAMP_SWEEP}",
                  "setplot previous",
                  f"wrdata ramp_noise_{channel}.txt onoise_spectrum"]
    lines += ["", "* comparators at their trips"]
    for channel in CHANNELS:
        lines += [f"let trip = ($low_{channel} + $high_{channel}) / 2", f'set trip_{channel} = "$&trip"']
    lines += [*mismatch.clamp_lines("trip"), *mismatch.solve_lines(vdd, "op", mismatch.nudged("trip"), setup.rails),
              *mismatch.check_lines(setup)]
    for channel in CHANNELS:
        lines += [f"let level = v(ramp_{channel})", f'echo "trip_{channel}_v = $&level"',
                  f"let level = i(vam_out_{channel})", f'echo "trip_out_{channel}_a = $&level"']
    for channel in CHANNELS:
        lines += [f"noise v(xosc_{channel}.{TRIP_NODE}) vclamp_{channel} {TRIP_SWEEP}",
                  "setplot previous",
                  f"wrdata trip_noise_{channel}.txt onoise_spectrum inoise_spectrum"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


NOISE_PRINTED = tuple(f"{name}_{channel}_{unit}" for channel in CHANNELS
                      for name, unit in (("ramp", "a"), ("trip", "v"), ("trip_out", "a")))


def noise_values(text):
    values = {}
    for line in text.split("\n"):
        name, equals, number = line.partition(" = ")
        if equals and name.strip() in NOISE_PRINTED:
            try:
                values[name.strip()] = float(number)
            except ValueError:
                raise BenchError(f"unreadable value in {line.strip()!r}") from None
    missing = set(NOISE_PRINTED) - set(values)
    if missing:
        raise BenchError(f"the noise run printed no {', '.join(sorted(missing))}")
    return values


def trip_noise(frequencies, output, input_referred):
    """rms trip noise in V: the output noise integrated over the sweep, over the gain at its lowest frequency."""
    if not input_referred[0] > 0.0:
        raise BenchError("the comparator's input-referred noise is not positive")
    gain = output[0] / input_referred[0]
    return math.sqrt(model.integrate(list(frequencies), [value * value for value in output])) / gain, gain


def run_noise(folder, header, cells_text, setup, temp_c, res, vdd):
    label = f"noise_{temp_c:g}c_{vdd:g}v"
    linear, count = linear_resistors(cells_text, temp_c, res)
    cells = folder / f"{label}_cells.spice"
    cells.write_text(f"* netlist with plain resistors of the card's value, written by the model bench\n{linear}")
    path = folder / f"{label}.sp"
    path.write_text(noise_deck(header, cells.name, setup, temp_c, res, vdd))
    files = {name: folder / f"{name}_noise_{channel}.txt" for name in ("ramp", "trip") for channel in CHANNELS}
    for file in files.values():
        file.unlink(missing_ok=True)
    returncode, text, notes, log = command.simulate(path, folder)
    command.check_log(label, returncode, text, notes, log, allowed=mismatch.OVERFLOW)
    _, checks, _, _ = mismatch.printed(text)
    mismatch.check_rejections(label, mismatch.rejections(label, text), log)
    mismatch.check_operating_points(label, checks, vdd, mismatch.WIDE_STEPS + 2)
    command.rail_excess(label, text, mismatch.WIDE_STEPS + 2, log)
    values = noise_values(text)
    noise = {}
    for channel in CHANNELS:
        ramp = waveform.read_wrdata(folder / f"ramp_noise_{channel}.txt", ["onoise"])
        frequencies, density = ramp["onoise"]
        psd = [(value / CLAMP_OHM) ** 2 for value in density]
        trip = waveform.read_wrdata(folder / f"trip_noise_{channel}.txt", ["onoise", "inoise"])
        rms, gain = trip_noise(trip["onoise"][0], trip["onoise"][1], trip["inoise"][1])
        noise[channel] = (tuple(frequencies), tuple(psd), values[f"ramp_{channel}_a"], rms, gain,
                          values[f"trip_{channel}_v"], values[f"trip_out_{channel}_a"])
    print(f"{label}: {count} res_xhigh_po units simulated as plain resistors of the card's value")
    return noise


def resistor_noise_share(folder, header, temp_c, res):
    """Noise of one kit unit in .noise against its 4kTR, which shows whether its body makes noise."""
    label = f"unit_noise_{temp_c:g}c"
    path = folder / f"{label}.sp"
    path.write_text("\n".join([
        f"* res_xhigh_po unit noise at {temp_c:g} C",
        f'.include "{header}"',
        f".temp {temp_c}",
        resistor.restore_line(temp_c, res),
        f"xunit      unit   0 0    sky130_fd_pr__res_xhigh_po w={resistor.UNIT_W_UM} l={resistor.UNIT_L_UM}",
        "iunit      0      unit   dc 10n ac 1",
        ".control",
        "noise v(unit) iunit dec 1 100 1e3",
        "setplot previous",
        "let density = onoise_spectrum[0]",
        'echo "unit_noise = $&density"',
        ".endc",
        ".end",
    ]) + "\n")
    returncode, text, notes, log = command.simulate(path, folder)
    command.check_log(label, returncode, text, notes, log)
    found = re.findall(r"(?m)^unit_noise = (\S+)$", text)
    if len(found) != 1:
        raise BenchError(f"{label} printed no unit_noise; see {log}")
    thermal = math.sqrt(4.0 * BOLTZMANN * (temp_c + decoder.KELVIN) * resistor.unit_resistance(temp_c, res))
    return float(found[0]) / thermal


# ------------------------------------------------------------------------------
# Runs side by side
# ------------------------------------------------------------------------------

def block_run(folder, header, cells, setup, temp_c, res, vdd):
    wide = {channel: (model.VREF_V - mismatch.WIDE_SPAN_V, model.VREF_V + mismatch.WIDE_SPAN_V) for channel in CHANNELS}
    label = f"blocks_{temp_c:g}c_{vdd:g}v"
    return mismatch.run(label, folder, header, cells, setup, temp_c, res, vdd, wide, mismatch.WIDE_STEPS)


def transistor_run(folder, header, cells, setup, label, temp_c, res):
    scale = min(1.0, (temp_c + decoder.KELVIN) / (decoder.TRIM_LOW_C + decoder.KELVIN))
    frequencies = (trim_bench.SLOWEST_HZ * scale, trim_bench.FASTEST_HZ)
    f_p, f_v, _, _ = trim_bench.run(label, folder, header, cells, setup, temp_c, res, trim_bench.TRIM_VDD, 0.0,
                                    frequencies, trim_bench.FINE)
    return f_p, f_v


def side_by_side(jobs):
    """Run {name: (function, args)} in parallel threads, each holding one ngspice process; {name: result}."""
    with ThreadPoolExecutor(max_workers=len(jobs)) as pool:
        futures = {name: pool.submit(function, *args) for name, (function, args) in jobs.items()}
        return {name: future.result() for name, future in futures.items()}


# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------

def report_noise(noise, monitor, temp_c):
    """Period jitter and code noise of both channels, and the temperature noise and resolution at each N."""
    trim_values = monitor.trim()
    f_p, f_v = monitor.frequencies(temp_c)
    estimates = {}
    for channel, frequency in zip(CHANNELS, (f_p, f_v)):
        frequencies, psd, current, rms, gain, trip, trip_out = noise[channel]
        estimates[channel] = model.Noise(frequencies, psd, current, rms, trip, frequency)
        print(f"noise {channel.upper()}: ramp current {current * 1e9:.3f} nA,"
              f" {math.sqrt(psd[0]) * 1e15:.1f} fA/rtHz at {frequencies[0]:g} Hz and"
              f" {math.sqrt(psd[-1]) * 1e15:.1f} fA/rtHz at {frequencies[-1]:g} Hz;"
              f" comparator {rms * 1e6:.1f} uV rms at its input, gain {gain:.3g}, output stage at {trip_out * 1e9:.3g} nA")
        print(f"trip_noise_{channel}_uv = {rms * 1e6:.4f}")
        print(f"period_jitter_{channel}_ppm = {estimates[channel].period_jitter() * 1e6:.4f}")
    for n in N_VALUES:
        counts = estimates["p"].code_noise(n)
        resolution = decoder.resolution_c(trim_values, f_p, n)
        print(f"code_noise_p_n{n} = {counts:.5f}")
        print(f"code_noise_v_n{n} = {estimates['v'].code_noise(n):.5f}")
        print(f"resolution_c_n{n} = {resolution:.5f}")
        print(f"temp_noise_c_n{n} = {counts * resolution:.5f}")
    return estimates


def write_record(folder, corner, res, vdd, runs):
    rows = [",".join(model.RECORD_FIELDS)]
    for one in runs:
        blocks = model.Blocks.from_point(one.point)
        rows.append(",".join([corner, res, f"{one.vdd:g}", f"{blocks.temp_c:g}",
                              *(f"{getattr(blocks, name):.9g}" for name in model.RECORD_FIELDS[4:])]))
    (folder / "block_figures.csv").write_text("\n".join(rows) + "\n")


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    record = "--record" in argv
    header, cells, folder, res, temp_c = command.inputs("model bench", "TEMP")
    vdd = command.number("model bench", "VDD")
    corner = os.environ.get("SIGNOFF_CORNER", "unnamed")

    try:
        cells_text, top_text = Path(cells).read_text(), TOP.read_text()
        blocks_setup = mismatch.prepare(cells_text, top_text)
        transistor_setup = trim_bench.prepare(cells_text, top_text)
    except (OSError, netlist.NetlistError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        return 1
    for note in blocks_setup.notes + transistor_setup.notes:
        print(note)

    trims = [(decoder.TRIM_LOW_C, trim_bench.TRIM_VDD), (decoder.TRIM_HIGH_C, trim_bench.TRIM_VDD)]
    reads = [(temp, vdd) for temp in RECORD_TEMPS_C] if record else [(temp_c, vdd)]
    jobs = {("blocks", temp, supply): (block_run, (folder, header, cells, blocks_setup, temp, res, supply))
            for temp, supply in dict.fromkeys(trims + reads)}
    jobs["noise"] = (run_noise, (folder, header, cells_text, blocks_setup, temp_c, res, vdd))
    jobs["unit"] = (resistor_noise_share, (folder, header, temp_c, res))
    if not record:
        for label, temp in (("trim_10c", decoder.TRIM_LOW_C), ("trim_60c", decoder.TRIM_HIGH_C), ("read", temp_c)):
            jobs[label] = (transistor_run, (folder, header, cells, transistor_setup, label, temp, res))
    print(f"note: {len(jobs)} runs side by side at {corner}: block runs at"
          f" {', '.join(f'{temp:g} C {supply:g} V' for _, temp, supply in (key for key in jobs if key[0] == 'blocks'))}"
          f"{'' if record else ', the transistor trim pair and a read'}, a noise run and a unit-resistor noise run")

    try:
        done = side_by_side(jobs)
        blocks = {key[1:]: value for key, value in done.items() if key[0] == "blocks"}
        trim_monitor = model.Monitor([model.Blocks.from_point(blocks[key].point) for key in trims], res)
        monitor = model.Monitor([model.Blocks.from_point(blocks[key].point) for key in dict.fromkeys(trims + reads)
                                 if key[1] == vdd], res)
        trim_values = trim_monitor.trim()

        print(f"unit_noise_share = {done['unit']:.5f}")
        if done["unit"] < 0.5:
            print(f"note: the kit's res_xhigh_po unit makes {done['unit'] * 100:.1f}% of its 4kTR noise in .noise,"
                  " so the noise run uses plain resistors of the card's value")
        report_noise(done["noise"], monitor, temp_c)

        for key, one in sorted(blocks.items()):
            f_p, f_v = one.point.p.frequency(), one.point.v.frequency()
            print(f"blocks at {key[0]:g} C, {key[1]:g} V: f_P {f_p / 1e3:.4f} kHz, f_V {f_v / 1e3:.4f} kHz")

        if record:
            write_record(folder, corner, res, vdd, [blocks[key] for key in dict.fromkeys(trims + reads)])
            errors = monitor.errors(CURVE_TEMPS_C, trim_values)
            (folder / "model_errors.csv").write_text(
                "temp_c,error_c\n" + "".join(f"{temp:g},{error:.5f}\n" for temp, error in errors.items()))
            print(f"model_error_max_c = {model.signed_worst(errors):.4f}")
            for n in (decoder.N_MIN, decoder.N_MAX):
                coded = monitor.errors(CURVE_TEMPS_C, trim_values, n)
                print(f"model_error_max_c_n{n} = {model.signed_worst(coded):.4f}")
            return 0

        low, high, read = done["trim_10c"], done["trim_60c"], done["read"]
        transistor_trim = decoder.trim(low, high)
        transistor_c = decoder.temperature(transistor_trim, read[0])
        model_c = monitor.reading(temp_c, trim_values)
        for label, (f_p, f_v) in (("10c", low), ("60c", high), (f"{temp_c:g}c", read)):
            at = {"10c": decoder.TRIM_LOW_C, "60c": decoder.TRIM_HIGH_C}.get(label, temp_c)
            model_p, model_v = (trim_monitor if label in ("10c", "60c") else monitor).frequencies(at)
            print(f"f_p_gap_pct_{label} = {(model_p / f_p - 1.0) * 100:.4f}")
            print(f"f_v_gap_pct_{label} = {(model_v / f_v - 1.0) * 100:.4f}")
        print(f"transistor_c = {transistor_c:.4f}")
        print(f"model_c = {model_c:.4f}")
        for n in (decoder.N_MIN, decoder.N_MAX):
            print(f"model_c_n{n} = {monitor.reading(temp_c, trim_values, n):.4f}")
        print(f"agreement_signed_c = {model_c - transistor_c:.4f}")
        print(f"agreement_c = {abs(model_c - transistor_c):.4f}")
    except (BenchError, model.ModelError, decoder.DecodeError, waveform.WaveformError, netlist.NetlistError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
