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
