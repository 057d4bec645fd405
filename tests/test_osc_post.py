# ==============================================================================
# test_osc_post.py  period check of the oscillator bench
# ==============================================================================

import numpy as np
import pytest

from benches import osc_post, waveform


def pulses(edges, stop=410e-6, step=50e-9, width=0.3e-6):
    time = np.arange(0.0, stop, step)
    value = np.zeros_like(time)
    for edge in edges:
        value[(time >= edge) & (time < edge + width)] = 1.8
    return time, value


def record(p_edges, v_edges, stop=410e-6):
    return {"out_p": pulses(p_edges, stop), "out_v": pulses(v_edges, stop)}


def test_clean_record_counts_periods_of_both_channels():
    result = osc_post.figures(record(np.arange(3e-6, 400e-6, 11.1e-6), np.arange(4e-6, 400e-6, 10.3e-6)), 1.8)
    assert result == {"out_p_periods_checked": 26, "out_v_periods_checked": 28}


@pytest.mark.parametrize("channel", ["out_p", "out_v"])
def test_extra_edge_in_either_channel_fails(channel):
    clean = np.arange(3e-6, 400e-6, 11.1e-6)
    extra = np.sort(np.append(clean, 208e-6))
    edges = {"out_p": clean, "out_v": clean, channel: extra}
    with pytest.raises(waveform.WaveformError, match="extra or a missing edge"):
        osc_post.figures(record(edges["out_p"], edges["out_v"]), 1.8)


def test_short_record_fails():
    edges = np.arange(3e-6, 300e-6, 11.1e-6)
    with pytest.raises(waveform.WaveformError, match="before the window closes"):
        osc_post.figures(record(edges, edges, stop=300e-6), 1.8)


def test_one_channel_and_its_window_from_the_command_line(tmp_path, monkeypatch, capsys):
    edges = np.arange(3e-6, 178e-6, 11.1e-6)
    time, value = pulses(edges, stop=180e-6)
    (tmp_path / "osc.txt").write_text("".join(f"{t:.9e} {v:.4f}\n" for t, v in zip(time, value)))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    assert osc_post.main(["--names", "out", "--window", "70e-6", "175e-6"]) == 0
    assert capsys.readouterr().out == "out_periods_checked = 8\n"
    assert osc_post.main(["--names", "out", "--window", "70e-6", "190e-6"]) == 1
