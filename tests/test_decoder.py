# ==============================================================================
# test_decoder.py  decoder and trim against known answers
# ==============================================================================

import math

import pytest

from mobilitysense import decoder, resistor

# Synthetic channel
F_27 = 93.0e3
VGS_27 = 0.45
VGS_SLOPE = -1.2e-3


def f_ptat(temp_c, res="typical"):
    sheet = resistor.SHEET_OHM_SQ[res]
    scale = F_27 * resistor.body_ratio(27.0, sheet) / (27.0 + decoder.KELVIN)
    return scale * (temp_c + decoder.KELVIN) / resistor.body_ratio(temp_c, sheet)


def vgs_shifted(temp_c, shift):
    """V_GS of a Vgs/R source whose device moved by `shift`: its current rises with V_GS."""
    vgs0 = VGS_27 + VGS_SLOPE * (temp_c - 27.0)
    ut = decoder.thermal_voltage(temp_c)
    vgs = vgs0 + shift
    for _ in range(100):
        vgs = vgs0 + shift + decoder.SLOPE_N * ut * math.log(vgs / vgs0)
    return vgs


def f_vth(temp_c, shift=0.0, res="typical"):
    ut_ln_k = decoder.thermal_voltage(temp_c) * decoder.PTAT_VR_OVER_UT
    return f_ptat(temp_c, res) * vgs_shifted(temp_c, shift) / ut_ln_k * decoder.R_P_UNITS / decoder.R_V_UNITS


def trimmed(res="typical"):
    return decoder.trim((f_ptat(10.0, res), f_vth(10.0, 0.0, res)), (f_ptat(60.0, res), f_vth(60.0, 0.0, res)), res)


@pytest.mark.parametrize("temp_c", [0.0, 35.0, 70.0, 10.0, 60.0])
def test_temperature_recovered(temp_c):
    assert decoder.temperature(trimmed(), f_ptat(temp_c)) == pytest.approx(temp_c, abs=0.01)


@pytest.mark.parametrize("res", ["high", "low"])
def test_temperature_at_resistor_corners(res):
    assert decoder.temperature(trimmed(res), f_ptat(70.0, res)) == pytest.approx(70.0, abs=0.01)


def test_flat_resistor_reads_off():
    # a decoder that ignored r(T) would read about 1 C off at 70 C; this one must see the difference
    flat = decoder.trim((1.0e5 * 283.15, 1.0), (1.0e5 * 333.15, 1.0))
    assert abs(decoder.temperature(flat, 1.0e5 * 343.15) - 70.0) > 0.5


@pytest.mark.parametrize("temp_c", [0.0, 70.0])
@pytest.mark.parametrize("shift_mv", [40.0, -40.0])
def test_threshold_shift_known(temp_c, shift_mv):
    trim_values = trimmed()
    f_p = f_ptat(temp_c)
    f_v = f_vth(temp_c, shift_mv * 1e-3)
    reading = 1e3 * decoder.threshold_shift(trim_values, f_p, f_v)
    # the wrong sign of the current-feedback term reads about 6 mV off
    assert reading == pytest.approx(shift_mv, abs=0.5)


def test_threshold_zero_without_shift():
    assert 1e3 * decoder.threshold_shift(trimmed(), f_ptat(35.0), f_vth(35.0)) == pytest.approx(0.0, abs=0.3)


def test_codes_and_periods_per_count():
    assert decoder.periods_per_count(4) == 1
    assert decoder.periods_per_count(9) == 1
    assert decoder.periods_per_count(10) == 2
    assert decoder.frequency_to_code(93.0e3, 4) == 45
    assert decoder.frequency_to_code(93.0e3, 10) == 1453
    assert decoder.code_to_frequency(1453, 10) == pytest.approx(1453 * 2 * 32.0)
    assert decoder.frequency_to_code(1.0e6, 10) == 4095


def test_code_decode_round_trip():
    n = 10
    low = (decoder.frequency_to_code(f_ptat(10.0), n), decoder.frequency_to_code(f_vth(10.0), n))
    high = (decoder.frequency_to_code(f_ptat(60.0), n), decoder.frequency_to_code(f_vth(60.0), n))
    trim_values = decoder.trim_codes(low, high, n)
    code_p = decoder.frequency_to_code(f_ptat(35.0), n)
    code_v = decoder.frequency_to_code(f_vth(35.0, 0.04), n)
    temp_c, shift_mv = decoder.decode_codes(trim_values, code_p, code_v, n)
    assert temp_c == pytest.approx(35.0, abs=0.4)
    assert shift_mv == pytest.approx(40.0, abs=3.0)


@pytest.mark.parametrize("code", [0, 4095, -3, float("nan"), "12", None, True])
def test_bad_code(code):
    with pytest.raises(decoder.DecodeError):
        decoder.code_to_frequency(code, 4)


@pytest.mark.parametrize("n", [3, 11, 4.0, None])
def test_bad_n(n):
    with pytest.raises(decoder.DecodeError):
        decoder.periods_per_count(n)


def test_equal_trim_codes():
    with pytest.raises(decoder.DecodeError, match="equal"):
        decoder.trim_codes((46, 40), (46, 41), 4)


def test_falling_trim():
    with pytest.raises(decoder.DecodeError, match="falls"):
        decoder.trim((9.0e4, 8.0e4), (8.0e4, 8.0e4))


def test_count_above_full_scale_is_not_saturated():
    f_high = 3.0e5
    assert decoder.frequency_to_count(f_high, 10) == 4687
    assert decoder.frequency_to_code(f_high, 10) == decoder.CODE_FULL
    assert decoder.frequency_to_count(93.0e3, 10) == decoder.frequency_to_code(93.0e3, 10) == 1453


@pytest.mark.parametrize("frequency", [-1.0, float("nan"), float("inf"), "93e3", None, True])
def test_bad_count_frequency(frequency):
    with pytest.raises(decoder.DecodeError):
        decoder.frequency_to_count(frequency, 10)


def test_resolution_per_count():
    trim_values = trimmed()
    f_p = f_ptat(27.0)
    per_count_4 = decoder.resolution_c(trim_values, f_p, 4)
    per_count_10 = decoder.resolution_c(trim_values, f_p, 10)
    # one count at N = 4 is 2048 Hz of a channel moving about 310 Hz/K
    assert per_count_4 == pytest.approx(2048.0 / (f_ptat(27.5) - f_ptat(26.5)), rel=0.01)
    assert per_count_10 == pytest.approx(per_count_4 * 2 / 64, rel=0.01)
