# ==============================================================================
# pmos_rows.py  PMOS-mode rows through the model's channel figures
# ==============================================================================
"""Each shift case is read through the trims of the unshifted pair, on a monitor that holds exactly the case's
own block figures at the bench's temperature. vthp_ref is not yet in bias_core, so I_VP comes from a DC run of
the cell into the mirror bank's threshold input and takes the place of I_V in the threshold channel.
"""

import dataclasses
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from mobilitysense import decoder, model, resistor

from . import command, mismatch, netlist, rails, shift, trim_bench, waveform
from .command import BenchError

# Shift cases at the bench's temperature
SHIFT_V = 0.040
CASES = (
    ("pfet_p40", shift.PFET, +SHIFT_V),
    ("pfet_m40", shift.PFET, -SHIFT_V),
    ("nfet_p40", shift.NMOS, +SHIFT_V),
    ("nfet_m40", shift.NMOS, -SHIFT_V),
)
BASE = "base"

# Two ngspice runs at a time, one thread each
WORKERS = 2

# Guards
FALSE_OP_A = 2e-6
VTHP_RANGE_A = mismatch.REFERENCE_RANGE_A
SHIFT_GUARD = trim_bench.SHIFT_GUARD

ROOT = Path(__file__).resolve().parent.parent
TOP = ROOT / "cells" / "mobilitysense.spice"
VTHP_CELL = ROOT / "cells" / "vthp_ref.spice"

# DC reference, a twin of vthp_ref's sense device on a supply of its own
SENSE_MODEL = "sky130_fd_pr__pfet_01v8"
REFERENCE_PATH = f"m.xref.m{SENSE_MODEL}"

# vthp_ref's running point, each value from the rail named beside it. Newton
# from zero settles on the reference's zero-current state.
VTHP_NODESETS = (
    ("xvthp.h",        0.43, "vssa"),
    ("xvthp.xcore.g",  1.0,  "vdda"),
    ("xvthp.xcore.d",  0.37, "vssa"),
    ("xvthp.xcore.q",  0.36, "vdda"),
    ("xvthp.xcore.kg", 0.0,  "vssa"),
)


@dataclass(frozen=True)
class VthpSetup:
    nodesets: list
    rails: list
    devices: dict
    notes: list


@dataclass(frozen=True)
class VthpRun:
    """I_VP of every state of one vthp_ref run, and the DC reference's V_SG,P step in each shift case."""
    temp_c: float
    vdd: float
    i_vp_a: dict
    reference_step_v: dict
    rail_excess_mv: float


# ------------------------------------------------------------------------------
# Devices to shift
# ------------------------------------------------------------------------------

def design_devices(text, kind):
    """ngspice paths of the kind's devices below the top level; the bench's own switches stay put."""
    paths = [path for path, parent, _ in shift.checked_devices(text, kind) if parent]
    if not paths:
        raise netlist.NetlistError(f"no {kind.label} below the top level to shift")
    return paths


def block_alters(setup, cells_text, kind, shift_v):
    top = mismatch.bench_lines(mismatch.TRIM_VDD, setup.loads) + mismatch.card_lines(setup.cap_w_um, setup.cap_l_um)
    return shift.alter_lines(design_devices("\n".join([cells_text, *top]), kind), shift_v, kind)


# ------------------------------------------------------------------------------
# vthp_ref run
# ------------------------------------------------------------------------------

def vthp_top(vdd):
    """The vthp_ref run's own top level, less the control section."""
    return [
        "* supply",
        f"vsup      vsup     0      {vdd}",
        "rsup      vsup     vdda   1",
        "",
        "* PMOS threshold reference, enabled, into the bank's threshold input",
        "xvthp     vdda     0      ibvp_ref vdda  vthp_ref",
        "vam_ibvp  ibvp     ibvp_ref 0",
        "",
        "* The bank is disabled, so VCP is held at VSSA and the input cascodes pass",
        "* as switches. The IBV input diode then sets V(IBVP) at I_VP as it does running.",
        "xbank     vdda     0      vdda  ibvp  0  0 0 0 0  mirror_bank",
        "",
        "* unit resistor against the card",
        trim_bench.UNIT_LINE,
        "vunit     runit    0      0.01",
        "",
        "* constant-current DC reference on its own supply",
        f"vsref     vsref    0      {vdd}",
        f"xref      gref     gref   vsref vsref {SENSE_MODEL} w=4 l=3 ad=1.16 as=1.16 pd=8.58 ps=8.58"
        "  $ twin of vthp_ref's sense device",
        "iref      gref     0      25n",
    ]


def prepare_vthp(cells_text, vthp_text):
    text = "\n".join([cells_text, vthp_text, *vthp_top(mismatch.TRIM_VDD)])
    devices = {}
    for kind in (shift.PFET, shift.NMOS):
        paths = design_devices(text, kind)
        if kind is shift.PFET:
            paths.append(REFERENCE_PATH)
        devices[kind.label] = paths
    nodes = rails.resistor_nodes(text)
    if not nodes:
        raise netlist.NetlistError("vthp_ref holds no res_xhigh_po unit to check against the rails")
    hierarchy = netlist.Hierarchy(text)
    nodesets, notes = [], []
    for path, value, rail in VTHP_NODESETS:
        name = hierarchy.node(path)
        if name is None:
            notes.append(f"note: no net {path} in this netlist, so its nodeset is dropped")
        else:
            nodesets.append((name, value, rail))
    return VthpSetup(nodesets, nodes, devices, notes)


def state_lines(setup, vdd, state):
    """Solve, check and print one state of the vthp_ref run."""
    return [
        *trim_bench.solve_lines(setup.rails, vdd),
        *rails.check_lines(setup.rails),
        "let i_vp = i(vam_ibvp)",
        f'echo "i_vp_{state}_a = $&i_vp"',
        "let isup = -i(vsup)",
        f'echo "isup_{state}_a = $&isup"',
        "let vsg_ref = v(vsref) - v(gref)",
        f'echo "vsg_ref_{state}_v = $&vsg_ref"',
    ]


def vthp_deck(header, cells, setup, temp_c, res, vdd, cases):
    """The reference is solved unshifted, the DC reference is set to its I_VP, and each case follows from the
    devices' own delvto."""
    lines = [
        f"* vthp_ref run at {temp_c:g} C, {vdd:g} V",
        f'.include "{header}"',
        f".temp {temp_c}",
        resistor.restore_line(temp_c, res),
        f'.include "{cells}"',
        f'.include "{VTHP_CELL}"',
        "",
        *vthp_top(vdd),
        "",
        *(f".nodeset v({name})={value if rail == 'vssa' else vdd - value:.6g}" for name, value, rail in setup.nodesets),
        "",
        ".control",
        f"option reltol={mismatch.RELTOL}",
        *trim_bench.solve_lines(setup.rails, vdd),
        "let i_set = i(vam_ibvp)",
        "alter iref dc = i_set",
        *state_lines(setup, vdd, BASE),
        "let r_unit = 0.01 / (-i(vunit))",
        'echo "r_unit_ohm = $&r_unit"',
    ]
    # Each analysis starts a plot of its own, so the unshifted delvto is kept in
    # shell variables, which outlive the plot a let vector belongs to.
    if cases:
        for label, paths in setup.devices.items():
            for index, path in enumerate(paths):
                lines += [f"let delvto = @{path}[delvto]", f'set base_{label.lower()}{index} = "$&delvto"']
    for name, kind, shift_v in cases:
        paths = setup.devices[kind.label]
        step = kind.sign * shift_v
        lines += ["", f"* every {kind.label} at {shift_v * 1e3:+.0f} mV"]
        for index, path in enumerate(paths):
            lines += [f"let shifted = $base_{kind.label.lower()}{index} + {step:g}", f"alter @{path}[delvto] = shifted"]
        lines += state_lines(setup, vdd, name)
        for index, path in enumerate(paths):
            lines += [f"let shifted = $base_{kind.label.lower()}{index}", f"alter @{path}[delvto] = shifted"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def vthp_printed(text, cases):
    """Figures of a vthp_ref log by name; a missing or unreadable one fails."""
    names = ["r_unit_ohm", *(f"{figure}_{state}_{unit}" for state in (BASE, *(one[0] for one in cases))
                             for figure, unit in (("i_vp", "a"), ("isup", "a"), ("vsg_ref", "v")))]
    values = {}
    for line in text.split("\n"):
        name, equals, number = line.partition(" = ")
        if equals and name.strip() in names:
            try:
                values[name.strip()] = float(number)
            except ValueError:
                raise BenchError(f"unreadable value in {line.strip()!r}") from None
    missing = [name for name in names if name not in values]
    if missing:
        raise BenchError(f"printed no {', '.join(missing)}")
    return values


def vthp_run(label, folder, header, cells, setup, temp_c, res, vdd, cases=()):
    path = folder / f"{label}.sp"
    path.write_text(vthp_deck(header, cells, setup, temp_c, res, vdd, cases))
    returncode, text, notes, log = command.simulate(path, folder)
    mismatch.check_rejections(label, mismatch.rejections(label, text), log)
    command.check_log(label, returncode, text, notes, log, allowed=mismatch.OVERFLOW)
    try:
        values = vthp_printed(text, cases)
    except BenchError as error:
        raise BenchError(f"{label} {error}; see {log}") from None
    excess = command.rail_excess(label, text, 1 + len(cases), log)
    card = command.check_unit(label, values["r_unit_ohm"], temp_c, res)

    # running point
    low, high = VTHP_RANGE_A
    for state in (BASE, *(one[0] for one in cases)):
        current, supply = values[f"i_vp_{state}_a"], values[f"isup_{state}_a"]
        if not supply < FALSE_OP_A:
            raise BenchError(f"{label}: false operating point in {state}, {supply * 1e6:.2f} uA from the supply; see {log}")
        if not low <= current <= high:
            raise BenchError(f"{label}: {current * 1e9:.2f} nA out of IBVP in {state}, outside"
                             f" {low * 1e9:g} to {high * 1e9:g} nA, so vthp_ref is not running; see {log}")

    # DC reference steps, PFET cases only
    steps = {}
    for name, kind, shift_v in cases:
        moved = values[f"vsg_ref_{name}_v"] - values[f"vsg_ref_{BASE}_v"]
        if kind is shift.PFET and abs(moved - shift_v) > SHIFT_GUARD:
            raise BenchError(f"{label}: DC reference moved {moved * 1e3:+.2f} mV for a {shift_v * 1e3:+.0f} mV PFET shift")
        if kind is shift.PFET:
            steps[name] = moved
    print(f"{label}: unit resistor {values['r_unit_ohm'] / 1e3:.2f} kOhm, card {card / 1e3:.2f} kOhm;"
          f" worst res_xhigh_po node {excess:.3g} mV outside the rails")
    currents = {state: values[f"i_vp_{state}_a"] for state in (BASE, *(one[0] for one in cases))}
    return VthpRun(temp_c, vdd, currents, steps, excess)


# ------------------------------------------------------------------------------
# Readings through the model
# ------------------------------------------------------------------------------

def with_vthp(run, i_vp_a):
    return dataclasses.replace(model.Blocks.from_point(run.point), i_vp_a=i_vp_a)


def trims(trim_blocks, res):
    monitor = model.Monitor(trim_blocks, res)
    return {mode: monitor.trim(mode) for mode in (decoder.MODE_NMOS, decoder.MODE_PMOS)}


def readings(trim_blocks, blocks, temp_c, trim_values, res):
    """{mode: (decoded temperature, threshold reading in mV)} at temp_c. The monitor at temp_c holds exactly
    the figures of blocks, so a shifted case is read through the trim of the unshifted pair."""
    monitor = model.Monitor([one for one in trim_blocks if one.temp_c != blocks.temp_c] + [blocks], res)
    return {decoder.MODE_NMOS: decoder.decode(trim_values[decoder.MODE_NMOS], *monitor.frequencies(temp_c)),
            decoder.MODE_PMOS: monitor.pmos_reading(temp_c, trim_values[decoder.MODE_PMOS])}


def case_figures(temp_c, kind, base, shifted, reference_mv=None):
    """Rows of one shift case as (name, value) pairs; base and shifted are {mode: (temperature, reading mV)}.

    The temperature channel does not change with the mode, so a PFET case gives pmos_temp_error_c and
    pfet_temp_error_c from the same f_P, and the two agree.
    """
    nmos_c, nmos_mv = shifted[decoder.MODE_NMOS]
    pmos_c, pmos_mv = shifted[decoder.MODE_PMOS]
    if kind is shift.PFET:
        if reference_mv is None:
            raise BenchError("a PFET case needs the DC reference's V_SG,P step")
        return [("pmos_shift_error_mv", pmos_mv - reference_mv),
                ("pmos_temp_error_c", pmos_c - temp_c),
                ("pfet_temp_error_c", nmos_c - temp_c),
                ("nmos_reading_pfet_shift_mv", nmos_mv - base[decoder.MODE_NMOS][1])]
    return [("pmos_reading_nfet_shift_mv", pmos_mv - base[decoder.MODE_PMOS][1])]


# ------------------------------------------------------------------------------
# Runs two at a time
# ------------------------------------------------------------------------------

def in_pairs(jobs):
    """Run {name: (function, args)} on WORKERS threads, each holding one ngspice process; {name: result}."""
    pool = ThreadPoolExecutor(max_workers=WORKERS)
    try:
        futures = {name: pool.submit(function, *args) for name, (function, args) in jobs.items()}
        return {name: future.result() for name, future in futures.items()}
    finally:
        # after a failure, runs not yet started are dropped
        pool.shutdown(cancel_futures=True)


def block_run(label, folder, header, cells, setup, temp_c, res, vdd, clamps=None, alters=()):
    """A block run, searched near the given clamps first and over the wide range where the trip lies outside."""
    wide = {channel: (model.VREF_V - mismatch.WIDE_SPAN_V, model.VREF_V + mismatch.WIDE_SPAN_V)
            for channel in mismatch.CHANNELS}
    if clamps:
        narrow = {channel: (clamps[channel] - mismatch.NARROW_SPAN_V, clamps[channel] + mismatch.NARROW_SPAN_V)
                  for channel in mismatch.CHANNELS}
        try:
            return mismatch.run(label, folder, header, cells, setup, temp_c, res, vdd, narrow, mismatch.NARROW_STEPS, alters)
        except BenchError as error:
            if "did not trip inside its search range" not in str(error):
                raise
            print(f"{label}: trip outside {mismatch.NARROW_SPAN_V * 1e3:g} mV of the unshifted one,"
                  f" searched again over {mismatch.WIDE_SPAN_V * 1e3:g} mV")
    return mismatch.run(label, folder, header, cells, setup, temp_c, res, vdd, wide, mismatch.WIDE_STEPS, alters)


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def main():
    header, cells, folder, res, temp_c = command.inputs("pmos rows bench", "TEMP")
    vdd = command.number("pmos rows bench", "VDD")
    corner = os.environ.get("SIGNOFF_CORNER", "unnamed")

    try:
        cells_text = Path(cells).read_text()
        blocks_setup = mismatch.prepare(cells_text, TOP.read_text())
        vthp_setup = prepare_vthp(cells_text, VTHP_CELL.read_text())
        alters = {name: block_alters(blocks_setup, cells_text, kind, shift_v) for name, kind, shift_v in CASES}
    except (OSError, netlist.NetlistError) as error:
        print(f"pmos rows bench failed: {error}", file=sys.stderr)
        return 1
    for note in blocks_setup.notes + vthp_setup.notes:
        print(note)
    print(f"note: {corner}, read at {temp_c:g} C and {vdd:g} V, both modes trimmed at {decoder.TRIM_LOW_C:g} and"
          f" {decoder.TRIM_HIGH_C:g} C, {mismatch.TRIM_VDD:g} V; resistor coefficient restored from the card"
          f" (sheet {resistor.sheet(res):g} Ohm/sq)")
    print(f"note: {len(vthp_setup.devices['PFET']) - 1} PFET and {len(vthp_setup.devices['NMOS'])} NMOS of vthp_ref"
          f" and the bank's input shifted with the block runs' {len(alters['pfet_p40']) // 2} PFET and"
          f" {len(alters['nfet_p40']) // 2} NMOS")

    trim_points = [(decoder.TRIM_LOW_C, mismatch.TRIM_VDD), (decoder.TRIM_HIGH_C, mismatch.TRIM_VDD)]
    points = list(dict.fromkeys(trim_points + [(temp_c, vdd)]))

    try:
        # unshifted block runs and every vthp_ref run
        jobs = {("blocks", temp, supply): (block_run, (f"blocks_{temp:g}c_{supply:g}v", folder, header, cells,
                                                       blocks_setup, temp, res, supply))
                for temp, supply in points}
        for temp, supply in points:
            cases = CASES if (temp, supply) == (temp_c, vdd) else ()
            jobs[("vthp", temp, supply)] = (vthp_run, (f"vthp_{temp:g}c_{supply:g}v", folder, header, cells,
                                                       vthp_setup, temp, res, supply, cases))
        done = in_pairs(jobs)

        # shifted block runs, searched near the unshifted trips
        read = done[("blocks", temp_c, vdd)]
        jobs = {name: (block_run, (f"blocks_{temp_c:g}c_{vdd:g}v_{name}", folder, header, cells, blocks_setup,
                                   temp_c, res, vdd, read.clamps_v, alters[name]))
                for name, _, _ in CASES}
        shifted = in_pairs(jobs)

        # model's blocks and trims
        vthp = {point: done[("vthp", *point)] for point in points}
        blocks = {point: with_vthp(done[("blocks", *point)], vthp[point].i_vp_a[BASE]) for point in points}
        trim_blocks = [blocks[point] for point in trim_points]
        trim_values = trims(trim_blocks, res)
        for temp, supply in points:
            one = blocks[(temp, supply)]
            print(f"i_vp_na_{temp:g}c = {one.i_vp_a * 1e9:.5f}")
            print(f"i_v_na_{temp:g}c = {one.i_v_a * 1e9:.5f}")
        for mode, label in ((decoder.MODE_NMOS, "nmos"), (decoder.MODE_PMOS, "pmos")):
            print(f"trim_{label}_vgs_low_v = {trim_values[mode].vgs_low:.8g}")
            print(f"trim_{label}_vgs_high_v = {trim_values[mode].vgs_high:.8g}")

        # readings
        base = readings(trim_blocks, blocks[(temp_c, vdd)], temp_c, trim_values, res)
        print(f"unshifted at {temp_c:g} C: NMOS mode {base[decoder.MODE_NMOS][0]:.3f} C,"
              f" {base[decoder.MODE_NMOS][1]:+.3f} mV; PMOS mode {base[decoder.MODE_PMOS][0]:.3f} C,"
              f" {base[decoder.MODE_PMOS][1]:+.3f} mV")
        reference = vthp[(temp_c, vdd)].reference_step_v
        for name, kind, shift_v in CASES:
            case_blocks = with_vthp(shifted[name], vthp[(temp_c, vdd)].i_vp_a[name])
            found = readings(trim_blocks, case_blocks, temp_c, trim_values, res)
            reference_mv = reference[name] * 1e3 if name in reference else None
            print(f"{kind.label} {shift_v * 1e3:+.0f} mV: I_VP {case_blocks.i_vp_a * 1e9:.4f} nA;"
                  f" NMOS mode {found[decoder.MODE_NMOS][0]:.3f} C, {found[decoder.MODE_NMOS][1]:+.3f} mV;"
                  f" PMOS mode {found[decoder.MODE_PMOS][0]:.3f} C, {found[decoder.MODE_PMOS][1]:+.3f} mV"
                  + (f"; DC reference {reference_mv:+.3f} mV" if reference_mv is not None else ""))
            for figure, value in case_figures(temp_c, kind, base, found, reference_mv):
                print(f"{figure} = {value:.4f}")

        # every run against the rails
        for one in [*done.values(), *shifted.values()]:
            print(f"{rails.FIGURE} = {one.rail_excess_mv:.6g}")
    except (BenchError, model.ModelError, decoder.DecodeError, waveform.WaveformError, netlist.NetlistError) as error:
        print(f"pmos rows bench failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
