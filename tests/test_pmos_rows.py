# ==============================================================================
# test_pmos_rows.py  PMOS-mode row bench decks, logs and figures
# ==============================================================================

import dataclasses
import math
from pathlib import Path

import pytest

from benches import mismatch, netlist, pmos_rows, rails, shift
from benches.command import BenchError
from mobilitysense import decoder, model, resistor

ROOT = Path(__file__).resolve().parent.parent


def project_cells():
    """The project's leaf cells as signoff hands them to a command bench, includes read in."""
    parts = []
    for name in ("ptat_ref", "vth_ref", "bias_core", "mirror_bank", "relax_osc", "out_buffer"):
        text = (ROOT / "cells" / f"{name}.spice").read_text()
        parts.append("\n".join(line for line in text.split("\n") if not line.lower().startswith(".include")))
    return "\n".join(parts)


@pytest.fixture(scope="module")
def vthp_setup():
    return pmos_rows.prepare_vthp(project_cells(), pmos_rows.VTHP_CELL.read_text())


def make(setup, cases=pmos_rows.CASES, temp_c=0.0, vdd=1.62):
    return pmos_rows.vthp_deck("h.spice", "c.spice", setup, temp_c, "high", vdd, cases).split("\n")


# ------------------------------------------------------------------------------
# Devices to shift
# ------------------------------------------------------------------------------

def test_design_devices_leave_the_top_level_alone():
    text = "\n".join([
        ".subckt cell a b",
        "x1 a a b b sky130_fd_pr__pfet_01v8 w=1 l=1",
        "x2 a b 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1",
        ".ends",
        "xcell n1 n2 cell",
        "xsw n1 g 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1",
    ])
    assert pmos_rows.design_devices(text, shift.PFET) == ["m.xcell.x1.msky130_fd_pr__pfet_01v8"]
    assert pmos_rows.design_devices(text, shift.NMOS) == ["m.xcell.x2.msky130_fd_pr__nfet_01v8"]


def test_design_devices_count_mismatch_fails():
    text = ".subckt cell a b\nm1 a a b b sky130_fd_pr__pfet_01v8 w=1 l=1\n.ends\nxcell n1 n2 cell\n"
    with pytest.raises(netlist.NetlistError):
        pmos_rows.design_devices(text, shift.PFET)


def test_block_alters_reach_every_block_device():
    cells = project_cells()
    setup = mismatch.prepare(cells, mismatch.TOP.read_text())
    top = mismatch.bench_lines(mismatch.TRIM_VDD, setup.loads) + mismatch.card_lines(setup.cap_w_um, setup.cap_l_um)
    text = "\n".join([cells, *top])
    for kind in (shift.PFET, shift.NMOS):
        lines = pmos_rows.block_alters(setup, cells, kind, 0.04)
        alters = [line for line in lines if line.startswith("alter @")]
        assert len(alters) == len(netlist.device_paths(text, kind.models)) - (4 if kind is shift.NMOS else 0)
        assert not any(".xsw_" in line or "@m.xsw" in line for line in alters)
    assert any(line.endswith("[delvto] + -0.04") for line in pmos_rows.block_alters(setup, cells, shift.PFET, 0.04))


def test_block_run_alters_come_before_the_search():
    setup = mismatch.prepare(project_cells(), mismatch.TOP.read_text())
    brackets = {channel: (0.45, 0.55) for channel in mismatch.CHANNELS}
    text = mismatch.deck("h.spice", "c.spice", setup, 35.0, "typical", 1.8, brackets, 4, Path("d.txt"),
                         ["* marker alter"]).split("\n")
    assert text.index("* marker alter") < text.index("repeat 4")
    plain = mismatch.deck("h.spice", "c.spice", setup, 35.0, "typical", 1.8, brackets, 4, Path("d.txt")).split("\n")
    assert [line for line in text if line != "* marker alter"] == plain


# ------------------------------------------------------------------------------
# vthp_ref deck
# ------------------------------------------------------------------------------

def test_vthp_setup_of_the_project(vthp_setup):
    assert not vthp_setup.notes
    assert vthp_setup.devices["PFET"][-1] == pmos_rows.REFERENCE_PATH
    assert "m.xvthp.xcore.xmp.msky130_fd_pr__pfet_01v8" in vthp_setup.devices["PFET"]
    assert "m.xbank.xvi1.msky130_fd_pr__pfet_01v8_lvt" in vthp_setup.devices["PFET"]
    assert "m.xvthp.xcore.xms1.msky130_fd_pr__nfet_01v8" in vthp_setup.devices["NMOS"]
    assert "xvthp.xcore.rp01" in vthp_setup.rails and "runit" in vthp_setup.rails


def test_vthp_deck_restores_the_card_and_includes_the_cell(vthp_setup):
    lines = make(vthp_setup)
    header = lines.index('.include "h.spice"')
    assert lines[header + 1] == ".temp 0.0"
    assert lines[header + 2] == resistor.restore_line(0.0, "high")
    assert lines.index(f'.include "{pmos_rows.VTHP_CELL}"') > lines.index('.include "c.spice"')


def test_vthp_nodesets_follow_their_rail(vthp_setup):
    lines = make(vthp_setup, vdd=1.62)
    assert ".nodeset v(xvthp.xcore.g)=0.62" in lines
    assert ".nodeset v(xvthp.h)=0.43" in lines
    assert ".nodeset v(xvthp.xcore.q)=1.26" in lines


def test_vthp_reference_set_from_the_unshifted_current(vthp_setup):
    lines = make(vthp_setup)
    first = lines.index("op")
    assert first < lines.index("alter iref dc = i_set") < lines.index('echo "i_vp_base_a = $&i_vp"')
    assert lines.index('echo "vsg_ref_base_v = $&vsg_ref"') < lines.index("* every PFET at +40 mV")


def test_vthp_cases_shift_one_family_from_its_own_delvto(vthp_setup):
    lines = make(vthp_setup)
    pfets, nmos = vthp_setup.devices["PFET"], vthp_setup.devices["NMOS"]
    saved = [line for line in lines if line.startswith("set base_")]
    assert len(saved) == len(pfets) + len(nmos)
    start = lines.index("* every PFET at +40 mV")
    end = lines.index("* every PFET at -40 mV")
    block = lines[start:end]
    assert "let shifted = $base_pfet0 + -0.04" in block
    assert sum(1 for line in block if line.startswith("alter @")) == 2 * len(pfets)
    assert not any("nfet" in line for line in block if line.startswith("alter @"))
    nfet = lines[lines.index("* every NMOS at -40 mV"):]
    assert "let shifted = $base_nmos0 + -0.04" in nfet


def test_vthp_rail_figure_for_every_state(vthp_setup):
    text = "\n".join(make(vthp_setup))
    assert text.count(f'echo "{rails.FIGURE} = ') == 1 + len(pmos_rows.CASES)
    assert text.count(f'echo "{rails.FIGURE} = ') == 1 + text.count("* every ")


def test_vthp_deck_without_cases_saves_no_delvto(vthp_setup):
    lines = make(vthp_setup, cases=())
    assert not [line for line in lines if "delvto" in line]
    assert lines[-3:] == [".endc", ".end", ""]


# ------------------------------------------------------------------------------
# vthp_ref log
# ------------------------------------------------------------------------------

def vthp_log(cases=pmos_rows.CASES, drop=None):
    lines = ["r_unit_ohm = 558491"]
    for state, current in (("base", 2.4e-8), *((name, 2.5e-8) for name, _, _ in cases)):
        lines += [f"{rails.FIGURE} = 0", f"i_vp_{state}_a = {current}", f"isup_{state}_a = 8e-08",
                  f"vsg_ref_{state}_v = 0.9"]
    return "\n".join(line for line in lines if not (drop and line.startswith(drop)))


def test_vthp_printed_reads_every_state():
    values = pmos_rows.vthp_printed(vthp_log(), pmos_rows.CASES)
    assert values["i_vp_base_a"] == pytest.approx(2.4e-8)
    assert values["i_vp_nfet_m40_a"] == pytest.approx(2.5e-8)
    assert values["r_unit_ohm"] == pytest.approx(558491)


@pytest.mark.parametrize("drop", ["i_vp_pfet_m40_a", "vsg_ref_base_v", "r_unit_ohm", "isup_nfet_p40_a"])
def test_vthp_printed_missing_figure_fails(drop):
    with pytest.raises(BenchError, match=drop):
        pmos_rows.vthp_printed(vthp_log(drop=drop), pmos_rows.CASES)


def test_vthp_printed_unreadable_fails():
    with pytest.raises(BenchError):
        pmos_rows.vthp_printed(vthp_log() + "\ni_vp_base_a = nan_or_garbage", pmos_rows.CASES)


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def test_case_figures_pfet_known_answer():
    base = {decoder.MODE_NMOS: (35.02, 0.3), decoder.MODE_PMOS: (35.02, -0.5)}
    shifted = {decoder.MODE_NMOS: (35.6, 1.7), decoder.MODE_PMOS: (35.6, 42.1)}
    found = dict(pmos_rows.case_figures(35.0, shift.PFET, base, shifted, 40.4))
    assert found == pytest.approx({
        "pmos_shift_error_mv": 1.7,
        "pmos_temp_error_c": 0.6,
        "pfet_temp_error_c": 0.6,
        "nmos_reading_pfet_shift_mv": 1.4,
    })


def test_case_figures_nfet_known_answer():
    base = {decoder.MODE_NMOS: (0.1, 0.3), decoder.MODE_PMOS: (0.1, -0.5)}
    shifted = {decoder.MODE_NMOS: (0.9, 41.0), decoder.MODE_PMOS: (0.9, 1.5)}
    assert pmos_rows.case_figures(0.0, shift.NMOS, base, shifted) == [("pmos_reading_nfet_shift_mv", pytest.approx(2.0))]


def test_case_figures_pfet_needs_the_reference():
    reading = {decoder.MODE_NMOS: (0.0, 0.0), decoder.MODE_PMOS: (0.0, 0.0)}
    with pytest.raises(BenchError):
        pmos_rows.case_figures(0.0, shift.PFET, reading, reading)


C_RAMP = 1e-12


def ideal(temp_c, vsg_shift_v=0.0):
    """Block figures of an ideal monitor with V_SG,P on a straight line from 0.95 V at 10 C, -2 mV/K."""
    vsg = 0.95 - 0.002 * (temp_c - decoder.TRIM_LOW_C) + vsg_shift_v
    return model.Blocks(temp_c,
                        i_p_a=2.47 * decoder.thermal_voltage(temp_c) / model.resistance(decoder.R_P_UNITS, temp_c),
                        i_v_a=0.5 / model.resistance(decoder.R_V_UNITS, temp_c),
                        ratio_p=1.0, ratio_v=1.0, c_ramp_f=C_RAMP, offset_p_v=0.0, offset_v_v=0.0,
                        delay_p=0.0, delay_v=0.0,
                        i_vp_a=vsg / model.resistance(decoder.R_VP_UNITS, temp_c))


def test_readings_of_an_ideal_monitor():
    trim_blocks = [ideal(decoder.TRIM_LOW_C), ideal(decoder.TRIM_HIGH_C)]
    trim_values = pmos_rows.trims(trim_blocks, "typical")
    assert trim_values[decoder.MODE_PMOS].mode == decoder.MODE_PMOS
    base = pmos_rows.readings(trim_blocks, ideal(35.0), 35.0, trim_values, "typical")
    assert base[decoder.MODE_PMOS][0] == pytest.approx(35.0, abs=1e-3)
    assert base[decoder.MODE_PMOS][1] == pytest.approx(0.0, abs=1e-2)
    moved = pmos_rows.readings(trim_blocks, ideal(35.0, 0.04), 35.0, trim_values, "typical")
    line = 0.95 - 0.002 * 25.0
    expected = 40.0 - 1e3 * decoder.SLOPE_N_P * decoder.thermal_voltage(35.0) * math.log((line + 0.04) / line)
    assert moved[decoder.MODE_PMOS][1] == pytest.approx(expected, abs=1e-2)
    assert moved[decoder.MODE_NMOS] == pytest.approx(base[decoder.MODE_NMOS], abs=1e-9)


def test_readings_outside_the_trim_pair_use_only_their_own_figures():
    trim_blocks = [ideal(decoder.TRIM_LOW_C), ideal(decoder.TRIM_HIGH_C)]
    trim_values = pmos_rows.trims(trim_blocks, "typical")
    cold = dataclasses.replace(ideal(0.0), offset_v_v=0.01)
    found = pmos_rows.readings(trim_blocks, cold, 0.0, trim_values, "typical")
    monitor = model.Monitor([trim_blocks[1], cold])
    assert found[decoder.MODE_PMOS] == pytest.approx(monitor.pmos_reading(0.0, trim_values[decoder.MODE_PMOS]))


def test_with_vthp_keeps_the_block_figures():
    channel = model.Channel(ratio=1.0, current_a=24e-9, c_ramp_f=C_RAMP, offset_v=0.001, delay_share=0.02)
    run = mismatch.Run(35.0, 1.8, model.Point(35.0, channel, channel), {}, {}, {}, C_RAMP)
    blocks = pmos_rows.with_vthp(run, 25e-9)
    assert blocks.i_vp_a == 25e-9 and blocks.i_v_a == 24e-9 and blocks.offset_v_v == 0.001


# ------------------------------------------------------------------------------
# Runs and environment
# ------------------------------------------------------------------------------

def test_in_pairs_returns_every_result():
    jobs = {name: (lambda value: value * 2, (value,)) for name, value in (("a", 1), ("b", 2), ("c", 3))}
    assert pmos_rows.in_pairs(jobs) == {"a": 2, "b": 4, "c": 6}


def test_in_pairs_passes_a_failure_on():
    def fail():
        raise BenchError("run failed")
    with pytest.raises(BenchError):
        pmos_rows.in_pairs({"a": (fail, ())})


def test_main_without_environment(monkeypatch):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_TEMP", "SIGNOFF_VDD"):
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(SystemExit):
        pmos_rows.main()


def test_listed_in_the_block_benches():
    text = (ROOT / "benches" / "blocks.toml").read_text()
    assert 'name    = "pmos_rows"\ncommand = "python3 -m benches.pmos_rows"' in text
