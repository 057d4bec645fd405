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


# ------------------------------------------------------------------------------
# References and the monitor over temperature
# ------------------------------------------------------------------------------

def blocks(temp_c, i_p=None, i_v=None, **changes):
    """Block figures of an ideal monitor: V_R / U_T = 2.47 and V_GS = 0.5 V, unit mirrors, no offset or delay."""
    r_p = model.resistance(decoder.R_P_UNITS, temp_c)
    r_v = model.resistance(decoder.R_V_UNITS, temp_c)
    values = dict(temp_c=temp_c,
                  i_p_a=i_p if i_p is not None else 2.47 * decoder.thermal_voltage(temp_c) / r_p,
                  i_v_a=i_v if i_v is not None else 0.5 / r_v,
                  ratio_p=1.0, ratio_v=1.0, c_ramp_f=C_RAMP, offset_p_v=0.0, offset_v_v=0.0, delay_p=0.0, delay_v=0.0)
    values.update(changes)
    return model.Blocks(**values)


def test_reference_equations_known_answer():
    assert model.ptat_current(2.0, 25.0, 1e6) == pytest.approx(2.0 * decoder.thermal_voltage(25.0) / 1e6, rel=1e-12)
    assert model.vth_current(0.5, 20e6) == pytest.approx(25e-9, rel=1e-12)
    assert model.resistance(5, 25.0) == pytest.approx(5 * resistor.unit_resistance(25.0), rel=1e-12)


def test_monitor_rebuilds_the_simulated_points():
    monitor = model.Monitor([blocks(10.0), blocks(60.0, delay_p=0.05, offset_v_v=-0.01)])
    point = monitor.point(60.0)
    assert point.p.current_a == pytest.approx(blocks(60.0).i_p_a, rel=1e-12)
    assert point.v.current_a == pytest.approx(blocks(60.0).i_v_a, rel=1e-12)
    assert point.p.delay_share == pytest.approx(0.05, rel=1e-12)
    assert point.v.offset_v == pytest.approx(-0.01, rel=1e-12)


def test_monitor_interpolates_between_and_beyond():
    monitor = model.Monitor([blocks(60.0, delay_p=0.06), blocks(10.0, delay_p=0.05)])
    assert monitor.parameters(35.0)["delay_p"] == pytest.approx(0.055, rel=1e-12)
    assert monitor.parameters(70.0)["delay_p"] == pytest.approx(0.062, rel=1e-12)
    assert monitor.parameters(0.0)["delay_p"] == pytest.approx(0.048, rel=1e-12)
    # V_R / U_T held constant gives a PTAT current over the card's resistor at every temperature
    expected = 2.47 * decoder.thermal_voltage(35.0) / model.resistance(decoder.R_P_UNITS, 35.0)
    assert monitor.point(35.0).p.current_a == pytest.approx(expected, rel=1e-9)


def test_monitor_reads_its_own_trim_points_exactly():
    monitor = model.Monitor([blocks(temp) for temp in (0.0, 10.0, 35.0, 60.0, 70.0)])
    for temp in (10.0, 60.0):
        assert monitor.reading(temp) == pytest.approx(temp, abs=1e-6)
    # an ideal PTAT over the card's resistor is what the decoder assumes, so the error stays small
    assert abs(model.signed_worst(monitor.errors((0.0, 35.0, 70.0)))) < 0.05


def test_monitor_codes_follow_the_logic():
    monitor = model.Monitor([blocks(10.0), blocks(60.0)])
    f_p, f_v = monitor.frequencies(35.0)
    assert monitor.codes(35.0, 4) == (math.floor(f_p * 16 / 32768), math.floor(f_v * 16 / 32768))
    assert monitor.codes(35.0, 10) == (math.floor(f_p * 1024 / 32768 / 2), math.floor(f_v * 1024 / 32768 / 2))
    # quantised at N = 4, the reading moves by up to one count's worth
    assert abs(monitor.reading(35.0, n=4) - monitor.reading(35.0)) < decoder.resolution_c(monitor.trim(), f_p, 4) + 0.01


def test_monitor_error_of_a_bent_reference():
    bent = [blocks(temp, i_p=blocks(temp).i_p_a * (1.0 + (2e-3 if temp == 35.0 else 0.0)))
            for temp in (10.0, 35.0, 60.0)]
    errors = model.Monitor(bent).errors((35.0,))
    # f_P rises by 1 / T and by the resistor's fall, 0.57 %/K near 308 K, so 0.2 % reads 0.35 C
    slope = 1.0 / (35.0 + decoder.KELVIN) - resistor.tc1_body(resistor.sheet())
    assert errors[35.0] == pytest.approx(2e-3 / slope, rel=0.05)


@pytest.mark.parametrize("given", [[], [blocks(10.0)], [blocks(10.0), blocks(10.0)]])
def test_monitor_needs_two_temperatures(given):
    with pytest.raises(model.ModelError):
        model.Monitor(given)


def test_blocks_reject_garbled_figures():
    with pytest.raises(model.ModelError):
        blocks(10.0, c_ramp_f=0.0)
    with pytest.raises(model.ModelError):
        blocks(10.0, delay_p=math.nan)


# ------------------------------------------------------------------------------
# PMOS mode
# ------------------------------------------------------------------------------

VSG_0C = 0.97
VSG_SLOPE_P = -2.0e-3
PMOS_TEMPS = (0.0, 10.0, 35.0, 60.0, 70.0)


def vsg_p(temp_c, shift=0.0):
    """V_SG,P of a sense device on a straight line, moved by shift, at its own current V_SG,P / R_VP."""
    line = VSG_0C + VSG_SLOPE_P * temp_c
    vsg = line + shift
    for _ in range(100):
        vsg = line + shift + decoder.SLOPE_N_P * decoder.thermal_voltage(temp_c) * math.log(vsg / line)
    return vsg


def blocks_p(temp_c, shift=0.0, **changes):
    values = dict(i_vp_a=vsg_p(temp_c, shift) / model.resistance(decoder.R_VP_UNITS, temp_c))
    values.update(changes)
    return blocks(temp_c, **values)


def test_pmos_reference_equation_known_answer():
    assert model.vthp_current(0.9, 36e6) == pytest.approx(25e-9, rel=1e-12)


def test_monitor_pmos_mode_runs_the_threshold_oscillator_from_i_vp():
    monitor = model.Monitor([blocks_p(10.0), blocks_p(60.0, offset_v_v=-0.01)])
    point = monitor.point(60.0, decoder.MODE_PMOS)
    assert point.v.current_a == pytest.approx(blocks_p(60.0).i_vp_a, rel=1e-12)
    assert point.v.offset_v == pytest.approx(-0.01, rel=1e-12)
    assert monitor.point(35.0, decoder.MODE_PMOS).p == monitor.point(35.0).p
    # the NMOS channel does not see the PMOS figures
    plain = model.Monitor([blocks(10.0), blocks(60.0, offset_v_v=-0.01)])
    assert monitor.frequencies(35.0) == plain.frequencies(35.0)
    assert monitor.codes(35.0, 10) == plain.codes(35.0, 10)


@pytest.mark.parametrize("temp_c", [0.0, 70.0])
@pytest.mark.parametrize("shift_mv", [40.0, -40.0])
def test_monitor_pmos_reading_of_a_shifted_monitor(temp_c, shift_mv):
    trim_values = model.Monitor([blocks_p(temp) for temp in PMOS_TEMPS]).trim(decoder.MODE_PMOS)
    shifted = model.Monitor([blocks_p(temp, shift_mv * 1e-3) for temp in PMOS_TEMPS])
    reading_c, reading_mv = shifted.pmos_reading(temp_c, trim_values)
    assert reading_c == pytest.approx(temp_c, abs=0.05)
    assert reading_mv == pytest.approx(shift_mv, abs=0.05)
    coded_c, coded_mv = shifted.pmos_reading(temp_c, trim_values, n=10)
    assert coded_c == pytest.approx(temp_c, abs=0.5)
    assert coded_mv == pytest.approx(shift_mv, abs=3.0)


def test_monitor_pmos_trim_from_points():
    monitor = model.Monitor([blocks_p(temp) for temp in PMOS_TEMPS])
    points = [monitor.point(temp, decoder.MODE_PMOS) for temp in PMOS_TEMPS]
    assert model.trim(points, decoder.MODE_PMOS) == monitor.trim(decoder.MODE_PMOS)
    assert monitor.trim(decoder.MODE_PMOS).vgs_line(35.0) == pytest.approx(vsg_p(35.0), abs=1e-4)


def test_monitor_pmos_mode_needs_its_current():
    with pytest.raises(model.ModelError, match="no PMOS"):
        model.Monitor([blocks(10.0), blocks(60.0)]).point(35.0, decoder.MODE_PMOS)
    with pytest.raises(model.ModelError, match="some temperatures"):
        model.Monitor([blocks_p(10.0), blocks(60.0)])
    with pytest.raises(model.ModelError, match="unknown mode"):
        model.Monitor([blocks_p(10.0), blocks_p(60.0)]).point(35.0, 2)
    with pytest.raises(model.ModelError):
        blocks_p(10.0, i_vp_a=-1e-9)


# ------------------------------------------------------------------------------
# Noise
# ------------------------------------------------------------------------------

def white(level, top=1e7, points=4000):
    frequencies = [10 ** (7 * index / (points - 1)) for index in range(points)]
    frequencies = [f for f in frequencies if f <= top]
    return frequencies, [level] * len(frequencies)


def test_integrate_known_answer():
    assert model.integrate([0.0, 1.0, 3.0], [2.0, 2.0, 2.0]) == pytest.approx(6.0)
    with pytest.raises(model.ModelError):
        model.integrate([1.0, 1.0], [1.0, 1.0])
    with pytest.raises(model.ModelError):
        model.integrate([1.0], [1.0])


def test_white_current_noise_counts_known_answer():
    # int S |sin(pi f W) / (pi f)|^2 df = S W / 2 for white S
    current, frequency, window = 25e-9, 100e3, 1e-3
    frequencies, psd = white((1e-13) ** 2)
    sigma = model.current_count_noise(frequencies, psd, current, frequency, window)
    expected = frequency * math.sqrt((1e-13 / current) ** 2 * window / 2.0)
    assert sigma == pytest.approx(expected, rel=0.05)
    # four times the window, twice the counts' noise
    longer = model.current_count_noise(frequencies, psd, current, frequency, 4 * window)
    assert longer / sigma == pytest.approx(2.0, rel=0.05)


def test_trip_noise_grows_with_root_of_periods():
    assert model.trip_count_noise(1e-4, 0.5, 100) == pytest.approx(10 * 2e-4)
    with pytest.raises(model.ModelError):
        model.trip_count_noise(-1e-4, 0.5, 100)


def test_code_noise_halves_at_n10():
    frequencies, psd = white((1e-13) ** 2)
    noise = model.Noise(tuple(frequencies), tuple(psd), 25e-9, 0.0, 0.5, 100e3)
    nine = noise.code_noise(9)
    ten = noise.code_noise(10)
    # twice the window, sqrt(2) the periods' noise, then two periods a count
    assert ten / nine == pytest.approx(math.sqrt(2.0) / 2.0, rel=0.05)


def test_negative_density_raises():
    with pytest.raises(model.ModelError):
        model.current_count_noise([1.0, 2.0], [1e-26, -1e-26], 25e-9, 1e5, 1e-3)


# ------------------------------------------------------------------------------
# Record and logic rates
# ------------------------------------------------------------------------------

def record_text(rows):
    header = ",".join(model.RECORD_FIELDS)
    lines = ["# block figures", header]
    for corner, temp in rows:
        one = blocks(temp)
        lines.append(",".join([corner, "typical", "1.8", f"{temp:g}",
                               *(repr(getattr(one, name)) for name in model.RECORD_FIELDS[4:])]))
    return "\n".join(lines) + "\n"


def test_logic_rates_from_a_record(tmp_path):
    path = tmp_path / "record.csv"
    path.write_text(record_text([("tt", 10.0), ("tt", 60.0), ("ss", 10.0), ("ss", 60.0)]))
    rates = model.logic_rates(path)
    assert len(rates) == 6
    monitor = model.Monitor([blocks(10.0), blocks(60.0)])
    tt_35 = next(rate for rate in rates if rate.label == "tt 1.8 V 35 C")
    assert (tt_35.f_p_hz, tt_35.f_v_hz) == pytest.approx(monitor.frequencies(35.0), rel=1e-9)


@pytest.mark.parametrize("text", ["", "corner,temp\n", "# only a comment\n"])
def test_garbled_record_raises(tmp_path, text):
    path = tmp_path / "record.csv"
    path.write_text(text)
    with pytest.raises(model.ModelError):
        model.read_record(path)


def test_record_with_a_bad_number_raises(tmp_path):
    path = tmp_path / "record.csv"
    path.write_text(record_text([("tt", 10.0)]).replace("1.8", "one point eight"))
    with pytest.raises(model.ModelError):
        model.read_record(path)


def test_committed_record_gives_every_corner():
    rates = model.logic_rates()
    assert len(rates) == 3 * 3 * len(model.LOGIC_TEMPS_C)
    for rate in rates:
        assert 50e3 < rate.f_p_hz < 160e3 and 50e3 < rate.f_v_hz < 160e3, rate

