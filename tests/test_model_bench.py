# ==============================================================================
# test_model_bench.py  noise deck pieces and record collection
# ==============================================================================

import math

import pytest

from benches import model_bench, netlist, records
from benches.command import BenchError
from mobilitysense import resistor


# ------------------------------------------------------------------------------
# Plain resistors for .noise
# ------------------------------------------------------------------------------

def test_linear_resistors_known_answer():
    text = "\n".join([
        ".subckt core a b vssa",
        "x0 a n1 vssa sky130_fd_pr__res_xhigh_po_0p35 l=73",
        "xrp2 n1 b vssa sky130_fd_pr__res_xhigh_po w=0.35 l=73 mult=2",
        "x1 b b vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=1",
        ".ends",
    ])
    linear, count = model_bench.linear_resistors(text, 35.0, "high")
    lines = linear.splitlines()
    unit = resistor.unit_resistance(35.0, "high", 0.35, 73.0)
    assert count == 2
    assert lines[1].split()[:3] == ["rx0", "a", "n1"]
    assert float(lines[1].split()[3]) == pytest.approx(unit, rel=1e-5)
    assert float(lines[2].split()[3]) == pytest.approx(unit / 2, rel=1e-5)
    assert "nfet_01v8" in lines[3]


def test_linear_resistors_follow_temperature_and_corner():
    text = "x0 a b vssa sky130_fd_pr__res_xhigh_po_0p35 l=73\n"
    cold = float(model_bench.linear_resistors(text, 0.0, "typical")[0].split()[3])
    hot = float(model_bench.linear_resistors(text, 70.0, "typical")[0].split()[3])
    high = float(model_bench.linear_resistors(text, 0.0, "high")[0].split()[3])
    assert cold > hot
    assert high / cold == pytest.approx(resistor.unit_resistance(0.0, "high") / resistor.unit_resistance(0.0), rel=1e-5)


@pytest.mark.parametrize("text", [
    "x0 a b vssa sky130_fd_pr__res_xhigh_po w=0.35\n",
    "x1 b b vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=1\n",
])
def test_linear_resistors_garbled_or_missing(text):
    with pytest.raises(netlist.NetlistError):
        model_bench.linear_resistors(text, 27.0, "typical")


def test_noise_top_holds_the_ramps_through_noiseless_resistors():
    lines = model_bench.noise_top(1.8, ["cw_x x 0 1f"])
    ramps = [line for line in lines if line.startswith("rclamp_")]
    assert len(ramps) == 2 and all("noisy=0" in line for line in ramps)
    assert not any(line.startswith("xsw_ramp") for line in lines)
    assert sum(1 for line in lines if line.startswith("vclamp_") and line.endswith("ac 1")) == 2


# ------------------------------------------------------------------------------
# Figures from the noise run
# ------------------------------------------------------------------------------

def test_trip_noise_known_answer():
    frequencies = [0.0, 5e3, 1e4]
    rms, gain = model_bench.trip_noise(frequencies, [1e-6] * 3, [1e-7] * 3)
    assert gain == pytest.approx(10.0)
    assert rms == pytest.approx(math.sqrt(1e-12 * 1e4) / 10.0)


def test_trip_noise_without_input_raises():
    with pytest.raises(BenchError):
        model_bench.trip_noise([1.0, 2.0], [1e-6, 1e-6], [0.0, 0.0])


def test_noise_values_need_every_figure():
    text = "\n".join(f"{name} = 1e-9" for name in model_bench.NOISE_PRINTED)
    assert len(model_bench.noise_values(text)) == len(model_bench.NOISE_PRINTED)
    with pytest.raises(BenchError):
        model_bench.noise_values(text.replace("trip_v_v", "trip_w_v"))
    with pytest.raises(BenchError):
        model_bench.noise_values(text.replace("ramp_p_a = 1e-9", "ramp_p_a = nan-ish"))


# ------------------------------------------------------------------------------
# Records
# ------------------------------------------------------------------------------

def test_record_figures_known_answer():
    assert records.figures("a_b = 1.5\nnoise P: 3 nA\nc = -2e-3\n") == {"a_b": 1.5, "c": -2e-3}
    with pytest.raises(records.RecordError):
        records.figures("a = one\n")


def test_record_runs_missing_raises(tmp_path):
    with pytest.raises(records.RecordError):
        records.record_runs(tmp_path)
    run = tmp_path / "tt_1.8" / "spec" / "model_record" / "tt_vdd_1.8"
    run.mkdir(parents=True)
    assert records.record_runs(tmp_path) == [("tt", 1.8, run)]


@pytest.mark.parametrize("temp_c, slowest", [(0.0, 50e3 * 273.15 / 283.15), (35.0, 50e3), (70.0, 50e3)])
def test_transistor_runs_at_the_fine_step(monkeypatch, temp_c, slowest):
    calls = []
    monkeypatch.setattr(model_bench.trim_bench, "run", lambda *args: calls.append(args) or (90e3, 91e3, 0.0, {}))
    assert model_bench.transistor_run("f", "h", "c", None, "read", temp_c, "typical") == (90e3, 91e3)
    frequencies, numerics = calls[0][-2:]
    assert frequencies == (pytest.approx(slowest), model_bench.trim_bench.FASTEST_HZ)
    assert numerics == model_bench.trim_bench.Numerics(step_s=25e-9, reltol=1e-4)


def write_samples(folder, corner, logs):
    for sample, text in logs.items():
        path = folder / f"mismatch_{corner}" / "spec" / "mismatch" / f"{corner}_sample_{sample}"
        path.mkdir(parents=True)
        (path / "command.log").write_text(text)


def test_mismatch_record_lists_failed_samples(tmp_path, monkeypatch):
    write_samples(tmp_path, "ss_cold", {
        1: "temp_error_max_c = -0.5\n", 2: "temp_error_max_c = -0.4\n", 10: "temp_error_max_c = -0.6\n",
        3: "mismatch bench failed: run_60c_1.8v: still false; see /x/run.log\n",
    })
    write_samples(tmp_path, "tt", {1: "temp_error_max_c = 0.1\n", 2: "temp_error_max_c = 0.2\n"})
    out = tmp_path / "mismatch_corners.csv"
    monkeypatch.setattr(records, "MISMATCH_OUT", out)
    assert records.collect_mismatch(tmp_path) == 2
    rows = out.read_text().splitlines()
    assert rows[1] == "corner,samples,mean_less_3sigma_c,mean_plus_3sigma_c,failed"
    # -0.5 +- 3 x 0.1, sample standard deviation
    assert rows[2] == 'ss_cold,3 of 4,-0.8000,-0.2000,"sample 3: run_60c_1.8v: still false"'
    assert rows[3].startswith("tt,2 of 2,") and rows[3].endswith(",")


@pytest.mark.parametrize("text", ["", "temp_error_max_c = 0.1\ntemp_error_max_c = 0.2\n", "temp_error_max_c = x\n"])
def test_mismatch_record_garbled_sample_fails(tmp_path, text):
    write_samples(tmp_path, "tt", {1: "temp_error_max_c = 0.1\n", 2: text})
    with pytest.raises(records.RecordError):
        records.collect_mismatch(tmp_path)
