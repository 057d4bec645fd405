# ==============================================================================
# trim_bench.py  two-point trim and readings on transistors
# ==============================================================================
"""Command bench: trims the monitor at 10 and 60 C, 1.8 V, then reads it at the point's temperature.

Every temperature is an ngspice run of its own, because the card's resistor coefficient is put back through
the sheet-resistance parameter, which is read once per run. Each run prints one unit resistor against the card.

The transient is nearly all of a run's time, so each run stops once both channels have given their cycles.
ngspice halts the transient at breakpoints one period apart and counts the edges in between. The first
breakpoint and the latest end come from a frequency band taken from the nearest run before it: the 10 C trim
from a fixed band, the 60 C trim from the 10 C one, the first read from the trim pair at the point's
temperature, the other reads from the first, and the threshold runs from the read at 1.8 V.
"""

import sys
from dataclasses import dataclass, field
from pathlib import Path

from mobilitysense import decoder, resistor

from . import command, netlist, rails, waveform
from .command import BenchError

# Supplies and shifts
TRIM_VDD = 1.8
SUPPLIES = (1.62, 1.8, 1.98)
SHIFTS = (-0.040, 0.040)

# Guards
SHIFT_GUARD = 1e-3
FALSE_OP_A = 2e-6

# The shifted operating point can fall into the kit resistor's false solution,
# a res_xhigh_po node volts outside the rails, which a supply a few uV away
# avoids. Only that solution is solved again, with the supply moved by each of
# these in turn, and every rejected one is printed under REJECTED.
SUPPLY_NUDGES_V = (3e-6, -11e-6, 29e-6)
REJECTED = "op_rejected"
SENSE_RANGE_A = (12e-9, 50e-9)

# Bench top level. The DC reference is a twin of XMO, the output copy of the
# sense device, and is fed the current that bias_core sends out of IBV.
SENSE_W_UM = 4.0
SENSE_L_UM = 3.0
TOP_LINE = "xdut      vdda     0      vref   en osc_p osc_v mobilitysense"
REFERENCE_LINE = (f"xref      gref gref 0 0    sky130_fd_pr__nfet_01v8 w={SENSE_W_UM} l={SENSE_L_UM}"
                  f" ad={0.29 * SENSE_W_UM:.3f} as={0.29 * SENSE_W_UM:.3f}"
                  f" pd={2 * SENSE_W_UM + 0.58:.3f} ps={2 * SENSE_W_UM + 0.58:.3f}")
REFERENCE_PATH = "m.xref.msky130_fd_pr__nfet_01v8"
# mult enters the card only in its mismatch terms, so a large mult reads the
# card's mean value and not a mismatch sample's draw of the unit.
UNIT_LINE = f"xunit     runit    0 0    sky130_fd_pr__res_xhigh_po w={resistor.UNIT_W_UM} l={resistor.UNIT_L_UM} mult=1e12"

# 0 V ammeter put into the analog top between bias_core's IBV pin and its net
CORE_CELL = "bias_core"
TOP_CELL = "mobilitysense"
SENSE_PORT = "ibv"
AMMETER = "vsense_ibv"
AMMETER_NET = "ibv_sense"

# Both resistor chains have false operating points of hundreds of volts, which
# an op after the threshold shift, or the transient's own op, can fall into.
# Paths are the schematic's and are mapped to the netlist simulated.
NODESETS = (
    ("xdut.vgn",              0.45),
    ("xdut.xcore.xptat.vcn",  0.53),
    ("xdut.xcore.xptat.sr",   0.064),
    ("xdut.xcore.xptat.rp1",  0.0512),
    ("xdut.xcore.xptat.rp2",  0.0384),
    ("xdut.xcore.xptat.rp3",  0.0256),
    ("xdut.xcore.xptat.rp4",  0.0128),
    ("xdut.xcore.xvth.g1",    0.45),
)

# Kick gates of the two start-ups, printed after the shift in the threshold
# runs, where the kick must be off. Schematic paths, mapped as the nodesets.
KICK_GATES = (
    ("ptat", "xdut.xcore.xptat.kg"),
    ("vth",  "xdut.xcore.xvth.kg"),
)

# Transient. The oscillators start from EN as they do under the logic, because
# with EN high at the operating point the comparator latch can rest in reset.
CYCLES = 20
EN_RISE_S = 5e-6
SETTLE_S = 30e-6
SLOWEST_HZ = 50e3
FASTEST_HZ = 160e3
MARGIN = 0.9
# A negative shift lowers V_GS and with it f_V, by the shift and the current
# feedback term (about 1.1 times the shift), so twice the shift is allowed.
SHIFT_ALLOWANCE = 2.0


@dataclass(frozen=True)
class Numerics:
    """Largest time step and relative tolerance of a transient."""
    step_s: float
    reltol: float


# The trim rows run coarser than the model bench's transistor runs, because
# their limits leave about 1 C and 8 mV of room, against 0.5 C for the model's
# agreement, and the trim bench is the largest share of CI. The comparison of
# the two is in doc/ci_budget.md.
ROWS = Numerics(step_s=50e-9, reltol=1e-3)
FINE = Numerics(step_s=25e-9, reltol=1e-4)

ROOT = Path(__file__).resolve().parent.parent
TOP = ROOT / "cells" / "mobilitysense.spice"



@dataclass
class Setup:
    """What the decks take from the netlist simulated."""
    top: list
    nmos: list
    nodesets: list
    rails: list
    notes: list = field(default_factory=list)
    kick_gates: list = field(default_factory=list)
    missing_kick_gates: list = field(default_factory=list)


# ------------------------------------------------------------------------------
# Netlist
# ------------------------------------------------------------------------------

def sensed_top(cells_text, top_text):
    """The analog top's lines with a 0 V ammeter in bias_core's IBV line."""
    circuits = netlist.circuits(cells_text + "\n" + top_text)
    for name in (TOP_CELL, CORE_CELL):
        if name not in circuits:
            raise netlist.NetlistError(f"the netlist defines no {name}")
    cores = [one for one in circuits[TOP_CELL].instances if one.model == CORE_CELL]
    if len(cores) != 1:
        raise netlist.NetlistError(f"{len(cores)} instances of {CORE_CELL} in {TOP_CELL}, expected one")
    ports = circuits[CORE_CELL].ports
    if SENSE_PORT not in ports:
        raise netlist.NetlistError(f"{CORE_CELL} has no port {SENSE_PORT.upper()}")
    position = 1 + ports.index(SENSE_PORT)
    lines, inside = [], []
    for line in netlist.netlist_lines(top_text):
        words = line.split()
        if words[0] == ".subckt":
            inside.append(words[1])
        elif words[0] == ".ends":
            inside.pop()
        if inside[-1:] == [TOP_CELL] and words[0] == cores[0].name:
            net, words[position] = words[position], AMMETER_NET
            lines += [" ".join(words), f"{AMMETER} {net} {AMMETER_NET} 0"]
        else:
            lines.append(line)
    return lines


def bench_lines(vdd):
    """The bench's own top level, less the control section."""
    return [
        "* supply, reference and enable",
        f"vsup      vsup     0      {vdd}",
        "rsup      vsup     vdda   1",
        "vref_src  vref_src 0      0.5",
        "rref      vref_src vref   10k",
        f"ven       en_src   0      pwl(0 0 {EN_RISE_S} 0 {EN_RISE_S + 20e-9} {vdd})",
        "ren       en_src   en     10k",
        "",
        "* logic input loads",
        "cl_p      osc_p    0      5f",
        "cl_v      osc_v    0      5f",
        "",
        TOP_LINE,
        "",
        "* unit resistor against the card",
        UNIT_LINE,
        "vunit     runit    0      0.01",
        "",
        "* constant-current DC reference",
        REFERENCE_LINE,
        "iref      0        gref   25n",
    ]


def prepare(cells_text, top_text):
    """Sensed top, NMOS to shift, mapped nodesets and rail nodes for the netlist given."""
    top = sensed_top(cells_text, top_text)
    text = "\n".join([cells_text, *top, *bench_lines(TRIM_VDD)])
    nmos = netlist.device_paths(text)
    count = netlist.device_count(text)
    if len(nmos) != count:
        raise netlist.NetlistError(f"{len(nmos)} NMOS found by the hierarchy walk, but the netlist holds {count}")
    if REFERENCE_PATH not in nmos:
        raise netlist.NetlistError(f"the DC reference {REFERENCE_PATH} is not among the NMOS to shift")
    hierarchy = netlist.Hierarchy(text)
    nodesets, notes = [], []
    for path, value in NODESETS:
        name = hierarchy.node(path)
        if name is None:
            notes.append(f"note: no net {path} in this netlist, so its nodeset is dropped")
        else:
            nodesets.append((name, value))
    kick_gates, missing = [], []
    for name, path in KICK_GATES:
        node = hierarchy.node(path)
        if node is None:
            missing.append(path)
        else:
            kick_gates.append((name, node))
    nodes = rails.resistor_nodes(text)
    if not nodes:
        raise netlist.NetlistError("the netlist holds no res_xhigh_po unit to check against the rails")
    return Setup(top, nmos, nodesets, nodes, notes, kick_gates, missing)


def require_kick_gates(setup):
    """The threshold runs print both kick gates, so a netlist without them can't be read."""
    if setup.missing_kick_gates:
        raise netlist.NetlistError(f"no kick gate net {' or '.join(setup.missing_kick_gates)} in this netlist,"
                                   " so the threshold runs can't print the kick gates")


def deck(header, cells, setup, temp_c, res, vdd, shift, data, band, numerics=ROWS):
    check = rails.check_lines(setup.rails)
    lines = [
        f"* trim run at {temp_c:g} C, {vdd:g} V, shift {shift * 1e3:+.0f} mV",
        f'.include "{header}"',
        f".temp {temp_c}",
        resistor.restore_line(temp_c, res),
        f'.include "{cells}"',
        "",
        "* analog top, with an ammeter in the IBV line",
        *setup.top,
        "",
        *bench_lines(vdd),
        "",
        *(f".nodeset v({name})={value}" for name, value in setup.nodesets),
        "",
        ".control",
        "op",
        *check,
        "let r_unit = 0.01 / (-i(vunit))",
        'echo "r_unit_ohm = $&r_unit"',
        f"let i_sense = i(v.xdut.{AMMETER})",
        'echo "i_sense_a = $&i_sense"',
        "alter iref dc = i_sense",
        "op",
        *check,
        "let vgs_before = v(gref)",
        'echo "vgs_before_v = $&vgs_before"',
    ]
    if shift:
        for index, path in enumerate(setup.nmos):
            lines += [f"let d{index} = @{path}[delvto] + {shift}", f"alter @{path}[delvto] = d{index}"]
        lines += [*solve_lines(setup.rails, vdd), *check]
        for name, node in setup.kick_gates:
            lines += [f"let kick_{name} = v({node})", f'echo "kick_gate_{name}_v = $&kick_{name}"']
    lines += [
        "let vgs_after = v(gref)",
        'echo "vgs_after_v = $&vgs_after"',
        "let isup_op = -i(vsup)",
        'echo "isup_op_a = $&isup_op"',
        f"if isup_op > {FALSE_OP_A}",
        "  quit",
        "end",
        f"option reltol={numerics.reltol:g}",
        *transient_lines(band, vdd, numerics.step_s),
        *check,
        f"wrdata {data.name} v(osc_p) v(osc_v)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def solve_lines(nodes, vdd, nudges=SUPPLY_NUDGES_V):
    """An operating point, solved again with the supply moved by each nudge in turn while a res_xhigh_po node
    of it lies more than rails.LIMIT_MV outside the rails. Each rejected solution prints
    "op_rejected = RAIL_MV ISUP_A RETRIED", with RETRIED 1 where it is solved again and 0 after the last nudge.
    """
    lines = ["op",
             *rails.worst_lines(nodes),
             "let op_rail_mv = 1e3 * rails_worst",
             "let op_isup = -i(vsup)",
             f"if op_rail_mv gt {rails.LIMIT_MV:g}"]
    if nudges:
        lines += [f'  echo "{REJECTED} = $&op_rail_mv $&op_isup 1"',
                  f"  alter vsup dc = {vdd + nudges[0]:.9g}",
                  *(f"  {line}" for line in solve_lines(nodes, vdd, nudges[1:]))]
    else:
        lines += [f'  echo "{REJECTED} = $&op_rail_mv $&op_isup 0"']
    return lines + ["end"]


def transient_lines(band, vdd, step=ROWS.step_s):
    """A transient that halts once both oscillators have CYCLES + 1 rising edges after SETTLE_S.

    Breakpoints stand one period of the band's upper frequency apart, from the time at which that frequency
    would give the edges; the transient ends at the stop time of the band's lower frequency at the latest.
    """
    low_hz, high_hz = band
    if not 0.0 < low_hz <= high_hz:
        raise BenchError(f"frequency band {low_hz:g} to {high_hz:g} Hz is empty")
    first, every, last = SETTLE_S + CYCLES / high_hz, 1.0 / high_hz, stop_time(low_hz)
    checks = int((last - first) / every) + 2
    lines = [f"stop when time > {first:.6g}",
             f"tran {step:g} {last:.6g}",
             "let checks = 0",
             f"while checks < {checks}",
             "  let samples = length(time)",
             "  let now = time[samples - 1]",
             f"  if now ge {last - step:.6g}",
             "    break",
             "  end",
             f"  let late = time[1,samples - 1] gt {SETTLE_S}"]
    for name in ("osc_p", "osc_v"):
        lines += [f"  let high = v({name}) gt {vdd / 2:g}",
                  f"  let edges_{name} = mean((high[1,samples - 1] gt high[0,samples - 2]) * late) * (samples - 1)"]
    lines += [f"  if (edges_osc_p gt {CYCLES + 0.5}) & (edges_osc_v gt {CYCLES + 0.5})",
              "    break",
              "  end",
              f"  let next = now + {every:.6g}",
              "  delete all",
              "  stop when time > $&next",
              "  resume",
              "  let checks = checks + 1",
              "end",
              "delete all"]
    return lines


def analyses(shift):
    """Operating points and transients of one run, each of which prints the rail figure."""
    return 4 if shift else 3


def stop_time(slowest_hz):
    """Long enough for CYCLES whole periods after the settling time, with two spare."""
    return SETTLE_S + (CYCLES + 2) / slowest_hz


def frequency_band(expected_hz):
    """Frequency band of a run whose slower channel is expected near expected_hz."""
    return MARGIN * expected_hz, expected_hz / MARGIN


def expected_slowest(low, high, temp_c):
    """The slower channel's frequency at temp_c, on straight lines through the trim pair's frequencies."""
    share = (temp_c - decoder.TRIM_LOW_C) / (decoder.TRIM_HIGH_C - decoder.TRIM_LOW_C)
    return min(one_low + share * (one_high - one_low) for one_low, one_high in zip(low[:2], high[:2]))


def shifted_slowest(read, shift, vgs):
    """The slower channel's frequency after a threshold shift, from the unshifted read at the same point."""
    f_p, f_v = read[:2]
    factor = 1.0 + SHIFT_ALLOWANCE * min(shift, 0.0) / vgs if vgs > 0.0 else 0.0
    if factor < 0.5:
        raise BenchError(f"sense V_GS of {vgs:.4f} V from the trim is too low to time a {shift * 1e3:+.0f} mV run")
    return min(f_p, f_v * factor)


def run(label, folder, header, cells, setup, temp_c, res, vdd, shift, frequencies, numerics=ROWS):
    path = folder / f"{label}.sp"
    data = folder / f"{label}.txt"
    path.write_text(deck(header, cells, setup, temp_c, res, vdd, shift, data, frequencies, numerics))
    data.unlink(missing_ok=True)
    returncode, text, notes, log = command.simulate(path, folder)
    values = _printed(text, kick_names(setup) if shift else ())
    for line in text.split("\n"):
        if line.startswith(REJECTED):
            print(f"note: {label}: {line.strip()} (rail mV, supply A, solved again)")
    if "isup_op_a" in values and values["isup_op_a"] > FALSE_OP_A:
        raise BenchError(f"{label}: false operating point, {values['isup_op_a'] * 1e6:.2f} uA from the supply; see {log}")
    command.check_log(label, returncode, text, notes, log)
    missing = set(PRINTED) - set(values)
    if shift:
        missing |= set(kick_names(setup)) - set(values)
    if missing:
        raise BenchError(f"{label} printed no {', '.join(sorted(missing))}; see {log}")

    # A reference outside this range has not started, and an ammeter put in the
    # wrong line reads about zero.
    low, high = SENSE_RANGE_A
    if not low <= values["i_sense_a"] <= high:
        raise BenchError(f"{label}: {values['i_sense_a'] * 1e9:.2f} nA out of IBV, outside {low * 1e9:g} to {high * 1e9:g} nA")

    excess = command.rail_excess(label, text, analyses(shift), log)
    print(f"{rails.FIGURE} = {excess:.6g}")
    card = command.check_unit(label, values["r_unit_ohm"], temp_c, res)
    print(f"{label}: unit resistor {values['r_unit_ohm'] / 1e3:.2f} kOhm at {temp_c:g} C, card {card / 1e3:.2f} kOhm")

    # shift applied
    moved = values["vgs_after_v"] - values["vgs_before_v"]
    if abs(moved - shift) > SHIFT_GUARD:
        raise BenchError(f"{label}: DC reference moved {moved * 1e3:+.2f} mV for a {shift * 1e3:+.0f} mV shift")

    signals = waveform.read_wrdata(data, ["osc_p", "osc_v"])
    f_p = _frequency(label, *signals["osc_p"], vdd)
    f_v = _frequency(label, *signals["osc_v"], vdd)
    data.unlink()
    kicks = {name: values[f"kick_gate_{name}_v"] for name, _ in setup.kick_gates} if shift else {}
    return f_p, f_v, moved, kicks


PRINTED = ("r_unit_ohm", "i_sense_a", "vgs_before_v", "vgs_after_v", "isup_op_a")


def kick_names(setup):
    return tuple(f"kick_gate_{name}_v" for name, _ in setup.kick_gates)


def _printed(text, extra=()):
    values = {}
    for line in text.split("\n"):
        name, equals, number = line.partition(" = ")
        if equals and name.strip() in PRINTED + tuple(extra):
            try:
                values[name.strip()] = float(number)
            except ValueError:
                raise BenchError(f"unreadable value in {line.strip()!r}") from None
    return values


def _frequency(label, time, value, vdd):
    edges = waveform.crossings(time, value, vdd / 2)
    edges = edges[edges > SETTLE_S]
    if edges.size < CYCLES + 1:
        raise BenchError(f"{label}: {edges.size} oscillator edges after {SETTLE_S * 1e6:g} us, {CYCLES + 1} needed")
    return waveform.frequency(edges, CYCLES)


def spread(values):
    return max(values) - min(values)


def main():
    header, cells, folder, res, temp_c = command.inputs("trim bench", "TEMP")

    try:
        setup = prepare(Path(cells).read_text(), TOP.read_text())
        require_kick_gates(setup)
    except (OSError, netlist.NetlistError) as error:
        print(f"trim bench failed: {error}", file=sys.stderr)
        return 1
    print(f"note: resistor coefficient restored from the card for every run (sheet {resistor.sheet(res):g} Ohm/sq)")
    print(f"note: {len(setup.nmos)} NMOS shifted in the threshold runs, the DC reference among them")
    print(f"note: {len(setup.rails)} res_xhigh_po nodes checked against the rails at every analysis")
    for note in setup.notes:
        print(note)

    def point(label, at_c, vdd, frequencies, shift=0.0):
        return run(label, folder, header, cells, setup, at_c, res, vdd, shift, frequencies)

    try:
        low = point("trim_10c", decoder.TRIM_LOW_C, TRIM_VDD, (SLOWEST_HZ, FASTEST_HZ))
        # f_P rises with temperature and f_V hardly moves, so the 10 C run bounds both at 60 C.
        high = point("trim_60c", decoder.TRIM_HIGH_C, TRIM_VDD, (MARGIN * min(low[:2]), FASTEST_HZ))
        # The decoder knows the card's nominal coefficient only, as it would on silicon,
        # whatever sheet value the run restored.
        trim = decoder.trim(low[:2], high[:2])
        print(f"trim_gain = {trim.gain:.8g}")
        print(f"trim_offset_k = {trim.offset_k:.8g}")
        print(f"trim_vgs_low_v = {trim.vgs_low:.8g}")
        print(f"trim_vgs_high_v = {trim.vgs_high:.8g}")

        readings, counts, reads = [], [], {}
        slowest = expected_slowest(low, high, temp_c)
        for vdd in SUPPLIES:
            f_p, f_v, _, _ = point(f"read_{vdd:g}v", temp_c, vdd, frequency_band(slowest))
            reads[vdd] = (f_p, f_v)
            slowest = min(f_p, f_v)
            reading = decoder.temperature(trim, f_p)
            readings.append(reading)
            counts += [decoder.frequency_to_count(f_p, 10), decoder.frequency_to_count(f_v, 10)]
            print(f"f_p_khz = {f_p / 1e3:.4f}")
            print(f"f_v_khz = {f_v / 1e3:.4f}")
            print(f"temp_error_c = {reading - temp_c:.4f}")
        print(f"supply_shift_c = {spread(readings):.4f}")

        for shift in SHIFTS:
            slowest = shifted_slowest(reads[TRIM_VDD], shift, trim.vgs_line(temp_c))
            f_p, f_v, moved, kicks = point(f"shift_{shift * 1e3:+.0f}mv", temp_c, TRIM_VDD, frequency_band(slowest), shift)
            for name, volts in kicks.items():
                print(f"kick_gate_{name}_v = {volts:.6g}")
            print(f"shift {shift * 1e3:+.0f} mV: kick gate "
                  + ", ".join(f"{name.upper()} at {volts * 1e3:.1f} mV" for name, volts in kicks.items())
                  + " after the shift")
            reading_c, shift_mv = decoder.decode(trim, f_p, f_v)
            counts += [decoder.frequency_to_count(f_p, 10), decoder.frequency_to_count(f_v, 10)]
            print(f"shift {shift * 1e3:+.0f} mV: decoded {reading_c:.3f} C, read {shift_mv:+.3f} mV, DC reference {moved * 1e3:+.3f} mV")
            print(f"vth_error_mv = {shift_mv - moved * 1e3:.4f}")
        # unsaturated, so that a channel past full scale fails code_range
        print(f"code_max_n10 = {max(counts)}")
    except (BenchError, decoder.DecodeError, waveform.WaveformError, netlist.NetlistError) as error:
        print(f"trim bench failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
