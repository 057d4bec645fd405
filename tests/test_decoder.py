# ==============================================================================
# test_decoder.py  decoder and trim against known answers
# ==============================================================================

import dataclasses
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


# ------------------------------------------------------------------------------
# PMOS mode
# ------------------------------------------------------------------------------
# A forward model of its own: f = I / (C VREF) with I_P = 2.470 U_T / R_P and
# I_VP = V_SG,P / R_VP from the card, and a sense device whose V_SG,P follows
# the refs_p_dc line at tt plus n_p U_T ln(I / I_0) and the shift.

HZ_PER_AMP = 93.0e3 / 25e-9
UNITS_P = 5
UNITS_VP = 75
VR_OVER_UT = 2.470
N_P = 2.23
VSG_0C = 0.9726
VSG_SLOPE_P = -2.03e-3


def thermal_voltage(temp_c):
    return 8.617333262e-5 * (temp_c + 273.15)


def vsg_line(temp_c):
    return VSG_0C + VSG_SLOPE_P * temp_c


def vsg_p(temp_c, shift=0.0, res="typical"):
    """V_SG,P of a sense device moved by shift, at its own current I_VP = V_SG,P / R_VP."""
    r_vp = UNITS_VP * resistor.unit_resistance(temp_c, res)
    line = vsg_line(temp_c)
    current_0 = line / r_vp
    vsg = line + shift
    for _ in range(100):
        vsg = line + shift + N_P * thermal_voltage(temp_c) * math.log(vsg / r_vp / current_0)
    return vsg


def f_ptat_p(temp_c, res="typical"):
    return HZ_PER_AMP * VR_OVER_UT * thermal_voltage(temp_c) / (UNITS_P * resistor.unit_resistance(temp_c, res))


def f_vthp(temp_c, shift=0.0, res="typical"):
    return HZ_PER_AMP * vsg_p(temp_c, shift, res) / (UNITS_VP * resistor.unit_resistance(temp_c, res))


def trimmed_p(res="typical"):
    return decoder.trim_p((f_ptat_p(10.0, res), f_vthp(10.0, 0.0, res)),
                          (f_ptat_p(60.0, res), f_vthp(60.0, 0.0, res)), res)


def pmos_error_mv(temp_c, shift_mv):
    reading = 1e3 * decoder.threshold_shift_p(trimmed_p(), f_ptat_p(temp_c), f_vthp(temp_c, shift_mv * 1e-3))
    return reading - shift_mv


@pytest.mark.parametrize("temp_c", [0.0, 70.0])
@pytest.mark.parametrize("shift_mv", [40.0, -40.0])
def test_pmos_shift_known(temp_c, shift_mv):
    # a wrong sign reads 80 mV off, n_p of the NMOS 0.6 mV and one unit more or less of R_VP 0.6 mV
    assert pmos_error_mv(temp_c, shift_mv) == pytest.approx(0.0, abs=0.05)
    assert decoder.temperature(trimmed_p(), f_ptat_p(temp_c)) == pytest.approx(temp_c, abs=0.01)


@pytest.mark.parametrize("name, value", [("SLOPE_N_P", decoder.SLOPE_N), ("SLOPE_N_P", 1.0),
                                         ("R_VP_UNITS", 74), ("R_VP_UNITS", decoder.R_V_UNITS)])
def test_pmos_known_answer_sees_a_wrong_constant(monkeypatch, name, value):
    monkeypatch.setattr(decoder, name, value)
    assert max(abs(pmos_error_mv(temp_c, shift)) for temp_c in (0.0, 70.0) for shift in (40.0, -40.0)) > 0.3


def test_pmos_zero_without_shift():
    assert pmos_error_mv(35.0, 0.0) == pytest.approx(0.0, abs=0.05)


@pytest.mark.parametrize("res", ["high", "low"])
def test_pmos_shift_at_resistor_corners(res):
    trim_values = trimmed_p(res)
    reading = 1e3 * decoder.threshold_shift_p(trim_values, f_ptat_p(0.0, res), f_vthp(0.0, 0.04, res))
    assert reading == pytest.approx(40.0, abs=0.05)


def test_pmos_trim_line_and_temperature():
    trim_values = trimmed_p()
    assert trim_values.mode == decoder.MODE_PMOS
    assert trim_values.vgs_line(35.0) == pytest.approx(vsg_line(35.0), abs=1e-5)
    nmos = decoder.trim((f_ptat_p(10.0), 1.0), (f_ptat_p(60.0), 1.0))
    assert (trim_values.gain, trim_values.offset_k) == (nmos.gain, nmos.offset_k)


def test_pmos_code_round_trip():
    n = 10
    low = (decoder.frequency_to_code(f_ptat_p(10.0), n), decoder.frequency_to_code(f_vthp(10.0), n))
    high = (decoder.frequency_to_code(f_ptat_p(60.0), n), decoder.frequency_to_code(f_vthp(60.0), n))
    trim_values = decoder.trim_codes_p(low, high, n)
    code_p = decoder.frequency_to_code(f_ptat_p(0.0), n)
    code_vp = decoder.frequency_to_code(f_vthp(0.0, -0.04), n)
    temp_c, shift_mv = decoder.decode_codes_p(trim_values, code_p, code_vp, n)
    assert temp_c == pytest.approx(0.0, abs=0.4)
    assert shift_mv == pytest.approx(-40.0, abs=3.0)


@pytest.mark.parametrize("temp_error", [1.0, -1.0])
def test_pmos_temperature_sensitivity(temp_error):
    trim_values = trimmed_p()
    f_p, f_vp = f_ptat_p(0.0), f_vthp(0.0, 0.04)
    off = dataclasses.replace(trim_values, offset_k=trim_values.offset_k - temp_error)
    moved_c = decoder.temperature(off, f_p) - decoder.temperature(trim_values, f_p)
    moved_v = decoder.threshold_shift_p(off, f_p, f_vp) - decoder.threshold_shift_p(trim_values, f_p, f_vp)
    vsg = vsg_p(0.0, 0.04)
    # about 5.7 mV/K at V_SG,P = 1.01 V, 0 C
    assert moved_v / moved_c == pytest.approx(vsg / 273.15 + abs(VSG_SLOPE_P), rel=0.1)


def test_trim_of_the_other_mode_raises():
    with pytest.raises(decoder.DecodeError, match="PMOS mode"):
        decoder.threshold_shift(trimmed_p(), f_ptat_p(35.0), f_vthp(35.0))
    with pytest.raises(decoder.DecodeError, match="NMOS mode"):
        decoder.threshold_shift_p(trimmed(), f_ptat_p(35.0), f_vthp(35.0))
