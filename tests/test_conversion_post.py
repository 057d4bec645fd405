# ==============================================================================
# test_conversion_post.py  conversion figures from a synthetic record
# ==============================================================================

import numpy as np
import pytest

from benches import conversion_post, waveform
from mobilitysense import decoder

VDD = 1.8
T_CLK = 1.0 / decoder.CLOCK_HZ
STEP = 20e-9
DONES = (1.16e-3, 1.80e-3)
EN_FALL = 1.83e-3
STOP = 1.95e-3


def record(f_p, f_v, codes_p, codes_v, current=0.4e-6, idle=0.15e-6):
    time = np.arange(0.0, STOP, STEP)

    def square(frequency):
        running = time < EN_FALL
        return np.where(running & (np.mod(time * frequency, 1.0) < 0.05), VDD, 0.0)

    def pulses(at, width):
        return np.where(np.any([(time >= t) & (time < t + width) for t in at], axis=0), VDD, 0.0)

    def steps(values):
        out = np.zeros_like(time)
        for t, value in zip(DONES, values):
            out[time >= t - T_CLK] = value
        return out

    supply = np.where(time < EN_FALL, -current, -idle)
    return {
        "osc_p": (time, square(f_p)),
        "osc_v": (time, square(f_v)),
        "done": (time, pulses(DONES, T_CLK)),
        "en": (time, np.where((time > 0.18e-3) & (time < EN_FALL), VDD, 0.0)),
        "temp_code": (time, steps(codes_p)),
        "vth_code": (time, steps(codes_v)),
        "i_vsup": (time, supply),
    }


def exact(frequency):
    return frequency * 16 * T_CLK


def test_exact_codes_read_as_no_error():
    result = conversion_post.figures(record(93e3, 71e3, (45, 45), (34, 34)), VDD)
    assert result["code_error_counts"] == pytest.approx(max(abs(45 - exact(93e3)), abs(34 - exact(71e3))), abs=0.05)
    assert result["code_error_counts"] < 1
    assert result["first_done_ms"] == pytest.approx(DONES[0] * 1e3, abs=1e-4)
    assert result["f_p_khz"] == pytest.approx(93.0, rel=1e-3)
    assert result["iavg_ua"] == pytest.approx(0.4, rel=1e-3)
    assert result["idle_ua"] == pytest.approx(0.15, rel=1e-3)


@pytest.mark.parametrize("codes_p, codes_v", [((45, 43), (34, 34)), ((45, 45), (34, 32))])
def test_wrong_second_code_either_channel(codes_p, codes_v):
    result = conversion_post.figures(record(93e3, 71e3, codes_p, codes_v), VDD)
    assert result["code_error_counts"] == pytest.approx(2.4, abs=0.4)


@pytest.mark.parametrize("f_p, f_v", [(93e3, 71e3), (71e3, 93e3)])
def test_first_code_error_either_channel(f_p, f_v):
    low_p = int(exact(f_p) * 0.9)
    result = conversion_post.figures(record(f_p, f_v, (low_p, int(exact(f_p))), (int(exact(f_v)),) * 2), VDD)
    assert result["first_code_error_pct"] == pytest.approx((1 - low_p / exact(f_p)) * 100, rel=1e-2)


def test_double_rate_code_is_an_error():
    result = conversion_post.figures(record(93e3, 71e3, (90, 90), (34, 34)), VDD)
    assert result["code_error_counts"] > 40


def test_missing_done_fails():
    signals = record(93e3, 71e3, (45, 45), (34, 34))
    time, _ = signals["done"]
    signals["done"] = (time, np.zeros_like(time))
    with pytest.raises(waveform.WaveformError, match="done"):
        conversion_post.figures(signals, VDD)


def test_en_never_falls():
    signals = record(93e3, 71e3, (45, 45), (34, 34))
    time, _ = signals["en"]
    signals["en"] = (time, np.full_like(time, VDD))
    with pytest.raises(waveform.WaveformError, match="en never falls"):
        conversion_post.figures(signals, VDD)


def test_main_without_record(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    assert conversion_post.main() == 1
    assert "cannot read" in capsys.readouterr().err
