# ==============================================================================
# test_mismatch.py  mismatch bench decks, trip search and ramp timing
# ==============================================================================

import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from benches import mismatch, netlist
from mobilitysense import model, resistor

ROOT = Path(__file__).resolve().parent.parent
TOP = (ROOT / "cells" / "mobilitysense.spice").read_text()


def project_cells():
    parts = []
    for name in ("ptat_ref", "vth_ref", "bias_core", "mirror_bank", "relax_osc", "out_buffer"):
        text = (ROOT / "cells" / f"{name}.spice").read_text()
        parts.append("\n".join(line for line in text.split("\n") if not line.lower().startswith(".include")))
    return "\n".join(parts)


def make_deck(temp_c=40.0, res="high"):
    setup = mismatch.prepare(project_cells(), TOP)
    brackets = {channel: (0.49, 0.51) for channel in mismatch.CHANNELS}
    return mismatch.deck("h.spice", "c.spice", setup, temp_c, res, 1.8, brackets, 5, Path("d.txt"))


# ------------------------------------------------------------------------------
# Netlist and deck
# ------------------------------------------------------------------------------

def test_prepare_reads_the_project():
    setup = mismatch.prepare(project_cells(), TOP)
    assert (setup.cap_w_um, setup.cap_l_um) == (16.0, 16.0)
    assert any(load.split()[1] == "ramp_p" for load in setup.loads)
    assert "runit" in setup.rails and any(node.startswith("xcore.") for node in setup.rails)


def test_deck_restores_the_coefficient_once():
    text = make_deck()
    assert text.count(resistor.restore_line(40.0, "high")) == 1
    assert re.findall(r"(?m)^\.temp .*$", text) == [".temp 40.0"]
    assert not re.search(r"(?mi)^\s*(\.step|\.dc|dc )", text)
    assert "option reltol=1e-05" in text and text.count("mult=1e12") == 2


def test_false_point_is_solved_again_nudged():
    lines = mismatch.solve_lines(1.8, "op", mismatch.nudged("mid"), ["a"])
    assert sum(line.strip() == "op" for line in lines) == 1 + len(mismatch.NUDGES_V)
    assert sum(line.strip() == "if op_false" for line in lines) == 1 + len(mismatch.NUDGES_V)
    assert "let nudged = $mid_p - 1.1e-05" in [line.strip() for line in lines]


def branches(text):
    """(line, enclosing conditions) for every line of a deck; a condition in its else branch reads
    'not CONDITION', and a loop reads as its keyword."""
    stack, found = [], []
    for line in text.split("\n"):
        words = line.split()
        if words[:1] in (["if"], ["repeat"], ["while"], ["foreach"]):
            found.append((line.strip(), list(stack)))
            stack.append(" ".join(words[1:]) if words[0] == "if" else words[0])
        elif words == ["else"]:
            stack[-1] = "not " + stack[-1]
        elif words == ["end"]:
            stack.pop()
        else:
            found.append((line.strip(), list(stack)))
    assert not stack
    return found


def test_retry_only_behind_the_rail_test():
    text = make_deck()
    rail_test = f"op_rail_mv gt {mismatch.rails.LIMIT_MV:g}"
    assert "op_retry" not in text and rail_test == "op_rail_mv gt 50"
    retries = [(line, stack) for line, stack in branches(text) if "op_false" in stack]
    redone = [stack for line, stack in retries if line.startswith(("op", "tran ", "alter ")) or line.endswith(' 1"')]
    # three solves (search step, mean, transient), each with an analysis, two alters and a note per nudge
    assert len(redone) == 3 * 4 * len(mismatch.NUDGES_V)
    assert all(stack[-2:] == ["op_false", rail_test] for stack in redone)
    kept = [stack for line, stack in retries
            if line.startswith(f'echo "{mismatch.REJECTED} =') and line.endswith(' 0"')]
    assert len(kept) == 3 * (1 + len(mismatch.NUDGES_V))
    assert all(stack[-1] in ("op_false", "not " + rail_test) for stack in kept)


# A stand-in for the bench: both reference pins through their ammeters, the
# comparator-output ammeters and two res_xhigh_po nodes held by sources.
SOLVE_DECK = """solve lines
vsup     vsup    0        1.8
rsup     vsup    vdda     1
rload    vdda    0        100k
vpin_p   pin_p   0        1.75
vam_ibp  pin_p   ibp      0
rp       ibp     0        40meg
vpin_v   pin_v   0        1.0
vam_ibv  pin_v   ibv      0
rv       ibv     0        40meg
vam_out_p out_p  0        0
rout_p   out_p   0        1meg
vam_out_v out_v  0        0
rout_v   out_v   0        1meg
va       a       0        {a}
ra       a       0        1k
vb       b       0        {b}
rb       b       0        1k
.control
{lines}
.endc
.end
"""


def solve_in_ngspice(tmp_path, a, b, again):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on the path")
    lines = mismatch.solve_lines(1.8, "op", again, ["a", "b"])
    (tmp_path / "deck.sp").write_text(SOLVE_DECK.format(a=a, b=b, lines="\n".join(lines)))
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=60)
    assert done.returncode == 0, done.stdout + done.stderr
    return done.stdout


def mends(nudge):
    return ["alter vpin_p dc = 1.0"]


@pytest.mark.parametrize("a, b", [(13.7, -0.003), (-0.003, 13.7)])
def test_resistor_false_solution_is_solved_again_in_ngspice(tmp_path, capsys, a, b):
    text = solve_in_ngspice(tmp_path, a, b, mends)
    found = mismatch.rejections("x", text)
    assert len(found) == 1 and found[0].retried
    assert found[0].rail_mv == pytest.approx(11900.0, abs=0.1)
    assert found[0].isup_a == pytest.approx(1.8 / 100001, rel=1e-4)
    assert mismatch.check_rejections("x", found, "x.log") == 1
    assert "res_xhigh_po 11900.0 mV outside the rails, 18 uA from the supply" in capsys.readouterr().out


def test_other_false_solution_is_kept_in_ngspice(tmp_path):
    text = solve_in_ngspice(tmp_path, 1.803, 0.9, mends)
    found = mismatch.rejections("x", text)
    assert [(one.rail_mv, one.retried) for one in found] == [(pytest.approx(3.0, abs=0.05), False)]
    with pytest.raises(mismatch.BenchError, match="not the kit resistor's false solution"):
        mismatch.check_rejections("x", found, "x.log")


def test_solution_false_after_every_nudge_fails_in_ngspice(tmp_path):
    text = solve_in_ngspice(tmp_path, 13.7, 0.9, lambda nudge: [f"alter va dc = {13.7 + nudge}"])
    found = mismatch.rejections("x", text)
    assert [one.retried for one in found] == [True] * len(mismatch.NUDGES_V) + [False]
    with pytest.raises(mismatch.BenchError, match="still false after all 3 nudges"):
        mismatch.check_rejections("x", found, "x.log")


def test_only_the_overflow_message_is_let_through():
    assert mismatch.OVERFLOW.search("Error: 4.28849e+177, 2 out of range for ^")
    assert not mismatch.OVERFLOW.search("Error: no such vector vam_ibp#branch")
    assert not mismatch.OVERFLOW.search("Error: 4.2e+177, 2 out of range for ^ in tran")


def test_missing_ramp_capacitor_raises():
    cells = project_cells().replace("sky130_fd_pr__cap_mim_m3_1 w=16 l=16", "sky130_fd_pr__cap_mim_m3_2 w=16 l=16")
    with pytest.raises(netlist.NetlistError):
        mismatch.prepare(cells, TOP)


def test_missing_wire_loads_raise():
    top = "\n".join(line for line in TOP.split("\n") if not line.startswith("cw_"))
    with pytest.raises(netlist.NetlistError):
        mismatch.prepare(project_cells(), top)


# ------------------------------------------------------------------------------
# Log
# ------------------------------------------------------------------------------

def test_printed_reads_every_kind():
    text = "\n".join([
        "op_check = 3e-07 1.29 1.28 2.5e-08 2.7e-08 1.29 1.28 2.5e-08 2.7e-08",
        "search_p = 0.4905 1.5E-12",
        "clamp_v_v = 0.488 0.489",
        "r_unit_ohm = 535578",
        "res_rail_excess_mv = 0",
    ])
    values, checks, search, clamps = mismatch.printed(text)
    assert values == {"r_unit_ohm": 535578.0}
    assert len(checks) == 1 and search["p"] == [(0.4905, 1.5e-12)]
    assert clamps == {"v": pytest.approx(0.4885)}


@pytest.mark.parametrize("line", ["op_check = 3e-07 1.29 x", "search_v = 0.49", "r_unit_ohm = 1 2", "c_card_f = nan5"])
def test_printed_garbled_raises(line):
    with pytest.raises(mismatch.BenchError):
        mismatch.printed(line)


def test_rejected_resistor_solution_then_a_good_one_passes(capsys):
    text = "\n".join([
        "op_rejected = 11900 1.23e-05 1",
        "op_check = 3e-07 1.29 1.28 2.5e-08 2.7e-08 1.29 1.28 2.5e-08 2.7e-08",
    ])
    assert mismatch.check_rejections("run_40c_1.8v", mismatch.rejections("run_40c_1.8v", text), "x.log") == 1
    assert capsys.readouterr().out == ("run_40c_1.8v: rejected a false operating point, res_xhigh_po 11900.0 mV outside"
                                       " the rails, 12.3 uA from the supply; solved again a few uV away\n")


@pytest.mark.parametrize("lines", [["op_rejected = 3 1.23e-05 0", "op_rejected = 11900 1.23e-05 1"],
                                   ["op_rejected = 11900 1.23e-05 1", "op_rejected = 3 1.23e-05 0"]])
def test_rejected_solution_near_the_rails_fails(lines):
    found = mismatch.rejections("run_40c_1.8v", "\n".join(lines))
    assert sorted(one.retried for one in found) == [False, True]
    with pytest.raises(mismatch.BenchError, match=r"^run_40c_1.8v: .* 3.0 mV outside the rails, 12.3 uA from the supply;"
                       r" not the kit resistor's"):
        mismatch.check_rejections("run_40c_1.8v", found, "x.log")


@pytest.mark.parametrize("line", ["op_rejected = 11900 x 1", "op_rejected = 11900 1e-05", "op_rejected = 11900 1e-05 2",
                                  "op_rejected = nan 1e-05 1", "op_rejected 11900 1e-05 1", "op_rejected = 50 1e-05 1",
                                  "  op_rejected = $&op_rail_mv 1e-05 0"])
def test_rejected_garbled_raises(line):
    with pytest.raises(mismatch.BenchError, match="^x: "):
        mismatch.rejections("x", line)


def test_false_operating_point_fails():
    good = [3e-7, 1.29, 1.28, 25e-9, 27e-9, 1.29, 1.28, 25e-9, 27e-9]
    mismatch.check_operating_points("x", [good], 1.8, 1)
    for index, value in ((0, 8e-5), (2, 0.0012), (3, 1.6e-11), (8, 70e-9)):
        bad = list(good)
        bad[index] = value
        with pytest.raises(mismatch.BenchError):
            mismatch.check_operating_points("x", [bad], 1.8, 1)
    with pytest.raises(mismatch.BenchError):
        mismatch.check_operating_points("x", [good], 1.8, 2)


# ------------------------------------------------------------------------------
# Trip and timing
# ------------------------------------------------------------------------------

def test_trip_interpolates_in_log_current():
    steps = [(0.4880, 1.8e-12), (0.4910, 1e-5), (0.4900, 1e-9), (0.4930, 4e-5)]
    assert mismatch.trip_voltage("x", "p", steps) == pytest.approx(0.4905, abs=1e-9)


@pytest.mark.parametrize("steps", [[(0.49, 1e-12), (0.491, 2e-12)], [(0.49, 1e-5), (0.491, 2e-5)],
                                   [(0.49, 1e-5), (0.491, 1e-12)]])
def test_trip_outside_search_raises(steps):
    with pytest.raises(mismatch.BenchError):
        mismatch.trip_voltage("x", "v", steps)


def sawtooth(slope, trip, delay, start, overshoot_s=0.1e-6, fall_s=0.2e-6):
    """Ramp released at start volts that overshoots its trip, falls to ground and rises again delay after the trip."""
    time = np.arange(0.0, 30e-6, 5e-9)
    ramp = np.empty_like(time)
    origin = mismatch.OPEN_S - start / slope
    rise = trip / slope + overshoot_s
    for index, now in enumerate(time):
        phase = (now - origin) % (trip / slope + delay)
        if now < mismatch.OPEN_S:
            ramp[index] = start
        elif phase < rise:
            ramp[index] = slope * phase
        else:
            ramp[index] = max(0.0, slope * rise * (1.0 - (phase - rise) / fall_s))
    return time, ramp


def test_ramp_timing_known_answer():
    time, ramp = sawtooth(0.05e6, 0.49, 0.5e-6, 0.46)
    slope, delay = mismatch.ramp_timing("x", "p", time, ramp, 0.49)
    assert slope == pytest.approx(0.05e6, rel=1e-6)
    assert delay == pytest.approx(0.5e-6, rel=1e-3)
    assert model.delay_share(delay, slope, 0.49) == pytest.approx(0.5e-6 * 0.05e6 / 0.49, rel=1e-3)


def test_ramp_that_never_trips_raises():
    time = np.linspace(0.0, 20e-6, 2001)
    with pytest.raises(mismatch.BenchError):
        mismatch.ramp_timing("x", "p", time, np.minimum(0.46 + 0.05e6 * time, 0.485), 0.49)


def test_clamps_extrapolate():
    def one(temp_c, clamp):
        return mismatch.Run(temp_c, 1.8, None, {}, {"p": clamp, "v": clamp - 0.02}, {}, 0.5e-12)
    assert mismatch.expected_clamps([], 10.0) == {}
    assert mismatch.expected_clamps([one(0.0, 0.49)], 10.0) == {"p": 0.49, "v": pytest.approx(0.47)}
    guess = mismatch.expected_clamps([one(0.0, 0.490), one(10.0, 0.491)], 20.0)
    assert guess["p"] == pytest.approx(0.492) and guess["v"] == pytest.approx(0.472)


# ------------------------------------------------------------------------------
# One trip in the transient
# ------------------------------------------------------------------------------

def one_ramp(stop=6e-6, step=1e-9):
    # released at 0.46 V, trips at 0.49 V at 1.2 us, reset 50 ns later
    time = np.arange(0.0, stop, step)
    ramp = np.where(time < 1.25e-6, 0.46 + 0.03 * np.clip(time - mismatch.OPEN_S, 0.0, None) / 1.0e-6, 0.0)
    return time, ramp


def test_single_trip_after_the_ramp():
    mismatch.single_trip("x", "p", np.array([1.23e-6]), *one_ramp(), 0.49)


@pytest.mark.parametrize("edges, message", [
    (np.array([]), "did not switch"),
    (np.array([0.1e-6]), "did not switch"),
    (np.array([1.23e-6, 3.1e-6]), "switched 2 times"),
    (np.array([3.1e-6, 1.23e-6]), "switched 2 times"),
    (np.array([0.7e-6]), "before its ramp came within 5 mV"),
])
def test_single_trip_fails_on_a_missing_second_or_early_edge(edges, message):
    with pytest.raises(mismatch.BenchError, match=message):
        mismatch.single_trip("x", "p", edges, *one_ramp(), 0.49)
