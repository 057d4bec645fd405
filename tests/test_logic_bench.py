# ==============================================================================
# test_logic_bench.py  stimulus, summaries and a whole logic bench run
# ==============================================================================

import re
from collections import namedtuple

import pytest

from benches import logic_bench
from benches.command import BenchError
from benches.logic_bench import Conversion
from mobilitysense import decoder, model

Rate = namedtuple("Rate", "label f_p_hz f_v_hz")

# Stand-in for the model's rates
RATES = [
    Rate("ss 1.62 V 0 C", 78200.0, 60400.5),
    Rate("tt 1.8 V 35 C", 96300.0, 80900.0),
    Rate("ff 1.98 V 70 C", 145100.0, 118700.0),
]


def fields(line):
    words = line.split()
    return dict(zip(logic_bench.COLUMNS.split(), words))


# ------------------------------------------------------------------------------
# Stimulus
# ------------------------------------------------------------------------------

def test_known_answer_row():
    row = fields(logic_bench.stimulus_line(Conversion("tt 1.8 V 35 C", 10, 89600.0, 71680.0), 0))
    assert row["label"] == "tt_1.8_V_35_C"
    assert row["n"] == "10"
    assert (row["run_p"], row["run_v"]) == ("1", "1")
    assert float(row["period_p_ns"]) == pytest.approx(11160.7143, abs=1e-4)
    assert float(row["period_v_ns"]) == pytest.approx(13950.8929, abs=1e-4)
    assert (row["code_p"], row["code_v"]) == ("1400", "1120")
    assert row["drop"] == "0"
    assert (row["mode"], row["mode_out"]) == ("0", "0")


def test_n_ten_counts_every_second_period():
    # 89.6 kHz fills 1400 counts at N = 9 and, counting every second period, at N = 10 too
    assert Conversion("x", 9, 89600.0, 89600.0).code_p == 1400
    assert Conversion("x", 10, 89600.0, 89600.0).code_p == 1400
    assert Conversion("x", 8, 89600.0, 89600.0).code_p == 700


def test_n_outside_the_range_acts_as_its_end():
    assert Conversion("x", 0, 89600.0, 89600.0).exponent == decoder.N_MIN
    assert Conversion("x", 15, 89600.0, 89600.0).exponent == decoder.N_MAX
    assert Conversion("x", 15, 89600.0, 89600.0).code_p == 1400


def test_channels_keep_their_columns():
    row = fields(logic_bench.stimulus_line(Conversion("x", 8, 70000.0, 140000.0), 3))
    assert float(row["period_p_ns"]) > float(row["period_v_ns"])
    assert int(row["code_p"]) == decoder.frequency_to_code(70000.0, 8)
    assert int(row["code_v"]) == decoder.frequency_to_code(140000.0, 8)
    assert int(row["code_v"]) in (2 * int(row["code_p"]), 2 * int(row["code_p"]) + 1)


@pytest.mark.parametrize("mode, mode_out", [(0, 0), (1, 1), (2, 0), (3, 0)])
def test_mode_columns(mode, mode_out):
    row = fields(logic_bench.stimulus_line(Conversion("x", 6, 89600.0, 71680.0, mode=mode), 2))
    assert (row["mode"], row["mode_out"]) == (str(mode), str(mode_out))
    assert len(row) == len(logic_bench.COLUMNS.split())


def test_stopped_and_over_range():
    row = fields(logic_bench.stimulus_line(Conversion("x", 4, 0.0, logic_bench.over_range_hz(4)), 1))
    assert (row["run_p"], row["code_p"], float(row["period_p_ns"])) == ("0", "0", 0.0)
    assert (row["run_v"], row["code_v"]) == ("1", str(decoder.CODE_FULL))
    for exponent in logic_bench.N_VALUES:
        assert decoder.frequency_to_count(logic_bench.over_range_hz(exponent), exponent) > decoder.CODE_FULL + 1


def test_phase_stays_ahead_of_the_window():
    for index in range(50):
        row = fields(logic_bench.stimulus_line(Conversion("x", 4, 20000.0, 5e6), index))
        assert 0.0 <= float(row["phase_p_ns"]) <= logic_bench.PHASE_LIMIT_NS
        assert 0.0 <= float(row["phase_v_ns"]) <= 100.0


def test_plan_covers_every_n():
    conversions = logic_bench.plan(RATES)
    assert conversions[-1].drop
    sequences, current = [], []
    for conversion in conversions:
        current.append(conversion)
        if conversion.drop:
            sequences.append(current)
            current = []
    assert not current and len(sequences) == len(logic_bench.N_VALUES)
    for exponent, sequence in zip(logic_bench.N_VALUES, sequences):
        assert len(sequence) > 1 and sequence[-1].exponent == exponent
        assert {rate.label for rate in RATES} <= {one.label for one in sequence if one.exponent == exponent}
        assert any(one.exponent != exponent for one in sequence)
        assert any(one.f_p_hz == 0.0 or one.f_v_hz == 0.0 for one in sequence)
        assert any(decoder.CODE_FULL in (one.code_p, one.code_v) for one in sequence)
        assert any(one.label.endswith("_swapped") for one in sequence)
    assert {one.n for one in conversions} >= {*logic_bench.N_BELOW, *logic_bench.N_ABOVE}


def sequences_of(conversions):
    sequences, current = [], []
    for conversion in conversions:
        current.append(conversion)
        if conversion.drop:
            sequences.append(current)
            current = []
    return sequences


@pytest.mark.parametrize("count", [1, 2, 3])
def test_plan_changes_mode_while_idle(count):
    sequences = sequences_of(logic_bench.plan(RATES[:count]))
    assert sequences[0][0].mode_out == logic_bench.MODE_PMOS
    assert all(before[-1].mode_out != after[0].mode_out for before, after in zip(sequences, sequences[1:]))


@pytest.mark.parametrize("count", [1, 2, 3])
def test_every_sequence_changes_mode_with_start_held(count):
    pmos = logic_bench.MODE_PMOS
    for sequence in sequences_of(logic_bench.plan(RATES[:count])):
        steps = {(before.mode_out, after.mode_out) for before, after in zip(sequence, sequence[1:])}
        assert {(pmos, pmos), (pmos, 0), (0, pmos), (0, 0)} <= steps
        assert {0, 1, 2, 3} <= {one.mode for one in sequence}


def test_reset_plan_runs_in_pmos_mode():
    assert {one.mode_out for one in logic_bench.reset_plan(RATES)} == {logic_bench.MODE_PMOS}


def test_stopped_channel_ran_in_the_conversion_before():
    conversions = logic_bench.plan(RATES)
    for before, stopped in zip(conversions, conversions[1:]):
        if stopped.f_p_hz == 0.0 or stopped.f_v_hz == 0.0:
            assert before.f_p_hz > 0.0 and before.f_v_hz > 0.0 and not before.drop


@pytest.mark.parametrize("rates", [
    [],
    [Rate("tt", 0.0, 80000.0)],
    [Rate("tt", 90000.0, float("nan"))],
    [Rate("", 90000.0, 80000.0)],
])
def test_unusable_rates(rates):
    with pytest.raises(BenchError):
        logic_bench.plan(rates)


def test_long_label_refused(tmp_path):
    conversions = logic_bench.plan([Rate("tt" * 150, 90000.0, 80000.0)])
    with pytest.raises(BenchError, match="longer"):
        logic_bench.write_stimulus(conversions, tmp_path / "stimulus.txt")


# ------------------------------------------------------------------------------
# Summaries
# ------------------------------------------------------------------------------

LOGIC_LINE = ("tb_logic: rows = 60, conversions = 60, checks = 247, failures = 2, n_values_checked = 7, "
              "mode_changes = 31")


def test_summary_known_answer():
    text = "FAIL tb_logic at 1.000 us: temp_code reads 41, 43 expected at N 4\n" + LOGIC_LINE + "\n"
    figures = logic_bench.summary(text, "tb_logic", logic_bench.LOGIC_NAMES)
    assert figures == {"rows": 60, "conversions": 60, "checks": 247, "failures": 2, "n_values_checked": 7,
                       "mode_changes": 31}
    assert logic_bench.failed_lines(text) == ["FAIL tb_logic at 1.000 us: temp_code reads 41, 43 expected at N 4"]


@pytest.mark.parametrize("text", [
    "",
    "tb_logic.sv:12: $finish called\n",
    LOGIC_LINE.replace("failures = 2", "failures = x") + "\n",
    LOGIC_LINE.replace(", n_values_checked = 7", "") + "\n",
    LOGIC_LINE.replace(", mode_changes = 31", "") + "\n",
    LOGIC_LINE + "\n" + LOGIC_LINE + "\n",
    LOGIC_LINE.replace("failures = 2", "failures = -2") + "\n",
])
def test_summary_missing_or_garbled(text):
    with pytest.raises(BenchError):
        logic_bench.summary(text, "tb_logic", logic_bench.LOGIC_NAMES)


# ------------------------------------------------------------------------------
# Testbench checks
# ------------------------------------------------------------------------------

def run_rows(lines, tmp_path):
    path = tmp_path / "stimulus.txt"
    path.write_text("\n".join(lines) + "\n")
    return logic_bench.run_testbench("tb_logic", path, tmp_path, logic_bench.LOGIC_NAMES)


def with_codes(line, code_p, code_v):
    words = line.split()
    words[8:10] = [str(code_p), str(code_v)]
    return " ".join(words)


def with_mode_out(line, mode_out):
    words = line.split()
    words[-1] = str(mode_out)
    return " ".join(words)


def test_testbench_catches_wrong_codes(tmp_path):
    first = Conversion("tt", 6, 89600.0, 71680.0)
    second = Conversion("ff", 10, 145100.0, 118700.0, drop=True)
    lines = [logic_bench.stimulus_line(first, 0), logic_bench.stimulus_line(second, 1)]
    figures, failed = run_rows(lines, tmp_path)
    assert figures["failures"] == 0 and figures["conversions"] == 2 and figures["n_values_checked"] == 2

    doubled = [with_codes(lines[0], 2 * first.code_p, first.code_v), lines[1]]
    figures, failed = run_rows(doubled, tmp_path)
    assert figures["failures"] == 1 and "temp_code reads" in failed[0]

    swapped = [lines[0], with_codes(lines[1], second.code_v, second.code_p)]
    figures, failed = run_rows(swapped, tmp_path)
    assert figures["failures"] == 2


def test_testbench_checks_modes(tmp_path):
    conversions = [Conversion("tt", 4, 89600.0, 71680.0, mode=2), Conversion("tt", 4, 89600.0, 71680.0, mode=1),
                   Conversion("tt", 5, 89600.0, 71680.0, mode=1),
                   Conversion("ff", 4, 145100.0, 118700.0, drop=True, mode=3),
                   Conversion("ff", 6, 145100.0, 118700.0, drop=True, mode=1)]
    lines = [logic_bench.stimulus_line(conversion, index) for index, conversion in enumerate(conversions)]
    figures, failed = run_rows(lines, tmp_path)
    assert figures["failures"] == 0 and figures["conversions"] == 5, failed
    assert figures["mode_changes"] == 3

    # A wrong expectation of mode_out fails at its done and again while it is held
    wrong = lines[:2] + [with_mode_out(lines[2], 0)] + lines[3:]
    figures, failed = run_rows(wrong, tmp_path)
    assert figures["failures"] > 0 and any("mode_out reads" in line for line in failed)

    # With the PMOS rows read as NMOS, the timing and mode_p checks fail too
    wrong = [lines[0]] + [with_mode_out(line, 0) for line in lines[1:3]] + lines[3:]
    figures, failed = run_rows(wrong, tmp_path)
    assert any("mode_p differs" in line for line in failed)
    assert any("cycles after the last one" in line for line in failed)


def test_unreadable_stimulus_raises(tmp_path):
    with pytest.raises(BenchError, match="exited"):
        run_rows(["tt 10 1 1 11160.7 14025.2"], tmp_path)


# ------------------------------------------------------------------------------
# Whole bench
# ------------------------------------------------------------------------------

def test_whole_bench_passes(monkeypatch, tmp_path, capsys):
    monkeypatch.setattr(model, "logic_rates", lambda: RATES)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    logic_bench.main()
    figures = dict(re.findall(r"(?m)^(\w+) = (\d+)$", capsys.readouterr().out))
    assert figures == {"failures": "0", "n_values_checked": "7", "unknown_outputs": "0"}


def test_bench_without_rates(monkeypatch, tmp_path):
    def missing():
        raise model.ModelError("no block-figure record")
    monkeypatch.setattr(model, "logic_rates", missing)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(SystemExit, match="logic_rates"):
        logic_bench.main()


def test_bench_without_folder(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(SystemExit, match="SIGNOFF_DIR"):
        logic_bench.main()
