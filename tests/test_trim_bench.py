# ==============================================================================
# test_trim_bench.py  trim bench decks and picks
# ==============================================================================

from pathlib import Path

import pytest

from benches import trim_bench
from mobilitysense import resistor

NMOS = ["m.xdut.xa.xm1.msky130_fd_pr__nfet_01v8", "m.xdut.xb.xm2.msky130_fd_pr__nfet_01v8_lvt"]


def make(shift, temp_c=70.0, res="high"):
    return trim_bench.deck("h.spice", "c.spice", temp_c, res, 1.62, shift, NMOS, NMOS[0], Path("d.txt"), 4.5e-4)


@pytest.mark.parametrize("values", [(1.0, 2.5, 0.5), (0.5, 2.5, 1.0), (2.5, 0.5, 1.0)])
def test_spread_any_order(values):
    assert trim_bench.spread(values) == 2.0


def test_restore_follows_header_and_temperature():
    lines = make(0.0).split("\n")
    header = lines.index('.include "h.spice"')
    assert lines[header + 1] == ".temp 70.0"
    assert lines[header + 2] == resistor.restore_line(70.0, "high")
    assert lines.index('.include "c.spice"') > header + 2


def test_shift_reaches_every_nmos_and_reference_after_operating_point():
    lines = make(0.04).split("\n")
    alters = [line for line in lines if line.startswith("alter @")]
    assert len(alters) == len(NMOS) + 1
    assert any("m.xref.msky130_fd_pr__nfet_01v8" in line for line in alters)
    lets = [line for line in lines if line.startswith("let d")]
    assert all(line.endswith("[delvto] + 0.04") for line in lets)
    assert lines.index(alters[0]) > lines.index("op")
    assert lines.index(alters[-1]) < lines.index("let vgs_after = v(gref)")


def test_negative_shift_sign():
    assert all(line.endswith("+ -0.04") for line in make(-0.04).split("\n") if line.startswith("let d"))


def test_no_shift_alters_nothing():
    assert not [line for line in make(0.0).split("\n") if line.startswith("alter @")]


def test_main_without_environment(monkeypatch):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_TEMP"):
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(SystemExit, match="needs"):
        trim_bench.main()


def test_stop_time_holds_the_cycles():
    stop = trim_bench.stop_time(80e3)
    assert (stop - trim_bench.SETTLE_S) * 80e3 == pytest.approx(trim_bench.CYCLES + 2)
    assert "tran 2.5e-08 0.00045" in make(0.0)


def test_false_operating_point_guard_before_transient():
    lines = make(0.04).split("\n")
    assert lines.index(f"if isup_op > {trim_bench.FALSE_OP_A}") < lines.index(next(line for line in lines if line.startswith("tran ")))
    assert any("v(xdut.xcore.xptat.xcore.sr)=0.064" in line for line in lines if line.startswith(".nodeset"))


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
