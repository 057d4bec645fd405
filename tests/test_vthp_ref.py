# ==============================================================================
# test_vthp_ref.py  vthp_ref cell and its block benches
# ==============================================================================

import re
import tomllib
from pathlib import Path

import pytest

from benches import netlist, rails

ROOT = Path(__file__).resolve().parent.parent
CELL = ROOT / "cells" / "vthp_ref.spice"
RESISTOR = "sky130_fd_pr__res_xhigh_po"
PFETS = ("sky130_fd_pr__pfet_01v8", "sky130_fd_pr__pfet_01v8_lvt", "sky130_fd_pr__pfet_01v8_hvt")

FIGURES = {
    "vthp_startup": {"pfet_shift_mv", "settle_us", "ibvp_na", "idd_on_na", "total_na", "idd_off_pa",
                     "ramp_pfet_shift_mv", "ramp_settle_us", "ramp_ibvp_na"},
    "vthp_loop": {"pfet_shift_mv", "ibvp_na", "ibvp_ref_na", "op_shift_pct", "op_shift_mv", "vsg_mv",
                  "sense_sink_pct", "dc_gain_db", "phase_margin_deg"},
    "vthp_recovery": {"pfet_shift_mv", "ibvp_before_na", "ibvp_held_na", "ibvp_after_na", "g_held_mv",
                      "h_held_mv", "kick_gate_held_mv", "recovery_pct", "recover_us"},
    "vthp_dc": {"ibvp_nom_na", "vsg_nom_mv", "pullup_pa", "kick_pa", "idd_na", "ibvp_pfet_plus_pct",
                "ibvp_pfet_minus_pct", "ibvp_nfet_plus_pct", "ibvp_nfet_minus_pct", "sense_vth_pfet_minus_mv",
                "ibvp_vdd_low_pct", "ibvp_vdd_high_pct", "ibvp_supply_pct", "vsg_supply_mv"},
}


SHIFTED = ("vthp_startup", "vthp_loop", "vthp_recovery")
MODELS = {"$p": "sky130_fd_pr__pfet_01v8", "$pl": "sky130_fd_pr__pfet_01v8_lvt",
          "$ph": "sky130_fd_pr__pfet_01v8_hvt", "$n": "sky130_fd_pr__nfet_01v8",
          "$nl": "sky130_fd_pr__nfet_01v8_lvt"}


def core():
    return netlist.circuits(CELL.read_text())["vthp_ref_core"]


def banner(text):
    lines = text.split("\n")
    return bool(re.match(r"^[*#] =+$", lines[0])) and bool(re.match(r"^[*#] \S+\s{2}\S", lines[1])) \
        and bool(re.match(r"^[*#] =+$", lines[2]))


# ------------------------------------------------------------------------------
# Cell
# ------------------------------------------------------------------------------

def test_cell_ports():
    found = netlist.circuits(CELL.read_text())
    assert found["vthp_ref"].ports == ("vdda", "vssa", "ibvp", "en_p")
    assert found["vthp_ref_core"].ports == ("vdda", "vssa", "ibvp", "en_p", "h", "hg")


def test_cell_banner():
    assert banner(CELL.read_text())


def test_resistor_units():
    units = [one for one in core().instances if one.model == RESISTOR]
    assert len(units) == 75
    # a single string from VDDA to the sense gate
    assert units[0].nodes[0] == "vdda" and units[-1].nodes[1] == "g"


def test_sense_device():
    text = CELL.read_text()
    line = next(line for line in text.split("\n") if line.startswith("XMP "))
    assert "sky130_fd_pr__pfet_01v8 " in line and "w=4 " in line and "l=3 " in line


def test_every_device_has_a_reason():
    for line in CELL.read_text().split("\n"):
        if line.startswith("X") and "sky130_fd_pr__" in line:
            assert re.search(r"\$ \S", line), line


def test_mirror_diode_standard_vt():
    # An lvt diode at 2.5 nA sat under 4 U_T of V_SD at fs_low, 70 C and lost the PFET shift.
    found = {one.name: one for one in core().instances}
    assert found["xpq"].model == found["xph"].model == "sky130_fd_pr__pfet_01v8"


def test_mirror_self_cascoded():
    found = {one.name: one for one in core().instances}
    assert found["xpqc"].nodes[:3] == ("q", "q", found["xpq"].nodes[0])
    assert found["xphc"].nodes[:3] == ("h", "q", found["xph"].nodes[0])
    assert found["xpqc"].model == found["xphc"].model


def test_sink_cascode_matches_twin():
    # The sink and its twin sit at the same V_DS, so an NFET shift moves both drains together.
    found = {one.name: one for one in core().instances}
    sinks = [one for name, one in found.items() if re.fullmatch(r"xms\d", name)]
    cascodes = [one for name, one in found.items() if re.fullmatch(r"xmsc\d", name)]
    assert len(sinks) == len(cascodes) == 8
    assert {one.nodes[0] for one in sinks} == {one.nodes[2] for one in cascodes}
    assert all(one.nodes[:2] == ("g", "g") for one in cascodes)
    assert {one.model for one in cascodes} == {found["xmtc"].model}
    assert found["xmtc"].nodes[1] == "g"


def test_no_multiplier():
    assert not re.search(r"\bm\s*=", CELL.read_text())


# ------------------------------------------------------------------------------
# Benches
# ------------------------------------------------------------------------------

def test_benches_listed():
    config = tomllib.loads((ROOT / "benches" / "blocks.toml").read_text())
    decks = {bench["name"]: bench.get("deck") for bench in config["bench"]}
    for name in FIGURES:
        assert decks[name] == f"benches/{name}.sp"


@pytest.mark.parametrize("name", sorted(FIGURES))
def test_deck_form(name):
    text = (ROOT / "benches" / f"{name}.sp").read_text()
    first, rest = text.split("\n", 1)
    assert first and not first.startswith(("*", "."))
    assert banner(rest)
    assert ".include $ROOT/cells/vthp_ref.spice" in text
    assert f"python3 -m benches.rails $ROOT/benches/{name}.sp" in text
    assert "source rails.ngs" in text
    assert text.rstrip().endswith(".end")


@pytest.mark.parametrize("name", sorted(FIGURES))
def test_deck_figures(name):
    text = (ROOT / "benches" / f"{name}.sp").read_text()
    printed = set(re.findall(r'echo "(\w+) = \$&', text))
    assert FIGURES[name] <= printed


@pytest.mark.parametrize("name", sorted(FIGURES))
def test_deck_reaches_resistor(name):
    text = rails.read_deck(ROOT / "benches" / f"{name}.sp", root=ROOT)
    nodes = rails.resistor_nodes(text)
    # every unit's two ends, VDDA and ground left out
    assert len(nodes) >= 72


def listed(text, family):
    line = re.search(rf"^set {family} = \( (.*) \)$", text, re.M)[1]
    return {name: MODELS[model] for name, model in (word.split(".") for word in line.split())}


def mos():
    return [one for one in core().instances if one.model.startswith("sky130_fd_pr__") and "fet" in one.model]


def test_dc_shifts_every_device():
    text = (ROOT / "benches" / "vthp_dc.sp").read_text()
    assert listed(text, "pfets") == {one.name: one.model for one in mos() if one.model in PFETS}
    assert listed(text, "nfets") == {one.name: one.model for one in mos() if one.model not in PFETS}


@pytest.mark.parametrize("name", SHIFTED)
def test_deck_shifts_every_pfet(name):
    text = (ROOT / "benches" / f"{name}.sp").read_text()
    assert listed(text, "pfets") == {one.name: one.model for one in mos() if one.model in PFETS}
    # default of no shift, so the unshifted figures stand
    assert re.search(r"^\.param dvtp = 0$", text, re.M)
    assert re.search(r"^\.csparam dvtp = \{dvtp\}$", text, re.M)
    # reset undoes alter, so the shift follows every reset
    assert text.count("+ dvtp") >= 1 + len(re.findall(r"^reset$", text, re.M))
