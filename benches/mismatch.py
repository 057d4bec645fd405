# ==============================================================================
# mismatch.py  block figures and trimmed error of one mismatch sample
# ==============================================================================
"""Command bench for one mismatch sample: block figures at every temperature, read through the model.

Every temperature is an ngspice run of its own, because the card's resistor coefficient is restored through a
parameter that is read once per run. The runs of a sample hold the same devices in the same order, so they draw
the same mismatch.
"""

import math
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from mobilitysense import decoder, model, resistor

from . import command, netlist, rails, waveform
from .command import BenchError

# Temperatures
READ_TEMPS_C = (0.0, 10.0, 20.0, 30.0, 40.0, 50.0, 60.0, 70.0)
TRIM_VDD = 1.8

# Guards
FALSE_OP_A = 2e-6
REFERENCE_RANGE_A = (12e-9, 50e-9)
PIN_MARGIN_V = 0.1

# Trip search. The comparator output is held at ground and the trip is the ramp
# voltage at which its pull-up sources TRIP_A into the clamp. That current rises
# from pA to uA within 0.4 mV, so the choice of level hardly moves the trip. After
# the first temperature the search starts from the trip extrapolated from the
# runs before, and falls back to the wide range if the trip lies outside. The
# wide range spans 150 mV either side of VREF, because the comparator's small lvt
# load units give random trip offsets of 40 mV and more under mismatch.
TRIP_A = 1e-7
WIDE_SPAN_V = 0.15
WIDE_STEPS = 12
NARROW_SPAN_V = 0.001
NARROW_STEPS = 4

# Every analysis runs at reltol = 1e-5. At the default an operating point can
# settle with the reference current 0.07% off, and at 1e-4 the transient moves
# the delay share by 0.2% of the period at some temperatures; either is 0.2 C.
RELTOL = 1e-5
REFERENCE_AGREEMENT = 1e-4

# Transient around one trip. The ramp is released START_BELOW_V under its trip,
# its slope is taken from SLOPE_FROM_V to SLOPE_TO_V under the trip, and the next
# ramp is timed at LOW_SHARE of the trip level.
OPEN_S = 0.2e-6
START_BELOW_V = 0.03
SLOPE_FROM_V = 0.02
SLOPE_TO_V = 0.005
LOW_SHARE = 0.15
STEP_S = 25e-9
STOP_MARGIN = 1.5
STOP_SPARE_S = 1.5e-6
NUDGES_V = (3e-6, -11e-6, 29e-6)

# Every false solution prints itself under this name. Only the kit resistor's
# false solution, a res_xhigh_po node more than rails.LIMIT_MV outside the rails,
# is solved again; any other fails the sample.
REJECTED = "op_rejected"

# Nodesets, by schematic path and mapped to the netlist simulated. Newton steps
# from zero can drive the voltage term of res_xhigh_po into overflow.
NODESETS = (
    ("vgn",               0.45),
    ("d1",                1.0),
    ("xcore.xptat.vcn",   0.53),
    ("xcore.xptat.sr",    0.064),
    ("xcore.xptat.rp1",   0.0512),
    ("xcore.xptat.rp2",   0.0384),
    ("xcore.xptat.rp3",   0.0256),
    ("xcore.xptat.rp4",   0.0128),
    ("xcore.xvth.g1",     0.45),
    ("xcore.xvth.vcn",    0.53),
)

# A Newton step from a poor guess can overflow the voltage term of res_xhigh_po.
# ngspice reports it as an error, drops the step and goes on to gmin stepping,
# and the point it then finds is checked like any other, so this one message
# does not fail a run. Every other error does.
OVERFLOW = re.compile(r"^\s*Error: \S+, \S+ out of range for \^\s*$")

# Card instances. mult enters the card only in the mismatch terms, so a large
# mult reads the card's mean value and not this sample's draw of the unit.
CARD_MULT = "1e12"
RAMP_CAP_MODEL = "sky130_fd_pr__cap_mim_m3_1"
RAMP_CAP_PATH = "c.xcard.c1"

ROOT = Path(__file__).resolve().parent.parent
TOP = ROOT / "cells" / "mobilitysense.spice"
TOP_CELL = "mobilitysense"
OSC_CELL = "relax_osc"
RAMP_PORT = "iramp"

CHANNELS = ("p", "v")



@dataclass(frozen=True)
class Setup:
    loads: list
    rails: list
    cap_w_um: float
    cap_l_um: float
    nodesets: list
    notes: list


@dataclass(frozen=True)
class Run:
    temp_c: float
    vdd: float
    point: model.Point
    trips_v: dict
    clamps_v: dict
    c_ramp_eff_f: dict
    c_card_f: float
    rail_excess_mv: float = 0.0


# ------------------------------------------------------------------------------
# Netlist
# ------------------------------------------------------------------------------

def wire_loads(top_text):
    """The analog top's estimated wire capacitors, on this bench's nets (named as the top names them)."""
    loads, inside = [], []
    for line in netlist.logical_lines(top_text):
        words = line.split()
        if words[0] == ".subckt":
            inside.append(words[1])
        elif words[0] == ".ends":
            inside.pop()
        elif inside[-1:] == [TOP_CELL] and words[0].startswith("c"):
            if len(words) < 4:
                raise netlist.NetlistError(f"unreadable wire load {line!r}")
            nodes = ["0" if node == "vssa" else node for node in words[1:3]]
            loads.append(f"{words[0]:10s} {nodes[0]:10s} {nodes[1]:6s} {words[3]}")
    if not loads:
        raise netlist.NetlistError(f"no wire loads in {TOP_CELL}")
    unknown = {node for load in loads for node in load.split()[1:3]} - NETS
    if unknown:
        raise netlist.NetlistError(f"wire loads on nets the bench does not have: {', '.join(sorted(unknown))}")
    return loads


def ramp_capacitor(cells_text):
    """(w, l) in um of the capacitor on the ramp pin of the oscillator."""
    ports, found, inside = None, [], False
    for line in netlist.logical_lines(cells_text):
        words = line.split()
        if words[0] == ".subckt" and len(words) > 1 and words[1] == OSC_CELL:
            inside, ports = True, [word for word in words[2:] if "=" not in word]
        elif words[0] == ".ends" and inside:
            break
        elif inside and RAMP_CAP_MODEL in words and RAMP_PORT in words[1:3]:
            sizes = dict(word.split("=", 1) for word in words if "=" in word)
            try:
                found.append((float(sizes["w"]), float(sizes["l"])))
            except (KeyError, ValueError):
                raise netlist.NetlistError(f"ramp capacitor without a plain w and l: {line!r}") from None
    if ports is None or RAMP_PORT not in ports:
        raise netlist.NetlistError(f"no {OSC_CELL} with a port {RAMP_PORT.upper()}")
    if len(found) != 1:
        raise netlist.NetlistError(f"{len(found)} {RAMP_CAP_MODEL} on {RAMP_PORT.upper()} in {OSC_CELL}, expected one")
    return found[0]


def prepare(cells_text, top_text):
    loads = wire_loads(top_text)
    width, length = ramp_capacitor(cells_text)
    top = bench_lines(TRIM_VDD, loads) + card_lines(width, length)
    nodes = rails.resistor_nodes(cells_text, top)
    if not nodes:
        raise netlist.NetlistError("the netlist holds no res_xhigh_po unit to check against the rails")
    hierarchy = netlist.Hierarchy(cells_text, top)
    nodesets, notes = [], []
    for path, value in NODESETS:
        name = hierarchy.node(path)
        if name is None:
            notes.append(f"note: no net {path} in this netlist, so its nodeset is dropped")
        else:
            nodesets.append((name, value))
    return Setup(loads, nodes, width, length, nodesets, notes)


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

NETS = {"0", "vdda", "vref", "en", "ibp", "ibv", "vgn", "d1", "ramp_p", "ramp_v", "cmp_p", "cmp_v",
        "cmp_out_p", "cmp_out_v", "osc_p", "osc_v"}


def bench_lines(vdd, loads):
    """The bench's own top level: the channels as the analog top wires them, with ammeters and clamps."""
    nmos = "sky130_fd_pr__nfet_01v8"
    return [
        "* supply, reference and enable",
        f"vsup       vsup       0      {vdd}",
        "rsup       vsup       vdda   1",
        f"vref_src   vref_src   0      {model.VREF_V}",
        "rref       vref_src   vref   10k",
        f"ven        en_src     0      {vdd}",
        "ren        en_src     en     10k",
        "",
        "* references with their loops joined, currents out of IBP and IBV",
        "xcore      vdda 0 ibp_core ibv_core vgn vgn d1 d1 bias_core",
        "vam_ibp    ibp        ibp_core    0",
        "vam_ibv    ibv        ibv_core    0",
        "",
        "* mirror bank, every copy through an ammeter",
        "xbank      vdda 0 ibp ibv en ramp_p_copy cmp_p_copy ramp_v_copy cmp_v_copy mirror_bank",
        "vam_ramp_p ramp_p_copy ramp_p 0",
        "vam_cmp_p  cmp_p_copy  cmp_p  0",
        "vam_ramp_v ramp_v_copy ramp_v 0",
        "vam_cmp_v  cmp_v_copy  cmp_v  0",
        "",
        "* oscillators and buffers",
        "xosc_p     vdda 0 vref en ramp_p cmp_p cmp_out_p relax_osc",
        "xosc_v     vdda 0 vref en ramp_v cmp_v cmp_out_v relax_osc",
        "xbuf_p     vdda 0 en cmp_out_p osc_p out_buffer",
        "xbuf_v     vdda 0 en cmp_out_v osc_v out_buffer",
        "",
        "* wire loads of the analog top and logic input loads",
        *loads,
        "cl_p       osc_p      0      5f",
        "cl_v       osc_v      0      5f",
        "",
        "* Ramp and comparator-output clamps. The switches are on for every operating",
        "* point and open at the start of the transient, and the long ramp switch keeps",
        "* its leakage well below that of the reset device.",
        f"vgate      gate       0      pwl(0 {vdd} {OPEN_S} {vdd} {OPEN_S + 20e-9} -0.3)",
        f"vclamp_p   clamp_p    0      {model.VREF_V / 2}",
        f"vclamp_v   clamp_v    0      {model.VREF_V / 2}",
        f"xsw_ramp_p ramp_p     gate   clamp_p    0 {nmos} w=0.42 l=4   ad=0.12 as=0.12 pd=1.42 ps=1.42",
        f"xsw_ramp_v ramp_v     gate   clamp_v    0 {nmos} w=0.42 l=4   ad=0.12 as=0.12 pd=1.42 ps=1.42",
        f"xsw_out_p  cmp_out_p  gate   sink_p     0 {nmos} w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42",
        f"xsw_out_v  cmp_out_v  gate   sink_v     0 {nmos} w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42",
        "vam_out_p  sink_p     0      0",
        "vam_out_v  sink_v     0      0",
    ]


def card_lines(cap_w_um, cap_l_um):
    return [
        "* unit resistor and ramp capacitor of the card",
        f"xunit      runit      0 0    sky130_fd_pr__res_xhigh_po w={resistor.UNIT_W_UM} l={resistor.UNIT_L_UM} mult={CARD_MULT}",
        "vunit      runit      0      0.01",
        f"xcard      ccard      0      {RAMP_CAP_MODEL} w={cap_w_um:g} l={cap_l_um:g} mult={CARD_MULT}",
        "vcard      ccard      0      0",
    ]


# Supply current of an analysis, least only, less what the clamps sink from the comparator outputs
SUPPLY = "vecmin(-i(vsup) - i(vam_out_p) - i(vam_out_v))"


def check_lines(setup, start=""):
    """Control lines that print the supply, the pins and the reference currents of an analysis.

    Each pin voltage is printed as its least and its greatest value, and the supply current, least only, leaves
    out what the clamps sink from the comparator outputs. The reference currents are taken at start, because
    in a transient they carry the displacement current of every ramp reset.
    """
    return [
        f"let op_isup = {SUPPLY}",
        *(f"let op_{name}_{bound} = vec{bound}({vector})" for bound in ("min", "max")
          for name, vector in (("pin_p", "v(ibp)"), ("pin_v", "v(ibv)"))),
        *(f"let op_{name}_{bound} = {vector}{start}" for bound in ("min", "max")
          for name, vector in (("i_p", "i(vam_ibp)"), ("i_v", "i(vam_ibv)"))),
        'echo "op_check = $&op_isup $&op_pin_p_min $&op_pin_v_min $&op_i_p_min $&op_i_v_min'
        ' $&op_pin_p_max $&op_pin_v_max $&op_i_p_max $&op_i_v_max"',
        *rails.check_lines(setup.rails),
    ]


def solve_lines(vdd, analysis, again, nodes, start=""):
    """An analysis, redone with the clamps moved by each of NUDGES_V in turn while its operating point is false
    and a res_xhigh_po node of it lies more than rails.LIMIT_MV outside the rails.

    Some clamp voltages give the kit resistor's false solution from any start, while a few uV away the same
    circuit solves. A solution that is false in another way is not solved again, and neither is one still false
    after the last nudge. Every rejected solution prints a line "op_rejected = RAIL_MV ISUP_A RETRIED": how far
    the worst of nodes lies outside the rails in mV, the least supply current as op_check prints it, and 1 where
    it is solved again or 0 where not. again(nudge) gives the alters for a nudge. The search reads the ramp node
    itself, not the clamp.
    """
    low, high = REFERENCE_RANGE_A
    pins = " | ".join(f"(vecmin(v({pin})) lt {PIN_MARGIN_V}) | (vecmax(v({pin})) gt {vdd - PIN_MARGIN_V})"
                      for pin in ("ibp", "ibv"))
    currents = " | ".join(f"(i({meter}){start} lt {low}) | (i({meter}){start} gt {high})" for meter in ("vam_ibp", "vam_ibv"))
    worst = rails.worst_lines(nodes)
    echo = f'echo "{REJECTED} = $&op_rail_mv $&op_isup'

    def attempt(nudges):
        lines = [analysis,
                 f"let op_false = {pins} | {currents}",
                 "if op_false",
                 *(f"  {line}" for line in worst),
                 "  let op_rail_mv = 1e3 * rails_worst",
                 f"  let op_isup = {SUPPLY}"]
        if nudges:
            lines += [f"  if op_rail_mv gt {rails.LIMIT_MV:g}",
                      f'    {echo} 1"',
                      *(f"    {line}" for line in again(nudges[0])),
                      *(f"    {line}" for line in attempt(nudges[1:])),
                      "  else",
                      f'    {echo} 0"',
                      "  end"]
        else:
            lines += [f'  {echo} 0"']
        return lines + ["end"]

    return attempt(NUDGES_V)


def clamp_lines(variable, nudge=0.0):
    """Alters that set each clamp to the control variable variable_CHANNEL, moved by nudge volts."""
    lines = []
    for channel in CHANNELS:
        if nudge:
            sign = "+" if nudge > 0 else "-"
            lines += [f"let nudged = ${variable}_{channel} {sign} {abs(nudge)}", f"alter vclamp_{channel} dc = nudged"]
        else:
            lines += [f"alter vclamp_{channel} dc = ${variable}_{channel}"]
    return lines


def nudged(variable):
    return lambda nudge: clamp_lines(variable, nudge)


def search_lines(setup, vdd, brackets, steps):
    """Bisection of both trips at once; every step prints its ramp voltage and clamp current."""
    lines = []
    for channel in CHANNELS:
        low, high = brackets[channel]
        lines += [f'set low_{channel} = "{low:.6f}"', f'set high_{channel} = "{high:.6f}"']
    lines += [f"repeat {steps}"]
    for channel in CHANNELS:
        lines += [f"  let mid = ($low_{channel} + $high_{channel}) / 2",
                  f'  set mid_{channel} = "$&mid"']
    steps_lines = clamp_lines("mid") + solve_lines(vdd, "op", nudged("mid"), setup.rails) + check_lines(setup)
    lines += ["  " + line for line in steps_lines]
    for channel in CHANNELS:
        lines += [f"  let trip_in = v(ramp_{channel})",
                  f"  let trip_out = i(vam_out_{channel})",
                  f'  echo "search_{channel} = $&trip_in $&trip_out"',
                  f"  if trip_out > {TRIP_A}",
                  f'    set high_{channel} = "$mid_{channel}"',
                  "  else",
                  f'    set low_{channel} = "$mid_{channel}"',
                  "  end"]
    lines += ["end"]
    for channel in CHANNELS:
        lines += [f'echo "clamp_{channel}_v = $low_{channel} $high_{channel}"']
    return lines


def head_lines(title, header, cells, setup, temp_c, res, vdd, top, brackets, steps, alters=()):
    """A block run's deck up to the trip search: includes, top level, card, nodesets and the search.

    alters are control lines run ahead of the search, such as threshold shifts.
    """
    return [
        title,
        f'.include "{header}"',
        f".temp {temp_c}",
        resistor.restore_line(temp_c, res),
        f'.include "{cells}"',
        "",
        *top,
        "",
        *card_lines(setup.cap_w_um, setup.cap_l_um),
        "",
        *(f".nodeset v({name})={value}" for name, value in setup.nodesets),
        "",
        ".control",
        f"option reltol={RELTOL}",
        *alters,
        *search_lines(setup, vdd, brackets, steps),
    ]


def mean_lines(setup, vdd):
    """Both ramps clamped at half their trip level, solved and checked."""
    lines = []
    for channel in CHANNELS:
        lines += [f"let mean = ($low_{channel} + $high_{channel}) / 4", f'set mean_{channel} = "$&mean"']
    return lines + [*clamp_lines("mean"), *solve_lines(vdd, "op", nudged("mean"), setup.rails), *check_lines(setup)]


def deck(header, cells, setup, temp_c, res, vdd, brackets, steps, data, alters=()):
    lines = [
        *head_lines(f"* mismatch run at {temp_c:g} C, {vdd:g} V", header, cells, setup, temp_c, res, vdd,
                    bench_lines(vdd, setup.loads), brackets, steps, alters),
        "",
        "* ramp copies at the ramp's mean voltage",
        *mean_lines(setup, vdd),
        "let r_unit = 0.01 / (-i(vunit))",
        'echo "r_unit_ohm = $&r_unit"',
        f"let c_card = @{RAMP_CAP_PATH}[capacitance]",
        'echo "c_card_f = $&c_card"',
        "let vref_op = v(vref)",
        'echo "vref_v = $&vref_op"',
    ]
    for channel in CHANNELS:
        lines += [f"let copy = i(vam_ramp_{channel})",
                  f'echo "ramp_{channel}_a = $&copy"',
                  f"let copy = i(vam_cmp_{channel})",
                  f'echo "cmp_{channel}_a = $&copy"']
    lines += [
        "",
        "* transient from just below the trip to the next ramp's low level",
        f"let slope = i(vam_ramp_p) / c_card",
        f"let stop = ({START_BELOW_V} + {LOW_SHARE} * $high_p) / slope",
        f"let slope = i(vam_ramp_v) / c_card",
        f"let other = ({START_BELOW_V} + {LOW_SHARE} * $high_v) / slope",
        "if other > stop",
        "  let stop = other",
        "end",
        f"let stop = {OPEN_S + STOP_SPARE_S} + {STOP_MARGIN} * stop",
        'set stop = "$&stop"',
    ]
    for channel in CHANNELS:
        lines += [f"let start = $low_{channel} - {START_BELOW_V}", f'set start_{channel} = "$&start"']
    lines += [
        *clamp_lines("start"),
        *rails.save_lines(setup.rails),
        "save v(ramp_p) v(ramp_v) v(osc_p) v(osc_v) i(vsup) v(ibp) v(ibv) i(vam_ibp) i(vam_ibv) i(vam_out_p) i(vam_out_v)",
        *solve_lines(vdd, f"tran {STEP_S} $stop", nudged("start"), setup.rails, "[0]"),
        *check_lines(setup, "[0]"),
        f"wrdata {data.name} v(ramp_p) v(ramp_v) v(osc_p) v(osc_v)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------------------
# Log
# ------------------------------------------------------------------------------

PRINTED = ("r_unit_ohm", "c_card_f", "vref_v",
           *(f"{name}_{channel}_{unit}" for channel in CHANNELS for name, unit in
             (("ramp", "a"), ("cmp", "a"))))


def printed(text):
    """Single figures, op_check rows, search steps as (ramp V, clamp A) and the clamp voltage at each trip."""
    values, checks, search, clamps = {}, [], {channel: [] for channel in CHANNELS}, {}
    for line in text.split("\n"):
        name, equals, rest = line.partition(" = ")
        name = name.strip()
        if not equals:
            continue
        try:
            numbers = [float(word) for word in rest.split()]
        except ValueError:
            if name in PRINTED or name == "op_check" or name.startswith(("search_", "clamp_")):
                raise BenchError(f"unreadable value in {line.strip()!r}") from None
            continue
        if name in PRINTED and len(numbers) == 1:
            values[name] = numbers[0]
        elif name == "op_check" and len(numbers) == 9:
            checks.append(numbers)
        elif name.startswith("search_") and name[7:] in search and len(numbers) == 2:
            search[name[7:]].append(tuple(numbers))
        elif name.startswith("clamp_") and name[6] in search and len(numbers) == 2:
            clamps[name[6]] = 0.5 * (numbers[0] + numbers[1])
        elif name in PRINTED or name == "op_check" or name.startswith(("search_", "clamp_")):
            raise BenchError(f"unexpected count of values in {line.strip()!r}")
    return values, checks, search, clamps


@dataclass(frozen=True)
class Rejection:
    rail_mv: float
    isup_a: float
    retried: bool


def rejections(label, text):
    """Every rejected solution that a log prints, in order; a line that can't be read fails."""
    found = []
    for line in text.split("\n"):
        if not re.match(rf"\s*{REJECTED}\b", line):
            continue
        unreadable = BenchError(f"{label}: unreadable rejected solution {line.strip()!r}")
        _, _, rest = line.partition(" = ")
        try:
            rail_mv, isup_a, retried = (float(word) for word in rest.split())
        except ValueError:
            raise unreadable from None
        if not (math.isfinite(rail_mv) and math.isfinite(isup_a)) or retried not in (0.0, 1.0):
            raise unreadable
        if retried and not rail_mv > rails.LIMIT_MV:
            raise BenchError(f"{label}: a solution {rail_mv:.4g} mV outside the rails was solved again,"
                             f" within the {rails.LIMIT_MV:g} mV that the deck allows: {line.strip()!r}")
        found.append(Rejection(rail_mv, isup_a, bool(retried)))
    return found


def check_rejections(label, found, log):
    """A note for every rejected solution; fails on the first that was not solved again, else returns their count."""
    for one in found:
        action = "solved again a few uV away" if one.retried else "not solved again"
        print(f"{label}: rejected a false operating point, res_xhigh_po {one.rail_mv:.1f} mV outside the rails,"
              f" {one.isup_a * 1e6:.4g} uA from the supply; {action}")
    for one in found:
        if one.retried:
            continue
        if one.rail_mv > rails.LIMIT_MV:
            reason = f"still false after all {len(NUDGES_V)} nudges"
        else:
            reason = f"not the kit resistor's false solution (limit {rails.LIMIT_MV:g} mV), so not solved again"
        raise BenchError(f"{label}: false operating point, res_xhigh_po {one.rail_mv:.1f} mV outside the rails,"
                         f" {one.isup_a * 1e6:.4g} uA from the supply; {reason}; see {log}")
    return len(found)


def check_operating_points(label, checks, vdd, count):
    if len(checks) != count:
        raise BenchError(f"{label} printed {len(checks)} operating-point checks for {count} operating points")
    low, high = REFERENCE_RANGE_A
    for isup, *bounds in checks:
        if not isup < FALSE_OP_A:
            raise BenchError(f"{label}: false operating point, {isup * 1e6:.2f} uA from the supply")
        pin_p, pin_v, current_p, current_v = zip(bounds[:4], bounds[4:])
        for name, pin in (("IBP", pin_p), ("IBV", pin_v)):
            if not PIN_MARGIN_V < min(pin) <= max(pin) < vdd - PIN_MARGIN_V:
                raise BenchError(f"{label}: {name} reaches {min(pin):.4g} to {max(pin):.4g} V,"
                                 f" outside {PIN_MARGIN_V:g} to {vdd - PIN_MARGIN_V:g} V")
        for name, current in (("IBP", current_p), ("IBV", current_v)):
            if not low <= min(current) <= max(current) <= high:
                raise BenchError(f"{label}: {min(current) * 1e9:.2f} to {max(current) * 1e9:.2f} nA out of {name},"
                                 f" outside {low * 1e9:g} to {high * 1e9:g} nA")


def trip_voltage(label, channel, steps):
    """Ramp voltage at which the clamp current reaches TRIP_A, from the search steps."""
    below = [step for step in steps if step[1] <= TRIP_A]
    above = [step for step in steps if step[1] > TRIP_A]
    if not below or not above:
        raise BenchError(f"{label}: the {channel.upper()} comparator did not trip inside its search range")
    (v_low, i_low), (v_high, i_high) = max(below), min(above)
    if not v_low < v_high:
        raise BenchError(f"{label}: the {channel.upper()} comparator's output does not rise with its input")
    if i_low <= 0.0:
        return 0.5 * (v_low + v_high)
    share = (math.log(TRIP_A) - math.log(i_low)) / (math.log(i_high) - math.log(i_low))
    return v_low + share * (v_high - v_low)


def ramp_timing(label, channel, time, ramp, trip_v):
    """(slope, delay) of the ramp around its first trip after the clamps open.

    The delay runs from the ramp's crossing of its trip level to the start of the next ramp, taken where a line
    of the measured slope through its crossing of LOW_SHARE of the trip level meets ground.
    """
    keep = time > OPEN_S
    time, ramp = time[keep], ramp[keep]
    name = channel.upper()
    first = waveform.crossings(time, ramp, trip_v - SLOPE_FROM_V)
    if first.size == 0:
        raise BenchError(f"{label}: the {name} ramp never rose to {SLOPE_FROM_V * 1e3:g} mV under its trip")
    second = waveform.crossings(time, ramp, trip_v - SLOPE_TO_V)
    second = second[second > first[0]]
    trips = waveform.crossings(time, ramp, trip_v)
    trips = trips[trips > first[0]]
    if second.size == 0 or trips.size == 0:
        raise BenchError(f"{label}: the {name} ramp never reached its trip level")
    lows = waveform.crossings(time, ramp, LOW_SHARE * trip_v)
    lows = lows[lows > trips[0]]
    if lows.size == 0:
        raise BenchError(f"{label}: the {name} ramp did not start again after its trip")
    slope = (SLOPE_FROM_V - SLOPE_TO_V) / (second[0] - first[0])
    return slope, float(lows[0] - LOW_SHARE * trip_v / slope - trips[0])


def single_trip(label, channel, edges, time, ramp, trip_v):
    """The buffer switches once in the transient, and not before the ramp has come within SLOPE_TO_V of its trip.

    An edge before that, or a second one, is the comparator latch leaving its state without a trip, as a solver
    jump does, and the delay timed from it would be wrong.
    """
    name = channel.upper()
    edges = edges[edges > OPEN_S]
    if edges.size == 0:
        raise BenchError(f"{label}: the {name} buffer did not switch at the trip")
    if edges.size > 1:
        raise BenchError(f"{label}: the {name} buffer switched {edges.size} times where the ramp tripped once,"
                         f" at {', '.join(f'{edge * 1e6:.4f}' for edge in edges)} us")
    keep = time > OPEN_S
    near = waveform.crossings(time[keep], ramp[keep], trip_v - SLOPE_TO_V)
    if near.size == 0 or edges[0] < near[0]:
        raise BenchError(f"{label}: the {name} buffer switched at {edges[0] * 1e6:.4f} us, before its ramp came"
                         f" within {SLOPE_TO_V * 1e3:g} mV of the trip")


# ------------------------------------------------------------------------------
# Run
# ------------------------------------------------------------------------------

def run(label, folder, header, cells, setup, temp_c, res, vdd, brackets, steps, alters=()):
    path = folder / f"{label}.sp"
    data = folder / f"{label}.txt"
    path.write_text(deck(header, cells, setup, temp_c, res, vdd, brackets, steps, data, alters))
    data.unlink(missing_ok=True)
    returncode, text, notes, log = command.simulate(path, folder)
    values, checks, search, clamps = printed(text)
    retries = check_rejections(label, rejections(label, text), log)
    check_operating_points(label, checks, vdd, steps + 2)
    overflows = command.check_log(label, returncode, text, notes, log, allowed=OVERFLOW)
    missing = set(PRINTED) - set(values) | {f"clamp_{channel}_v" for channel in CHANNELS if channel not in clamps}
    if missing:
        raise BenchError(f"{label} printed no {', '.join(sorted(missing))}; see {log}")
    excess = command.rail_excess(label, text, steps + 2, log)
    card = command.check_unit(label, values["r_unit_ohm"], temp_c, res)

    # block figures
    reference = {"p": checks[-2][3], "v": checks[-2][4]}
    for row in checks:
        for channel, current in zip(CHANNELS, row[3:5]):
            if abs(current / reference[channel] - 1.0) > REFERENCE_AGREEMENT:
                raise BenchError(f"{label}: the {channel.upper()} reference reads {current * 1e9:.4f} nA at one analysis"
                                 f" and {reference[channel] * 1e9:.4f} nA at another, so one did not settle")
    if overflows:
        print(f"{label}: {overflows} Newton steps overflowed the voltage term of res_xhigh_po;"
              " every analysis that followed passed its checks")
    if retries:
        print(f"{label}: {retries} false operating points solved again a few uV away; every analysis that followed"
              " passed its checks")
    signals = waveform.read_wrdata(data, ["ramp_p", "ramp_v", "osc_p", "osc_v"])
    channels, trips, c_eff = {}, {}, {}
    for channel in CHANNELS:
        trip = trip_voltage(label, channel, search[channel])
        slope, delay = ramp_timing(label, channel, *signals[f"ramp_{channel}"], trip)
        single_trip(label, channel, waveform.crossings(*signals[f"osc_{channel}"], vdd / 2),
                    *signals[f"ramp_{channel}"], trip)
        trips[channel] = trip
        c_eff[channel] = values[f"ramp_{channel}_a"] / slope
        channels[channel] = model.Channel(
            ratio=values[f"ramp_{channel}_a"] / reference[channel],
            current_a=reference[channel],
            c_ramp_f=values["c_card_f"],
            offset_v=trip - values["vref_v"],
            delay_share=model.delay_share(delay, slope, trip),
        )
    data.unlink()
    print(f"{label}: unit resistor {values['r_unit_ohm'] / 1e3:.2f} kOhm, card {card / 1e3:.2f} kOhm;"
          f" worst res_xhigh_po node {excess:.3g} mV outside the rails")
    return Run(temp_c, vdd, model.Point(temp_c, channels["p"], channels["v"]), trips, clamps, c_eff, values["c_card_f"],
               excess)


def expected_clamps(runs, temp_c):
    """Clamp voltages at the trips at temp_c, extrapolated from the last two runs or the last one; {} before the first."""
    if not runs:
        return {}
    if len(runs) == 1 or runs[-1].temp_c == runs[-2].temp_c:
        return dict(runs[-1].clamps_v)
    last, before = runs[-1], runs[-2]
    share = (temp_c - last.temp_c) / (last.temp_c - before.temp_c)
    return {channel: last.clamps_v[channel] + share * (last.clamps_v[channel] - before.clamps_v[channel])
            for channel in CHANNELS}


def report(runs):
    """Block figures of every read temperature as name = number lines."""
    for one in runs:
        tag = f"{one.temp_c:g}c"
        for channel, figures in (("p", one.point.p), ("v", one.point.v)):
            print(f"i_{channel}_na_{tag} = {figures.current_a * 1e9:.5f}")
            print(f"a_{channel}_{tag} = {figures.ratio:.6f}")
            print(f"vos_{channel}_mv_{tag} = {figures.offset_v * 1e3:.4f}")
            print(f"delta_{channel}_pct_{tag} = {figures.delay_share * 100:.4f}")
            print(f"f_{channel}_model_khz_{tag} = {figures.frequency() / 1e3:.5f}")
            print(f"c_eff_{channel}_pf_{tag} = {one.c_ramp_eff_f[channel] * 1e12:.5f}")
    print(f"c_ramp_pf = {runs[0].c_card_f * 1e12:.5f}")


def main():
    header, cells, folder, res, vdd = command.inputs("mismatch bench", "VDD")

    try:
        setup = prepare(Path(cells).read_text(), TOP.read_text())
    except (OSError, netlist.NetlistError) as error:
        print(f"mismatch bench failed: {error}", file=sys.stderr)
        return 1
    print(f"note: sample seed {os.environ.get('SIGNOFF_SEED', 'unset')}, read at {', '.join(f'{t:g}' for t in READ_TEMPS_C)} C"
          f" and {vdd:g} V, trimmed at {decoder.TRIM_LOW_C:g} and {decoder.TRIM_HIGH_C:g} C, {TRIM_VDD:g} V")
    print(f"note: resistor coefficient restored from the card for every run (sheet {resistor.sheet(res):g} Ohm/sq)")
    print(f"note: {len(setup.rails)} res_xhigh_po nodes checked against the rails at every analysis")
    for note in setup.notes:
        print(note)

    wide = {channel: (model.VREF_V - WIDE_SPAN_V, model.VREF_V + WIDE_SPAN_V) for channel in CHANNELS}
    done = []

    def point(temp_c, supply):
        label = f"run_{temp_c:g}c_{supply:g}v"
        guess = expected_clamps(done, temp_c)
        if guess:
            narrow = {channel: (guess[channel] - NARROW_SPAN_V, guess[channel] + NARROW_SPAN_V) for channel in CHANNELS}
            try:
                one = run(label, folder, header, cells, setup, temp_c, res, supply, narrow, NARROW_STEPS)
            except BenchError as error:
                if "did not trip inside its search range" not in str(error):
                    raise
                print(f"{label}: trip outside {NARROW_SPAN_V * 1e3:g} mV of its guess, searched again over {WIDE_SPAN_V * 1e3:g} mV")
                one = run(label, folder, header, cells, setup, temp_c, res, supply, wide, WIDE_STEPS)
        else:
            one = run(label, folder, header, cells, setup, temp_c, res, supply, wide, WIDE_STEPS)
        done.append(one)
        return one

    try:
        reads = [point(temp_c, vdd) for temp_c in READ_TEMPS_C]
        trims = [next((one for one in reads if one.temp_c == temp_c and one.vdd == TRIM_VDD), None) or
                 point(temp_c, TRIM_VDD) for temp_c in (decoder.TRIM_LOW_C, decoder.TRIM_HIGH_C)]
        errors = model.temperature_errors([one.point for one in reads], [one.point for one in trims])
        report(reads)
        for temp_c, error in errors.items():
            print(f"temp_error_c_{temp_c:g}c = {error:.4f}")
        print(f"temp_error_max_c = {model.signed_worst(errors):.4f}")
    except (BenchError, model.ModelError, decoder.DecodeError, waveform.WaveformError) as error:
        print(f"mismatch bench failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
