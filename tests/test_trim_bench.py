# ==============================================================================
# test_trim_bench.py  trim bench decks and picks
# ==============================================================================

from pathlib import Path

import pytest

from benches import netlist, rails, trim_bench
from mobilitysense import resistor

CASES = Path(__file__).parent / "cases"
HIERARCHICAL = (CASES / "core_hierarchical.spice").read_text()
FLAT = (CASES / "core_flat.spice").read_text()
TOP = (CASES / "top_small.spice").read_text()
KICK = (CASES / "core_kick.spice").read_text()
ROOT = Path(__file__).resolve().parent.parent


def project_cells():
    """The project's leaf cells as signoff hands them to a command bench, includes read in."""
    parts = []
    for name in ("ptat_ref", "vth_ref", "bias_core", "mirror_bank", "relax_osc", "out_buffer"):
        text = (ROOT / "cells" / f"{name}.spice").read_text()
        parts.append("\n".join(line for line in text.split("\n") if not line.lower().startswith(".include")))
    return "\n".join(parts)


def setup(core=HIERARCHICAL):
    return trim_bench.prepare(core, TOP)


def make(shift, temp_c=70.0, res="high", core=HIERARCHICAL):
    return trim_bench.deck("h.spice", "c.spice", setup(core), temp_c, res, 1.62, shift, Path("d.txt"), (80e3, 100e3))


@pytest.mark.parametrize("values", [(1.0, 2.5, 0.5), (0.5, 2.5, 1.0), (2.5, 0.5, 1.0)])
def test_spread_any_order(values):
    assert trim_bench.spread(values) == 2.0


# ------------------------------------------------------------------------------
# Netlist
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("core", [HIERARCHICAL, FLAT])
def test_ammeter_in_the_ibv_line(core):
    top = trim_bench.sensed_top(core, TOP)
    assert "xcore vdda vssa ibp ibv_sense vgn vgn d1 d1 bias_core" in top
    assert "vsense_ibv ibv ibv_sense 0" in top
    assert "cw_ibv ibv vssa 10f" in top
    assert ".subckt load vdda vssa in" in top


def test_ammeter_needs_one_core():
    with pytest.raises(netlist.NetlistError, match="2 instances"):
        trim_bench.sensed_top(HIERARCHICAL, TOP.replace("xlp ", "xcore2 VDDA VSSA a b c c e e bias_core\nxlp "))


def test_ammeter_needs_the_pin():
    with pytest.raises(netlist.NetlistError, match="no port IBV"):
        trim_bench.sensed_top(HIERARCHICAL.replace("IBP IBV VGN", "IBP IBX VGN"), TOP)


@pytest.mark.parametrize("core, prefix", [(HIERARCHICAL, "m.xdut.xcore.xptat."), (FLAT, "m.xdut.xcore.x")])
def test_nmos_from_the_netlist_given(core, prefix):
    nmos = setup(core).nmos
    assert len(nmos) == 10
    assert trim_bench.REFERENCE_PATH in nmos
    assert any(path.startswith(prefix) for path in nmos)


def test_nmos_count_mismatch_fails():
    with pytest.raises(netlist.NetlistError, match="9 NMOS found"):
        setup(FLAT.replace("X11 IBV", "M11 IBV"))


def test_nodesets_of_the_schematic():
    assert dict(setup().nodesets) == {"xdut.vgn": 0.45, "xdut.xcore.xptat.vcn": 0.53, "xdut.xcore.xptat.sr": 0.064,
                                      "xdut.xcore.xptat.rp1": 0.0512, "xdut.xcore.xvth.g1": 0.45}


def test_nodesets_of_the_flat_core_and_notes_for_the_rest():
    found = setup(FLAT)
    assert dict(found.nodesets) == {"xdut.vgn": 0.45, "xdut.xcore.xptat_vcn": 0.53, "xdut.xcore.xptat_sr": 0.064,
                                    "xdut.xcore.xptat_rp1": 0.0512, "xdut.xcore.xvth_g1": 0.45}
    assert len(found.notes) == 3
    assert all(note.startswith("note: no net xdut.xcore.xptat.rp") for note in found.notes)


@pytest.mark.parametrize("core", [HIERARCHICAL, FLAT])
def test_rail_nodes_include_the_unit_and_the_core(core):
    nodes = setup(core).rails
    assert nodes[0] == "runit"
    assert len(nodes) == 5


def test_project_cells_both_counts_agree():
    found = trim_bench.prepare(project_cells(), trim_bench.TOP.read_text())
    assert len(found.nmos) == netlist.device_count("\n".join([project_cells(), *found.top, *trim_bench.bench_lines(1.8)]))
    assert not found.notes
    assert "xdut.xcore.xptat.sr" in found.rails
    assert "xdut.xcore.xvth.g1" in found.rails


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

def test_restore_follows_header_and_temperature():
    lines = make(0.0).split("\n")
    header = lines.index('.include "h.spice"')
    assert lines[header + 1] == ".temp 70.0"
    assert lines[header + 2] == resistor.restore_line(70.0, "high")
    assert lines.index('.include "c.spice"') > header + 2


def test_top_written_into_the_deck():
    lines = make(0.0).split("\n")
    assert ".subckt mobilitysense vdda vssa vref en osc_p osc_v" in lines
    assert lines.index(trim_bench.TOP_LINE) > lines.index(".ends mobilitysense")


def test_reference_fed_from_the_ammeter():
    lines = make(0.0).split("\n")
    assert "let i_sense = i(v.xdut.vsense_ibv)" in lines
    assert lines.index("alter iref dc = i_sense") > lines.index("let i_sense = i(v.xdut.vsense_ibv)")
    assert not [line for line in lines if "[id]" in line]


def test_shift_reaches_every_nmos_after_operating_point():
    found = setup()
    lines = make(0.04).split("\n")
    alters = [line for line in lines if line.startswith("alter @")]
    assert len(alters) == len(found.nmos)
    assert any(trim_bench.REFERENCE_PATH in line for line in alters)
    lets = [line for line in lines if line.startswith("let d")]
    assert all(line.endswith("[delvto] + 0.04") for line in lets)
    assert lines.index(alters[0]) > lines.index("op")
    assert lines.index(alters[-1]) < lines.index("let vgs_after = v(gref)")


def test_negative_shift_sign():
    assert all(line.endswith("+ -0.04") for line in make(-0.04).split("\n") if line.startswith("let d"))


def test_no_shift_alters_nothing():
    assert not [line for line in make(0.0).split("\n") if line.startswith("alter @")]


@pytest.mark.parametrize("shift", [0.0, 0.04])
def test_rail_figure_after_every_analysis(shift):
    text = make(shift)
    lines = text.split("\n")
    echo = 'echo "res_rail_excess_mv = $&res_rail_excess_mv"'
    assert lines.count(echo) == trim_bench.analyses(shift)
    analyses = [index for index, line in enumerate(lines) if line == "op" or line.startswith("tran ")]
    echoes = [index for index, line in enumerate(lines) if line == echo]
    assert len(analyses) == len(echoes)
    assert all(analysis < echo_at for analysis, echo_at in zip(analyses, echoes))
    assert lines.index(echoes and lines[echoes[-1]]) < lines.index(next(line for line in lines if line.startswith("wrdata")))


def test_main_without_environment(monkeypatch):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_TEMP"):
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(SystemExit, match="needs"):
        trim_bench.main()


def test_stop_time_holds_the_cycles():
    stop = trim_bench.stop_time(80e3)
    assert (stop - trim_bench.SETTLE_S) * 80e3 == pytest.approx(trim_bench.CYCLES + 2)
    assert "tran 5e-08 0.000305" in make(0.0)


def test_transient_halts_once_both_channels_have_their_edges():
    lines = trim_bench.transient_lines((80e3, 100e3), 1.8)
    # first breakpoint where 100 kHz gives 20 periods after 30 us, then one 10 us period apart
    assert lines[:2] == ["stop when time > 0.00023", "tran 5e-08 0.000305"]
    assert "  let next = now + 1e-05" in lines
    assert "while checks < 9" in lines
    assert "  let late = time[1,samples - 1] gt 3e-05" in lines
    assert "  if now ge 0.00030495" in lines
    assert "  let high = v(osc_p) gt 0.9" in lines and "  let high = v(osc_v) gt 0.9" in lines
    assert "  if (edges_osc_p gt 20.5) & (edges_osc_v gt 20.5)" in lines
    assert lines.index("  resume") > lines.index("  stop when time > $&next") > lines.index("  delete all")
    assert lines[-2:] == ["end", "delete all"]


@pytest.mark.parametrize("frequencies", [(100e3, 80e3), (0.0, 80e3), (-1.0, 80e3)])
def test_transient_needs_a_band(frequencies):
    with pytest.raises(trim_bench.BenchError, match="band"):
        trim_bench.transient_lines(frequencies, 1.8)


def test_fine_step_for_the_model_bench():
    lines = trim_bench.transient_lines((80e3, 100e3), 1.8, trim_bench.FINE.step_s)
    assert lines[1] == "tran 2.5e-08 0.000305"
    assert "  if now ge 0.000304975" in lines


@pytest.mark.parametrize("numerics, option, tran", [
    (trim_bench.ROWS, "option reltol=0.001", "tran 5e-08 0.000305"),
    (trim_bench.FINE, "option reltol=0.0001", "tran 2.5e-08 0.000305"),
])
def test_numerics_reach_the_deck(numerics, option, tran):
    lines = trim_bench.deck("h.spice", "c.spice", setup(), 70.0, "high", 1.62, 0.0, Path("d.txt"), (80e3, 100e3),
                            numerics).split("\n")
    assert lines.index(option) < lines.index(tran)


def test_frequency_band_about_the_expected_frequency():
    low, high = trim_bench.frequency_band(90e3)
    assert low == pytest.approx(81e3)
    assert high == pytest.approx(100e3)


def test_slowest_on_the_trim_lines():
    low, high = (76e3, 91e3, 0.0), (100e3, 92e3, 0.0)
    assert trim_bench.expected_slowest(low, high, 0.0) == pytest.approx(71.2e3)
    assert trim_bench.expected_slowest(low, high, 35.0) == pytest.approx(88e3)
    assert trim_bench.expected_slowest(low, high, 70.0) == pytest.approx(92.2e3)


@pytest.mark.parametrize("shift, expected", [(-0.04, 75.8333e3), (0.04, 88e3), (0.0, 88e3)])
def test_slowest_after_a_shift(shift, expected):
    # f_V is allowed to fall by twice the shift over V_GS, and only for a negative shift
    assert trim_bench.shifted_slowest((88e3, 91e3), shift, 0.48) == pytest.approx(expected, rel=1e-5)


@pytest.mark.parametrize("vgs", [0.0, -0.4, 0.1])
def test_slowest_after_a_shift_needs_a_sense_vgs(vgs):
    with pytest.raises(trim_bench.BenchError, match="too low"):
        trim_bench.shifted_slowest((88e3, 91e3), -0.04, vgs)


@pytest.mark.parametrize("core, node", [(HIERARCHICAL, "xdut.xcore.xptat.sr"), (FLAT, "xdut.xcore.xptat_sr")])
def test_false_operating_point_guard_before_transient(core, node):
    lines = make(0.04, core=core).split("\n")
    assert lines.index(f"if isup_op > {trim_bench.FALSE_OP_A}") < lines.index(next(line for line in lines if line.startswith("tran ")))
    assert f".nodeset v({node})=0.064" in lines


@pytest.mark.parametrize("text, message", [
    ("isup_op_a = 2.3e-05\n", None),
    ("r_unit_ohm = 1e5x\n", "unreadable"),
])
def test_printed_values(text, message):
    if message:
        with pytest.raises(trim_bench.BenchError, match=message):
            trim_bench._printed(text)
    else:
        assert trim_bench._printed(text) == {"isup_op_a": 2.3e-05}


def test_rail_limit():
    assert rails.LIMIT_MV == 50.0


# ------------------------------------------------------------------------------
# Kick gates
# ------------------------------------------------------------------------------

def flat_with_kick_gates():
    return FLAT.replace("C0  xptat_sr", "X12 xptat_VCN xptat_kg VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=1\n"
                                         "X13 D1 xvth_kg VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=1\nC0  xptat_sr")


@pytest.mark.parametrize("core, nodes", [
    (KICK, [("ptat", "xdut.xcore.xptat.kg"), ("vth", "xdut.xcore.xvth.kg")]),
    (flat_with_kick_gates(), [("ptat", "xdut.xcore.xptat_kg"), ("vth", "xdut.xcore.xvth_kg")]),
])
def test_kick_gates_mapped_to_the_netlist(core, nodes):
    found = setup(core)
    assert found.kick_gates == nodes
    assert not found.missing_kick_gates
    trim_bench.require_kick_gates(found)


@pytest.mark.parametrize("core", [HIERARCHICAL, FLAT])
def test_netlist_without_kick_gates_fails(core):
    found = setup(core)
    assert found.missing_kick_gates == ["xdut.xcore.xptat.kg", "xdut.xcore.xvth.kg"]
    with pytest.raises(netlist.NetlistError, match="no kick gate net xdut.xcore.xptat.kg or xdut.xcore.xvth.kg"):
        trim_bench.require_kick_gates(found)


def test_one_kick_gate_missing_fails():
    found = setup(KICK.replace("XMK   D1   kg", "XMK   D1   kx").replace("XMKS  kg   g1", "XMKS  kx   g1")
                  .replace("XMKW  kg   VSSA VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20\nXMKS  kx",
                           "XMKW  kx   VSSA VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20\nXMKS  kx"))
    assert found.kick_gates == [("ptat", "xdut.xcore.xptat.kg")]
    with pytest.raises(netlist.NetlistError, match="no kick gate net xdut.xcore.xvth.kg in"):
        trim_bench.require_kick_gates(found)


def test_project_circuit_has_kick_gates():
    # fails until both start-ups carry a kg net
    trim_bench.require_kick_gates(trim_bench.prepare(project_cells(), trim_bench.TOP.read_text()))


@pytest.mark.parametrize("shift", [-0.04, 0.04])
def test_kick_gates_printed_after_the_shift(shift):
    lines = make(shift, core=KICK).split("\n")
    for name, node in (("ptat", "xdut.xcore.xptat.kg"), ("vth", "xdut.xcore.xvth.kg")):
        echo = lines.index(f'echo "kick_gate_{name}_v = $&kick_{name}"')
        assert lines[echo - 1] == f"let kick_{name} = v({node})"
        assert lines.index(next(line for line in lines if line.startswith("alter @"))) < echo
        assert echo < lines.index(next(line for line in lines if line.startswith("tran ")))
    shifted_op = max(index for index, line in enumerate(lines) if line == "op")
    assert shifted_op < lines.index('echo "kick_gate_ptat_v = $&kick_ptat"')


def test_no_kick_gates_without_shift():
    assert not [line for line in make(0.0, core=KICK).split("\n") if "kick" in line]


def test_kick_gate_values_read():
    found = setup(KICK)
    values = trim_bench._printed("kick_gate_ptat_v = 0.0123\nkick_gate_vth_v = 1.79\nisup_op_a = 1e-7\n",
                                 trim_bench.kick_names(found))
    assert values == {"kick_gate_ptat_v": 0.0123, "kick_gate_vth_v": 1.79, "isup_op_a": 1e-7}
    assert "kick_gate_ptat_v" not in trim_bench._printed("kick_gate_ptat_v = 0.0123\n")


def test_shift_run_without_kick_gate_prints_fails(tmp_path, monkeypatch):
    text = "r_unit_ohm = 5e5\ni_sense_a = 2.5e-8\nvgs_before_v = 0.47\nvgs_after_v = 0.51\nisup_op_a = 1.5e-7\nkick_gate_ptat_v = 0.01\n"
    monkeypatch.setattr(trim_bench.command, "simulate", lambda path, folder: (0, text, "", tmp_path / "shift.log"))
    with pytest.raises(trim_bench.BenchError, match="printed no kick_gate_vth_v"):
        trim_bench.run("shift", tmp_path, "h.spice", "c.spice", setup(KICK), 27.0, "typical", 1.8, 0.04, (80e3, 100e3))


# ------------------------------------------------------------------------------
# Shifted operating point solved again
# ------------------------------------------------------------------------------

def test_shifted_op_solved_again_only_behind_the_rail_test():
    lines = trim_bench.solve_lines(["n1", "n2"], 1.62)
    assert lines[0] == "op"
    conditions = [line.strip() for line in lines if line.strip().startswith("if op_rail_mv")]
    assert conditions == [f"if op_rail_mv gt {trim_bench.rails.LIMIT_MV:g}"] * 4
    alters = [line.strip() for line in lines if line.strip().startswith("alter vsup")]
    assert alters == ["alter vsup dc = 1.620003", "alter vsup dc = 1.619989", "alter vsup dc = 1.620029"]
    echoes = [line.strip() for line in lines if "op_rejected" in line]
    assert [echo.endswith('1"') for echo in echoes] == [True, True, True, False]
    opened = sum(line.strip().startswith("if ") for line in lines)
    assert opened == sum(line.strip() == "end" for line in lines)


def test_retry_in_the_shift_run_alone():
    assert "op_rejected" in make(0.04)
    assert "op_rejected" not in make(0.0)
