# ==============================================================================
# test_osc_trip.py  comparator trip bench decks and trip reading
# ==============================================================================

import math
import re
from pathlib import Path

import numpy as np
import pytest

from benches import command, netlist, osc_trip, waveform

ROOT = Path(__file__).resolve().parent.parent


def project_cells():
    parts = []
    for name in osc_trip.CELLS:
        text = (ROOT / "cells" / f"{name}.spice").read_text()
        parts.append("\n".join(line for line in text.split("\n") if not line.lower().startswith(".include")))
    return "\n".join(parts)


def sweep(trip, points=201, span=2e-3, slope_per_v=2.3e4):
    """A current rising exponentially through TRIP_A at trip, from pA to uA over a few tenths of a mV."""
    ramp = np.linspace(trip - span / 2, trip + span / 2, points)
    current = osc_trip.TRIP_A * np.exp(slope_per_v * (ramp - trip))
    return ramp, np.minimum(current, 3e-5)


# ------------------------------------------------------------------------------
# Netlist and deck
# ------------------------------------------------------------------------------

def test_every_nmos_of_the_netlist_is_shifted():
    setup = osc_trip.prepare(project_cells())
    text = "\n".join([project_cells(), *osc_trip.bench_lines(1.8)])
    assert len(setup.nmos) == netlist.device_count(text)
    assert any(path.startswith("m.xbank.") for path in setup.nmos)
    assert any(path.startswith("m.xosc_v.") for path in setup.nmos)
    assert not any("pfet" in path for path in setup.nmos)


def test_renamed_devices_are_found():
    cells = project_cells().replace("XN2 ", "XSTAGE2 ").replace("XND ", "XDIODE9 ")
    setup = osc_trip.prepare(cells)
    assert "m.xosc_p.xstage2.msky130_fd_pr__nfet_01v8_lvt" in setup.nmos
    assert "m.xosc_v.xdiode9.msky130_fd_pr__nfet_01v8" in setup.nmos
    assert ("xstage2", "m.xosc_p.xstage2.msky130_fd_pr__nfet_01v8_lvt") in setup.mos


def test_missing_oscillator_fails():
    cells = "\n".join((ROOT / "cells" / "mirror_bank.spice").read_text().split("\n"))
    with pytest.raises(netlist.NetlistError, match="no relax_osc"):
        osc_trip.prepare(cells)


def test_device_the_walk_misses_fails():
    cells = project_cells().replace("XN2 ", "MN2 ")
    with pytest.raises(netlist.NetlistError, match="NMOS found"):
        osc_trip.prepare(cells)


def test_poly_resistor_fails():
    cells = project_cells().replace(".ends relax_osc",
                                    "XRX VREF VRL VSSA sky130_fd_pr__res_xhigh_po w=0.35 l=73\n.ends relax_osc")
    with pytest.raises(netlist.NetlistError, match="res_xhigh_po"):
        osc_trip.prepare(cells)


def test_deck_shifts_each_way_from_the_evaluated_value():
    setup = osc_trip.prepare(project_cells())
    text = osc_trip.deck("h.spice", "c.spice", setup, 70.0, 1.62)
    first = setup.nmos[0]
    assert text.count(f"let base = @{first}[delvto]") == 1
    assert "let d0 = $base0 + 0.04" in text and "let d0 = $base0 + -0.04" in text
    assert text.count(f"alter @{first}[delvto] = d0") == len(osc_trip.SHIFTS_V)
    assert text.count('echo "shift_error_v = $&shift_error"') == len(osc_trip.SHIFTS_V)
    for shift in osc_trip.SHIFTS_V:
        assert f"wrdata {osc_trip.data_name(shift)} i(vout_p) i(vout_v)" in text
    assert ".temp 70.0" in text and "vsup      vdda     0      1.62" in text
    assert ">" not in text.split(".control")[1]


# ------------------------------------------------------------------------------
# Trip
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("trip", [0.4993, 0.5007, 0.4520])
def test_known_trip(trip):
    assert osc_trip.trip_voltage(*sweep(trip)) == pytest.approx(trip, abs=1e-7)


def test_trip_on_a_coarse_grid_is_read_in_log_current():
    ramp, current = sweep(0.50012, points=5, span=8e-4)
    assert osc_trip.trip_voltage(ramp, current) == pytest.approx(0.50012, abs=1e-7)


def test_first_rise_is_taken():
    ramp = np.array([0.498, 0.499, 0.500, 0.501, 0.502])
    current = np.array([1e-12, 1e-6, 1e-12, 1e-6, 1e-6])
    assert 0.498 < osc_trip.trip_voltage(ramp, current) < 0.499


@pytest.mark.parametrize("ramp, current, message", [
    ([0.49, 0.50, 0.51], [1e-12, 1e-11, 1e-10], "no trip"),
    ([0.49, 0.50, 0.51], [1e-6, 1e-6, 1e-6], "at the start"),
    ([0.49, 0.51, 0.50], [1e-12, 1e-6, 1e-6], "rising ramp"),
    ([0.49], [1e-12], "rising ramp"),
    ([0.49, 0.50], [1e-12], "rising ramp"),
])
def test_bad_sweeps_fail(ramp, current, message):
    with pytest.raises(waveform.WaveformError, match=message):
        osc_trip.trip_voltage(ramp, current)


def test_trips_from_a_file(tmp_path):
    path = tmp_path / "sweep.txt"
    ramp, low = sweep(0.4990)
    _, high = sweep(0.5015)
    ramp_high = ramp + 0.0025
    rows = [f"{a:.9e} {b:.9e} {c:.9e} {d:.9e}" for a, b, c, d in zip(ramp, low, ramp_high, high)]
    path.write_text("\n".join(rows) + "\n")
    found = osc_trip.trips(path)
    assert found["p"] == pytest.approx(0.4990, abs=1e-7)
    assert found["v"] == pytest.approx(0.5015, abs=1e-7)


def test_missing_or_garbled_file_fails(tmp_path):
    with pytest.raises(waveform.WaveformError):
        osc_trip.trips(tmp_path / "none.txt")
    path = tmp_path / "sweep.txt"
    path.write_text("0.49 1e-12 0.49\n0.50 1e-6 0.50\n")
    with pytest.raises(waveform.WaveformError, match="columns"):
        osc_trip.trips(path)


@pytest.mark.parametrize("offsets, expected", [((-0.6, 0.2), -0.6), ((0.3, -0.1, 1.4), 1.4), ((-2.5, 2.4), -2.5)])
def test_worst_keeps_its_sign(offsets, expected):
    assert osc_trip.worst(offsets) == expected


# ------------------------------------------------------------------------------
# Log
# ------------------------------------------------------------------------------

def test_probe_of_nodes_and_margins():
    setup = osc_trip.prepare(project_cells())
    assert [node for node, _ in setup.nodes] == list(osc_trip.NODES)
    assert ("xpa", "m.xosc_p.xpa.msky130_fd_pr__pfet_01v8_lvt") in setup.mos
    assert not any(path.startswith("m.xosc_v.") or path.startswith("m.xbank.") for _, path in setup.mos)
    text = "probe +40mv node x 0.4048\nprobe +40mv margin xpa -0.0625\nprobe +40mv margin xpb 0.0886\n"
    probed = osc_trip.probes(text)
    assert probed["+40mv"]["node"] == {"x": 0.4048}
    notes = osc_trip.probe_notes("+40mv", probed["+40mv"])
    assert notes[0] == "note: +40mv at the P trip: X 0.4048 V"
    assert "XPA" in notes[1] and "-62.5 mV" in notes[1]


def test_garbled_probe_fails():
    with pytest.raises(command.BenchError, match="unreadable probe"):
        osc_trip.probes("probe +0mv node x abc\n")


def test_net_missing_from_the_netlist_is_noted():
    cells = re.sub(r"\bTAIL\b", "TL", project_cells())
    setup = osc_trip.prepare(cells)
    assert "tail" not in [node for node, _ in setup.nodes]
    assert any("TAIL" in note for note in setup.notes)

def test_printed_values_and_shift_checks():
    text = "vref_v = 0.5\nshift_error_v = 0\nshift_error_v = 6.9e-18\nother = 3\n"
    values, errors = osc_trip._printed(text)
    assert values == {"vref_v": 0.5} and errors == [0.0, 6.9e-18]


def test_unreadable_value_fails():
    with pytest.raises(command.BenchError, match="unreadable"):
        osc_trip._printed("vref_v = nan-ish\n")


def test_trip_offset_sign_and_unit():
    ramp, current = sweep(0.4994)
    offset_mv = (osc_trip.trip_voltage(ramp, current) - 0.5) * 1e3
    assert offset_mv == pytest.approx(-0.6, abs=1e-3)
    assert not math.isclose(offset_mv, 0.6, abs_tol=0.1)
