# ==============================================================================
# test_model.py  channel frequency, trim and signed worst error
# ==============================================================================

import math

import pytest

from mobilitysense import decoder, model, resistor

C_RAMP = 0.5e-12


def channel(**changes):
    values = dict(ratio=1.0, current_a=25e-9, c_ramp_f=C_RAMP, offset_v=0.0, delay_share=0.0)
    values.update(changes)
    return model.Channel(**values)


def silicon_points(scale=1.0, bend=None):
    """Points whose f_P follows the decoder's own form, gain (T + 273.15) / r(T), so the trim fits them exactly."""
    points = []
    for temp_c in (0.0, 10.0, 20.0, 30.0, 40.0, 50.0, 60.0, 70.0):
        f_p = scale * 300.0 * (temp_c + decoder.KELVIN) / resistor.body_ratio(temp_c)
        if bend and temp_c in bend:
            f_p *= 1.0 + bend[temp_c]
        current = f_p * C_RAMP * model.VREF_V
        points.append(model.Point(temp_c, channel(current_a=current), channel(current_a=25e-9)))
    return points


# ------------------------------------------------------------------------------
# Equation
# ------------------------------------------------------------------------------

def test_frequency_known_answer():
    assert channel().frequency() == pytest.approx(100e3, rel=1e-12)


def test_frequency_each_term():
    assert channel(ratio=2.0).frequency() == pytest.approx(200e3, rel=1e-12)
    assert channel(offset_v=0.05).frequency() == pytest.approx(25e-9 / (C_RAMP * 0.55), rel=1e-12)
    assert channel(offset_v=-0.05).frequency() == pytest.approx(25e-9 / (C_RAMP * 0.45), rel=1e-12)
    assert channel(delay_share=0.25).frequency() == pytest.approx(80e3, rel=1e-12)


def test_delay_share_known_answer():
    # 0.5 us of delay on a 0.05 V/us ramp to 0.5 V is 5% of the 10 us ramp
    assert model.delay_share(0.5e-6, 0.05e6, 0.5) == pytest.approx(0.05, rel=1e-12)


@pytest.mark.parametrize("changes", [
    {"ratio": math.nan}, {"current_a": -25e-9}, {"current_a": 0.0}, {"c_ramp_f": "0.5p"},
    {"ratio": True}, {"offset_v": math.inf}, {"offset_v": -0.5}, {"delay_share": -1.0},
])
def test_garbled_channel_raises(changes):
    with pytest.raises(model.ModelError):
        channel(**changes)


@pytest.mark.parametrize("args", [(0.0, 0.05e6, 0.5), (0.5e-6, -1.0, 0.5), (0.5e-6, 0.05e6, None)])
def test_garbled_delay_raises(args):
    with pytest.raises(model.ModelError):
        model.delay_share(*args)


# ------------------------------------------------------------------------------
# Signed worst error
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("values, worst", [
    ([0.5, -1.5], -1.5), ([-1.5, 0.5], -1.5), ([1.5, -0.5], 1.5), ([-0.5, 1.5], 1.5),
    ({0.0: 0.2, 35.0: -0.7, 70.0: 0.4}, -0.7),
])
def test_signed_worst(values, worst):
    assert model.signed_worst(values) == worst


@pytest.mark.parametrize("values", [[], {}, [0.1, math.nan], [0.1, "0.2"]])
def test_signed_worst_garbled_raises(values):
    with pytest.raises(model.ModelError):
        model.signed_worst(values)


# ------------------------------------------------------------------------------
# Trimmed reading
# ------------------------------------------------------------------------------

def test_trim_takes_out_gain():
    for scale in (0.8, 1.0, 1.3):
        errors = model.temperature_errors(silicon_points(scale))
        assert max(abs(error) for error in errors.values()) < 1e-6


def test_faster_channel_reads_warm():
    # d(T) = e (T + 273.15) / (1 - (T + 273.15) r'(T) / r(T)) for f_P raised by e
    temp_k = 30.0 + decoder.KELVIN
    sheet = resistor.sheet()
    slope = resistor.tc1_body(sheet) + 2.0 * resistor.TC2_BODY * (30.0 - resistor.TNOM_C)
    expected = 1e-3 * temp_k / (1.0 - temp_k * slope / resistor.body_ratio(30.0, sheet))
    errors = model.temperature_errors(silicon_points(bend={30.0: 1e-3}))
    assert errors[30.0] == pytest.approx(expected, rel=0.01)
    assert model.worst_error(silicon_points(bend={30.0: -1e-3})) == pytest.approx(errors[30.0] * -1.0, rel=0.01)


def test_trim_on_other_points():
    # a die 20% fast read through another die's trim reads warm, more so when hot
    errors = model.temperature_errors(silicon_points(1.2), silicon_points())
    assert min(errors.values()) > 1.0
    assert list(errors.values()) == sorted(errors.values())
    assert model.temperature_errors(silicon_points(1.2), silicon_points(1.2)) == model.temperature_errors(silicon_points(1.2))


def test_missing_trim_point_raises():
    points = [point for point in silicon_points() if point.temp_c != decoder.TRIM_HIGH_C]
    with pytest.raises(model.ModelError):
        model.temperature_errors(points)


def test_repeated_temperature_raises():
    points = silicon_points()
    with pytest.raises(model.ModelError):
        model.temperature_errors(points + points[:1])


def test_not_a_point_raises():
    with pytest.raises(model.ModelError):
        model.temperature_errors(silicon_points() + [(20.0, 1e5, 1e5)])
