# ==============================================================================
# test_waveform.py  edge and period measurement
# ==============================================================================

import numpy as np
import pytest

from benches import waveform


def square(period, duty, stop, step=1e-8, delay=0.0):
    time = np.arange(0.0, stop, step)
    phase = np.mod(time - delay, period) / period
    return time, np.where((time >= delay) & (phase < duty), 1.8, 0.0)


def test_rising_edges_and_period():
    time, value = square(10.7e-6, 0.1, 400e-6, delay=1e-6)
    edges = waveform.crossings(time, value, 0.9)
    assert edges[0] == pytest.approx(1e-6, abs=2e-8)
    assert waveform.mean_period(edges, 20) == pytest.approx(10.7e-6, rel=1e-4)
    assert waveform.frequency(edges, 20) == pytest.approx(1 / 10.7e-6, rel=1e-4)


def test_falling_edges_differ_from_rising():
    time, value = square(10.0e-6, 0.25, 100e-6, delay=1e-6)
    rising = waveform.crossings(time, value, 0.9, rising=True)
    falling = waveform.crossings(time, value, 0.9, rising=False)
    assert falling[0] - rising[0] == pytest.approx(2.5e-6, abs=2e-8)


def test_count_and_expected_count():
    edges = np.arange(1, 200) * 10e-6
    assert waveform.count_between(edges, 0.0, 100e-6) == 10
    assert waveform.expected_count(edges, 5e-6, 485e-6) == pytest.approx(48.0)
    assert waveform.expected_count(edges, 5e-6, 485e-6, per_count=2) == pytest.approx(24.0)


def test_average_of_ramp():
    time = np.array([0.0, 1.0, 2.0])
    value = np.array([0.0, 2.0, 2.0])
    assert waveform.average(time, value, 0.0, 2.0) == pytest.approx(1.5)
    assert waveform.average(time, value, 1.0, 2.0) == pytest.approx(2.0)
    assert waveform.average(time, value, 0.0, 1.0) == pytest.approx(1.0)


def test_settle_time_both_directions():
    time = np.linspace(0.0, 1.0, 1001)
    rising = 1.0 - np.exp(-time / 0.1)
    falling = 1.0 + np.exp(-time / 0.1)
    expected = -0.1 * np.log(0.05)
    assert waveform.settle_time(time, rising, 1.0, 0.05) == pytest.approx(expected, abs=2e-3)
    assert waveform.settle_time(time, falling, 1.0, 0.05) == pytest.approx(expected, abs=2e-3)


def test_not_settled_fails():
    time = np.linspace(0.0, 1.0, 11)
    with pytest.raises(waveform.WaveformError, match="still outside"):
        waveform.settle_time(time, time, 2.0, 0.05)


def test_too_few_edges():
    with pytest.raises(waveform.WaveformError):
        waveform.mean_period([1.0, 2.0, 3.0], 20)


def test_wrdata_read(tmp_path):
    path = tmp_path / "out.txt"
    path.write_text(" 0 0.0 0 1.0\n 1e-6 0.5 1e-6 1.5\n 2e-6 1.0 2e-6 2.0\n")
    signals = waveform.read_wrdata(path, ["a", "b"])
    assert list(signals["b"][1]) == [1.0, 1.5, 2.0]


@pytest.mark.parametrize("text, message", [
    (" 0 0.0 0\n 1 1 1\n", "columns"),
    (" 0 0.0 0 x\n 1 1 1 1\n", "could not convert"),
    (" 0 0.0 0 1\n", "fewer than two"),
    (" 1 0.0 1 1\n 0 1 0 1\n", "backwards"),
    (" 0 nan 0 1\n 1 1 1 1\n", "non-finite"),
])
def test_wrdata_garbled(tmp_path, text, message):
    path = tmp_path / "bad.txt"
    path.write_text(text)
    with pytest.raises(waveform.WaveformError, match=message):
        waveform.read_wrdata(path, ["a", "b"])


def test_wrdata_missing(tmp_path):
    with pytest.raises(waveform.WaveformError, match="cannot read"):
        waveform.read_wrdata(tmp_path / "none.txt", ["a"])


# ------------------------------------------------------------------------------
# Period check
# ------------------------------------------------------------------------------

def edges_of(periods, start=20e-6):
    return start + np.concatenate(([0.0], np.cumsum(periods)))


def test_clean_record_passes():
    edges = edges_of(np.full(40, 11.2e-6))
    waveform.check_periods(edges, edges[0], edges[-1])
    assert waveform.mean_period(edges, 20) == pytest.approx(11.2e-6)


def test_slow_drift_passes():
    # 20 % over 60 periods, as the first conversion after power-up
    periods = np.linspace(13.4e-6, 11.2e-6, 60)
    edges = edges_of(periods)
    waveform.check_periods(edges, edges[0], edges[-1])
    assert waveform.expected_count(edges, edges[0], edges[-1]) == pytest.approx(60.0)


def test_extra_edge_fails_with_its_time():
    # a solver jump 4.5 us into a period of 11.2 us
    edges = np.sort(np.append(edges_of(np.full(40, 11.2e-6)), 20e-6 + 25 * 11.2e-6 + 4.5e-6))
    with pytest.raises(waveform.WaveformError, match=r"ending at 304\.5000 us"):
        waveform.check_periods(edges, edges[0], edges[-1])
    with pytest.raises(waveform.WaveformError, match="extra or a missing edge"):
        waveform.mean_period(edges, 20)


def test_missing_edge_fails():
    edges = np.delete(edges_of(np.full(40, 11.2e-6)), 30)
    with pytest.raises(waveform.WaveformError, match=r"ending at 367\.2000 us is 22\.4000 us, \+100\.0%"):
        waveform.mean_period(edges, 20)
    with pytest.raises(waveform.WaveformError, match="extra or a missing edge"):
        waveform.expected_count(edges, edges[0], edges[-1])


@pytest.mark.parametrize("departure, fails", [(0.019, False), (0.021, True), (-0.019, False), (-0.021, True)])
def test_tolerance_is_two_percent_either_way(departure, fails):
    periods = np.full(30, 10e-6)
    periods[15] *= 1.0 + departure
    edges = edges_of(periods)
    if fails:
        with pytest.raises(waveform.WaveformError, match="from the median"):
            waveform.check_periods(edges, edges[0], edges[-1])
    else:
        waveform.check_periods(edges, edges[0], edges[-1])


def test_only_the_window_is_judged():
    # the odd period lies before the window, as a start-up edge would
    periods = np.full(40, 10e-6)
    periods[2] = 4e-6
    edges = edges_of(periods)
    assert waveform.mean_period(edges, 20) == pytest.approx(10e-6)
    with pytest.raises(waveform.WaveformError, match="from the median"):
        waveform.check_periods(edges, edges[0], edges[-1])


def test_garbled_edges_fail():
    with pytest.raises(waveform.WaveformError, match="rising order"):
        waveform.check_periods(np.array([1e-6, 3e-6, 2e-6, 4e-6]), 0.0, 1.0)
    with pytest.raises(waveform.WaveformError, match="three or more"):
        waveform.check_periods(np.array([1e-6, 2e-6]), 0.0, 1.0)


# ------------------------------------------------------------------------------
# Post-script main
# ------------------------------------------------------------------------------

def test_post_prints_figures(tmp_path, monkeypatch, capsys):
    (tmp_path / "run.txt").write_text("0 0.0\n1e-6 1.8\n2e-6 0.0\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    figures = lambda signals, vdd: {"peak_v": float(signals["out"][1].max()), "half_v": vdd / 2}
    assert waveform.post("test", "run.txt", ["out"], figures) == 0
    assert capsys.readouterr().out == "peak_v = 1.8\nhalf_v = 0.9\n"


def test_post_fails_without_environment_or_record(tmp_path, monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert waveform.post("test", "run.txt", ["out"], lambda signals, vdd: {}) == 1
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    assert waveform.post("test", "run.txt", ["out"], lambda signals, vdd: {}) == 1
    assert "test figures failed: cannot read" in capsys.readouterr().err
