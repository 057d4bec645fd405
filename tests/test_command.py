# ==============================================================================
# test_command.py  shared steps of the command benches
# ==============================================================================

import re

import pytest

from benches import command, rails
from mobilitysense import resistor


def test_clean_log_passes():
    assert command.check_log("run", 0, "Circuit: x\nNo. of Data Rows : 10\n", "", "run.log") == 0


@pytest.mark.parametrize("returncode, text, notes", [
    (1, "", ""),
    (0, "Error: no such vector v(x)\n", ""),
    (0, "", "fatal: out of memory\n"),
    (0, "doAnalyses: TRAN:  Timestep too small; time = 1e-6\n", ""),
])
def test_failed_runs(returncode, text, notes):
    with pytest.raises(command.BenchError):
        command.check_log("run", returncode, text, notes, "run.log")


def test_allowed_lines_are_counted_and_others_still_fail():
    allowed = re.compile(r"out of range for \^")
    text = "Error: a, b out of range for ^\nError: a, b out of range for ^\n"
    assert command.check_log("run", 0, text, "", "run.log", allowed) == 2
    with pytest.raises(command.BenchError):
        command.check_log("run", 0, text + "Error: singular matrix\n", "", "run.log", allowed)


def test_rail_excess_counts_and_limit():
    line = rails.FIGURE + " = {}\n"
    assert command.rail_excess("run", line.format(0) + line.format(3.5), 2, "run.log") == 3.5
    with pytest.raises(command.BenchError, match="2 rail figures for 3"):
        command.rail_excess("run", line.format(0) * 2, 3, "run.log")
    with pytest.raises(command.BenchError, match="outside the rails"):
        command.rail_excess("run", line.format(rails.LIMIT_MV + 1), 1, "run.log")


def test_unit_against_card():
    card = resistor.unit_resistance(70.0)
    assert command.check_unit("run", card * 1.0005, 70.0, "typical") == card
    with pytest.raises(command.BenchError, match="not restored"):
        command.check_unit("run", resistor.unit_resistance(25.0), 70.0, "typical")


def test_inputs_missing(monkeypatch):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD"):
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(SystemExit, match="needs"):
        command.inputs("mismatch bench", "VDD")
