# ==============================================================================
# osc_trip.py  comparator trip against VREF at +-40 mV thresholds
# ==============================================================================
"""Command bench: the ramp voltage at which the oscillator's comparator trips, less VREF.

Both oscillators are fed from the mirror bank at 25 nA a channel, as in the monitor. Their ramp pins are held
by one source and their outputs by 0 V sources, and the trip is the ramp voltage at which the output pull-up
sources TRIP_A into its clamp. A coarse sweep finds it, a fine sweep around it is written out, and the trip is
read from the fine sweep here. The run is repeated with every NMOS of the netlist at +40 and -40 mV.
"""

import math
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import command, netlist, rails, waveform
from .command import BenchError

VREF_V = 0.5
CHANNEL_A = 25e-9
SHIFTS_V = (0.0, 0.040, -0.040)
SHIFT_TOLERANCE_V = 1e-6
CELLS = ("mirror_bank", "relax_osc")
CHANNELS = ("p", "v")

# The pull-up's current rises from pA to uA within a fraction of a mV at the
# trip, so the level chosen hardly moves it.
TRIP_A = 1e-7

# Sweeps. The fine sweep spans the coarse trips of both channels with a margin
# of a few coarse steps.
COARSE_FROM_V = 0.30
COARSE_TO_V = 0.70
COARSE_STEP_V = 2e-3
FINE_MARGIN_V = 4e-3
FINE_STEP_V = 20e-6
RELTOL = 1e-5

FIGURE = "trip_offset_mv"


# Inner nodes of the P oscillator printed at its coarse trip, where the netlist
# has them, with the saturation margin of each of its transistors.
PROBED = "xosc_p"
NODES = ("x", "xa", "tail", "nbc", "y")
MOS_MODELS = ("sky130_fd_pr__nfet_01v8", "sky130_fd_pr__nfet_01v8_lvt",
              "sky130_fd_pr__pfet_01v8", "sky130_fd_pr__pfet_01v8_lvt")


@dataclass(frozen=True)
class Setup:
    nmos: list
    nodes: list
    mos: list
    notes: list


# ------------------------------------------------------------------------------
# Netlist
# ------------------------------------------------------------------------------

def bench_lines(vdd):
    """The bench's own top level: the bank and both oscillators, ramps and outputs held."""
    return [
        "* supply, reference and enable",
        f"vsup      vdda     0      {vdd}",
        f"vref_src  vref_src 0      {VREF_V}",
        "rref      vref_src vref   10k",
        f"ven       en_src   0      {vdd}",
        "ren       en_src   en     10k",
        "",
        "* channel currents",
        f"ibp       ibp      0      {CHANNEL_A}",
        f"ibv       ibv      0      {CHANNEL_A}",
        "",
        "* bank and oscillators",
        "xbank     vdda 0 ibp ibv en ramp cmp_p ramp cmp_v mirror_bank",
        "xosc_p    vdda 0 vref en ramp cmp_p out_p relax_osc",
        "xosc_v    vdda 0 vref en ramp cmp_v out_v relax_osc",
        "",
        "* ramp and output clamps",
        f"vramp     ramp     0      {VREF_V}",
        "vout_p    out_p    0      0",
        "vout_v    out_v    0      0",
    ]


def prepare(cells_text, vdd=1.8):
    """The NMOS to shift, from the netlist given, counted twice."""
    text = "\n".join([cells_text, *bench_lines(vdd)])
    circuits = netlist.circuits(text)
    for name in CELLS:
        if name not in circuits:
            raise netlist.NetlistError(f"the netlist defines no {name}")
    if rails.resistor_nodes(text):
        raise netlist.NetlistError(f"the netlist holds {rails.RESISTOR}, whose nodes this bench does not check against the rails")
    nmos = netlist.device_paths(text)
    count = netlist.device_count(text)
    if len(nmos) != count:
        raise netlist.NetlistError(f"{len(nmos)} NMOS found by the hierarchy walk, but the netlist holds {count}")
    if not any(path.startswith(f"m.{PROBED}.") for path in nmos):
        raise netlist.NetlistError("no NMOS found in the oscillator")
    hierarchy = netlist.Hierarchy(text)
    nodes, notes = [], []
    for node in NODES:
        name = hierarchy.node(f"{PROBED}.{node}")
        if name is None:
            notes.append(f"note: no net {node.upper()} in the oscillator, so it is not printed")
        else:
            nodes.append((node, name))
    mos = [(path.split(".")[-2], path) for path in netlist.device_paths(text, MOS_MODELS)
           if path.startswith(f"m.{PROBED}.")]
    return Setup(nmos, nodes, mos, notes)


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

def shift_lines(setup, shift):
    """Alters every NMOS to its evaluated delvto plus shift, and prints the largest error of the result."""
    lines = []
    for index, path in enumerate(setup.nmos):
        lines += [f"let d{index} = $base{index} + {shift}", f"alter @{path}[delvto] = d{index}"]
    lines.append("let shift_error = 0")
    for index, path in enumerate(setup.nmos):
        lines += [f"let e = abs(@{path}[delvto] - $base{index} - ({shift}))",
                  "if e gt shift_error",
                  "  let shift_error = e",
                  "end"]
    lines.append('echo "shift_error_v = $&shift_error"')
    return lines


def probe_lines(setup, label):
    """An operating point at the P oscillator's coarse trip, with its nodes and saturation margins.

    BSIM4 gives V_DS and V_DSAT of a PMOS with the signs of an NMOS, so V_DS - V_DSAT is the margin of both.
    """
    lines = ["if $coarse_p gt 0",
             "  alter vramp dc = $coarse_p",
             "  op"]
    for node, name in setup.nodes:
        lines += [f"  let probe = v({name})", f'  echo "probe {label} node {node} $&probe"']
    for device, path in setup.mos:
        lines += [f"  let probe = @{path}[vds] - @{path}[vdsat]", f'  echo "probe {label} margin {device} $&probe"']
    return lines + ["end"]


def sweep_lines(setup, label, data):
    """Coarse sweep, trips of both channels, the probe, then the fine sweep written to data.

    The coarse trips are kept as variables, which outlive the sweep's plot. One that was not found keeps its
    -1, the fine sweep is left out, and its missing file fails the run.
    """
    lines = [f"dc vramp {COARSE_FROM_V} {COARSE_TO_V} {COARSE_STEP_V}"]
    for channel in CHANNELS:
        lines += [f"let iout_{channel} = i(vout_{channel})",
                  f"let coarse_{channel} = -1",
                  f"meas dc coarse_{channel} find v-sweep when iout_{channel}={TRIP_A} cross=1",
                  f'set coarse_{channel} = "$&coarse_{channel}"']
    lines += probe_lines(setup, label)
    lines += [
        "if ($coarse_p gt 0) & ($coarse_v gt 0)",
        "  let fine_from = $coarse_p",
        "  let fine_to = $coarse_v",
        "  if $coarse_v lt $coarse_p",
        "    let fine_from = $coarse_v",
        "    let fine_to = $coarse_p",
        "  end",
        f"  let fine_from = fine_from - {FINE_MARGIN_V}",
        f"  let fine_to = fine_to + {FINE_MARGIN_V}",
        f"  dc vramp $&fine_from $&fine_to {FINE_STEP_V}",
        f"  wrdata {data} i(vout_p) i(vout_v)",
        "end",
    ]
    return lines


def data_name(shift):
    return f"sweep_{shift * 1e3:+.0f}mv.txt"


def deck(header, cells, setup, temp_c, vdd):
    lines = [
        f"* comparator trip at {temp_c:g} C, {vdd:g} V",
        f'.include "{header}"',
        f".temp {temp_c}",
        f'.include "{cells}"',
        "",
        *bench_lines(vdd),
        "",
        ".control",
        "set num_threads=1",
        f"option reltol={RELTOL}",
        "op",
        "let vref_op = v(vref)",
        'echo "vref_v = $&vref_op"',
        # kept as variables, which outlive the plot of the operating point
        *(line for index, path in enumerate(setup.nmos)
          for line in (f"let base = @{path}[delvto]", f'set base{index} = "$&base"')),
    ]
    for shift in SHIFTS_V:
        label = f"{shift * 1e3:+.0f}mv"
        lines += ["", f"* every NMOS at {label}", *shift_lines(setup, shift), *sweep_lines(setup, label, data_name(shift))]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------------------
# Trip
# ------------------------------------------------------------------------------

def trip_voltage(ramp, current, level=TRIP_A):
    """Ramp voltage of the first rise of current through level, interpolated in log current."""
    ramp = np.asarray(ramp, dtype=float)
    current = np.asarray(current, dtype=float)
    if ramp.shape != current.shape or ramp.size < 2 or np.any(np.diff(ramp) <= 0.0):
        raise waveform.WaveformError("the sweep needs a rising ramp of two points or more, one current a point")
    if current[0] >= level:
        raise waveform.WaveformError(f"tripped at the start of the sweep, {ramp[0]:.5f} V")
    above = np.nonzero(current >= level)[0]
    if above.size == 0:
        raise waveform.WaveformError(f"no trip up to {ramp[-1]:.5f} V, largest current {current.max():.3g} A")
    index = above[0]
    low = math.log(max(current[index - 1], level * 1e-9))
    high = math.log(current[index])
    share = (math.log(level) - low) / (high - low)
    return ramp[index - 1] + share * (ramp[index] - ramp[index - 1])


def trips(path):
    """{channel: trip in V} from a fine sweep's file."""
    signals = waveform.read_wrdata(path, [f"i_{channel}" for channel in CHANNELS])
    return {channel: trip_voltage(*signals[f"i_{channel}"]) for channel in CHANNELS}


def worst(offsets):
    """The offset farthest from zero."""
    return max(offsets, key=abs)


PRINTED = ("vref_v",)


def probes(text):
    """{label: {"node": {name: V}, "margin": {device: V}}} from the probe lines of a log."""
    found = {}
    for line in text.split("\n"):
        words = line.split()
        if len(words) != 5 or words[0] != "probe" or words[2] not in ("node", "margin"):
            continue
        try:
            value = float(words[4])
        except ValueError:
            raise BenchError(f"unreadable probe {line.strip()!r}") from None
        found.setdefault(words[1], {"node": {}, "margin": {}})[words[2]][words[3]] = value
    return found


def probe_notes(label, probed):
    """Note lines of one shift's probe: nodes, then margins from the least."""
    nodes = ", ".join(f"{name.upper()} {value:.4f} V" for name, value in probed["node"].items())
    margins = sorted(probed["margin"].items(), key=lambda item: item[1])
    lines = [f"note: {label} at the P trip: {nodes}"]
    lines += [f"note: {label} saturation margin {device.upper():6s} {value * 1e3:+8.1f} mV" for device, value in margins]
    return lines


def _printed(text):
    values, errors = {}, []
    for line in text.split("\n"):
        name, equals, number = line.partition(" = ")
        name = name.strip()
        if equals and (name in PRINTED or name == "shift_error_v"):
            try:
                value = float(number)
            except ValueError:
                raise BenchError(f"unreadable value in {line.strip()!r}") from None
            if name == "shift_error_v":
                errors.append(value)
            else:
                values[name] = value
    return values, errors


# ------------------------------------------------------------------------------
# Run
# ------------------------------------------------------------------------------

def run(folder, header, cells, setup, temp_c, vdd):
    path = folder / "osc_trip.sp"
    for shift in SHIFTS_V:
        (folder / data_name(shift)).unlink(missing_ok=True)
    path.write_text(deck(header, cells, setup, temp_c, vdd))
    returncode, text, notes, log = command.simulate(path, folder)
    command.check_log("osc_trip", returncode, text, notes, log)
    values, errors = _printed(text)
    if "vref_v" not in values:
        raise BenchError(f"osc_trip printed no vref_v; see {log}")
    if len(errors) != len(SHIFTS_V):
        raise BenchError(f"osc_trip printed {len(errors)} shift checks for {len(SHIFTS_V)} runs; see {log}")
    if max(errors) > SHIFT_TOLERANCE_V:
        raise BenchError(f"a threshold shift missed its value by {max(errors) * 1e3:.3f} mV; see {log}")
    found = {}
    for shift in SHIFTS_V:
        try:
            found[shift] = trips(folder / data_name(shift))
        except waveform.WaveformError as error:
            raise BenchError(f"shift {shift * 1e3:+.0f} mV: {error}; see {log}") from None
    return values["vref_v"], found, probes(text)


def main():
    header, cells, folder, _, vdd = command.inputs("osc_trip bench", "VDD")
    temp_c = command.number("osc_trip bench", "TEMP")

    try:
        setup = prepare(Path(cells).read_text(), vdd)
        print(f"note: {len(setup.nmos)} NMOS shifted in the threshold runs")
        for note in setup.notes:
            print(note)
        vref, found, probed = run(folder, header, cells, setup, temp_c, vdd)
    except (OSError, BenchError, netlist.NetlistError) as error:
        print(f"osc_trip bench failed: {error}", file=sys.stderr)
        return 1

    for shift in SHIFTS_V:
        label = f"{shift * 1e3:+.0f}mv"
        for line in probe_notes(label, probed.get(label, {"node": {}, "margin": {}})):
            print(line)
        offsets = {channel: (trip - vref) * 1e3 for channel, trip in found[shift].items()}
        print(f"shift {shift * 1e3:+.0f} mV: trip less VREF {offsets['p']:+.3f} mV (P), {offsets['v']:+.3f} mV (V)")
        print(f"{FIGURE} = {worst(offsets.values()):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
