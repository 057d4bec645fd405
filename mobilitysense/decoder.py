# ==============================================================================
# decoder.py  codes to temperature and threshold shift
# ==============================================================================
"""Temperature from the PTAT code and threshold shift from the code ratio.

The PTAT oscillator runs at f_P = a (T + b) / r(T), with T in kelvin and r(T) the card's curvature of the
res_xhigh_po body. The two-point trim finds a and b. The threshold channel is read from the ratio of the two
codes, in which R, C, VREF and r(T) cancel. In PMOS mode the threshold oscillator runs from I_VP = V_SG,P / R_VP,
and that mode has a trim of its own.
"""

import math
from dataclasses import dataclass

from . import resistor

# Conversion constants
CLOCK_HZ = 32768.0
N_MIN = 4
N_MAX = 10
CODE_FULL = 4095
KELVIN = 273.15
BOLTZMANN_OVER_Q = 8.617333262e-5

# Bias core ratios
K_RATIO = 8.0
R_V_UNITS = 33
R_P_UNITS = 5
R_VP_UNITS = 75

# V(R_P) / U_T of the beta multiplier. The kit's model leaves part of the slope
# factor in it, so it is 1.19 ln K rather than ln K (refs_dc at tt, 27 C).
PTAT_VR_OVER_UT = 2.470

# Slope factor of the sense device at its current (refs_dc at tt, 27 C)
SLOPE_N = 1.59

# Slope factor of the PMOS sense device at 25 nA, read between 12.5 and 50 nA
# (refs_p_dc at tt, 27 C)
SLOPE_N_P = 2.23

# Threshold channel modes, as mode_out reports them
MODE_NMOS = 0
MODE_PMOS = 1

# Trim points
TRIM_LOW_C = 10.0
TRIM_HIGH_C = 60.0


class DecodeError(ValueError):
    pass


def periods_per_count(n):
    _check_n(n)
    return 2 if n == N_MAX else 1


def code_to_frequency(code, n):
    """Oscillator frequency in Hz that a code stands for."""
    _check_code(code)
    return code * periods_per_count(n) * CLOCK_HZ / 2 ** n


def frequency_to_count(frequency_hz, n):
    """Whole count over a window of N for a frequency, as a counter without a limit would hold it."""
    if isinstance(frequency_hz, bool) or not isinstance(frequency_hz, (int, float)) or not frequency_hz >= 0.0 \
            or not math.isfinite(frequency_hz):
        raise DecodeError(f"frequency {frequency_hz!r} is not a non-negative number")
    return math.floor(frequency_hz * 2 ** n / CLOCK_HZ / periods_per_count(n))


def frequency_to_code(frequency_hz, n):
    """Whole code that the logic would return for a frequency, saturated as the counter is."""
    return min(frequency_to_count(frequency_hz, n), CODE_FULL)


def thermal_voltage(temp_c):
    return BOLTZMANN_OVER_Q * (temp_c + KELVIN)


def sense_vgs(f_p, f_v, temp_c):
    """V_GS of the sense device from the frequency ratio: (f_V / f_P) (R_V / R_P) V(R_P)."""
    _check_frequency(f_p)
    _check_frequency(f_v)
    return f_v / f_p * R_V_UNITS / R_P_UNITS * thermal_voltage(temp_c) * PTAT_VR_OVER_UT


def sense_vsg(f_p, f_vp, temp_c):
    """V_SG,P of the PMOS sense device from the frequency ratio: (f_VP / f_P) (R_VP / R_P) V(R_P)."""
    _check_frequency(f_p)
    _check_frequency(f_vp)
    return f_vp / f_p * R_VP_UNITS / R_P_UNITS * thermal_voltage(temp_c) * PTAT_VR_OVER_UT


@dataclass(frozen=True)
class Trim:
    """Trim of one mode. vgs_low and vgs_high are the sense voltages at the trim points: V_GS in NMOS mode,
    V_SG,P in PMOS mode."""
    gain: float
    offset_k: float
    vgs_low: float
    vgs_high: float
    res: str = "typical"
    mode: int = MODE_NMOS

    def vgs_line(self, temp_c):
        slope = (self.vgs_high - self.vgs_low) / (TRIM_HIGH_C - TRIM_LOW_C)
        return self.vgs_low + slope * (temp_c - TRIM_LOW_C)


def _ptat_fit(f_p_low, f_p_high, res):
    """gain and offset_k of the PTAT channel from its two trim readings."""
    _check_frequency(f_p_low)
    _check_frequency(f_p_high)
    if f_p_low == f_p_high:
        raise DecodeError(f"trim readings are equal ({f_p_low}); the PTAT channel does not move with temperature")
    sheet = resistor.sheet(res)
    x_low = f_p_low * resistor.body_ratio(TRIM_LOW_C, sheet)
    x_high = f_p_high * resistor.body_ratio(TRIM_HIGH_C, sheet)
    gain = (x_high - x_low) / (TRIM_HIGH_C - TRIM_LOW_C)
    if gain <= 0.0:
        raise DecodeError("PTAT reading falls with temperature at the trim points")
    return gain, x_low / gain - (TRIM_LOW_C + KELVIN)


def _trim(low, high, res, mode):
    """Two-point trim of one mode from (f_p, f_sense) pairs in Hz taken at 10 and 60 C, 1.8 V."""
    sense = sense_vsg if mode == MODE_PMOS else sense_vgs
    f_p_low, f_sense_low = low
    f_p_high, f_sense_high = high
    gain, offset_k = _ptat_fit(f_p_low, f_p_high, res)
    return Trim(gain, offset_k,
                sense(f_p_low, f_sense_low, TRIM_LOW_C),
                sense(f_p_high, f_sense_high, TRIM_HIGH_C),
                res, mode)


def _frequencies(codes, n):
    return tuple(code_to_frequency(code, n) for code in codes)


def trim(low, high, res="typical"):
    """Two-point trim from (f_p, f_v) pairs in Hz taken at 10 and 60 C, 1.8 V."""
    return _trim(low, high, res, MODE_NMOS)


def trim_codes(low, high, n, res="typical"):
    """Two-point trim from (code_p, code_v) pairs read at N."""
    return trim(_frequencies(low, n), _frequencies(high, n), res)


def trim_p(low, high, res="typical"):
    """PMOS-mode two-point trim from (f_p, f_vp) pairs in Hz taken at 10 and 60 C, 1.8 V."""
    return _trim(low, high, res, MODE_PMOS)


def trim_codes_p(low, high, n, res="typical"):
    """PMOS-mode two-point trim from (code_p, code_vp) pairs read at N."""
    return trim_p(_frequencies(low, n), _frequencies(high, n), res)


def temperature(trim_values, f_p):
    """Solve gain (T + offset) = f_P r(T) for T in Celsius by Newton steps from the straight-line guess."""
    _check_frequency(f_p)
    sheet = resistor.sheet(trim_values.res)
    temp_c = f_p / trim_values.gain - trim_values.offset_k - KELVIN
    for _ in range(20):
        ratio = resistor.body_ratio(temp_c, sheet)
        slope = resistor.tc1_body(sheet) + 2.0 * resistor.TC2_BODY * (temp_c - resistor.TNOM_C)
        residue = trim_values.gain * (temp_c + KELVIN + trim_values.offset_k) - f_p * ratio
        step = residue / (trim_values.gain - f_p * slope)
        temp_c -= step
        if abs(step) < 1e-9:
            return temp_c
    raise DecodeError(f"temperature did not converge for f_P = {f_p} Hz")


def resolution_c(trim_values, f_p, n):
    """Temperature step in C of one count at N, at the PTAT frequency f_p."""
    return temperature(trim_values, f_p + code_to_frequency(1, n)) - temperature(trim_values, f_p)


def _sense_shift(trim_values, f_p, f_sense, mode):
    """(V - L(T)) - n U_T ln(V / L(T)) for the sense device of a mode, in volts."""
    _check_mode(trim_values, mode)
    sense, slope = (sense_vsg, SLOPE_N_P) if mode == MODE_PMOS else (sense_vgs, SLOPE_N)
    temp_c = temperature(trim_values, f_p)
    voltage = sense(f_p, f_sense, temp_c)
    line = trim_values.vgs_line(temp_c)
    return (voltage - line) - slope * thermal_voltage(temp_c) * math.log(voltage / line)


def threshold_shift(trim_values, f_p, f_v):
    """Threshold shift in volts, with the rise of I_V with V_GS taken out."""
    return _sense_shift(trim_values, f_p, f_v, MODE_NMOS)


def threshold_shift_p(trim_values, f_p, f_vp):
    """PMOS threshold shift in volts, positive for a rise of |V_TH,P|, with the rise of I_VP taken out."""
    return _sense_shift(trim_values, f_p, f_vp, MODE_PMOS)


def decode(trim_values, f_p, f_v):
    """Temperature in C and threshold shift in mV from the two frequencies."""
    return temperature(trim_values, f_p), 1e3 * threshold_shift(trim_values, f_p, f_v)


def decode_p(trim_values, f_p, f_vp):
    """Temperature in C and PMOS threshold shift in mV from the two frequencies of PMOS mode."""
    return temperature(trim_values, f_p), 1e3 * threshold_shift_p(trim_values, f_p, f_vp)


def decode_codes(trim_values, code_p, code_v, n):
    """Temperature in C and threshold shift in mV from the two codes read at N."""
    return decode(trim_values, code_to_frequency(code_p, n), code_to_frequency(code_v, n))


def decode_codes_p(trim_values, code_p, code_vp, n):
    """Temperature in C and PMOS threshold shift in mV from the two codes of PMOS mode read at N."""
    return decode_p(trim_values, code_to_frequency(code_p, n), code_to_frequency(code_vp, n))


def _check_mode(trim_values, mode):
    if trim_values.mode != mode:
        names = {MODE_NMOS: "NMOS", MODE_PMOS: "PMOS"}
        raise DecodeError(f"a trim of {names.get(trim_values.mode, trim_values.mode)} mode can't decode"
                          f" {names[mode]} mode")


def _check_frequency(value):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0.0:
        raise DecodeError(f"frequency {value!r} is not a positive number")


def _check_n(n):
    if not isinstance(n, int) or not N_MIN <= n <= N_MAX:
        raise DecodeError(f"N = {n!r} is outside {N_MIN} to {N_MAX}")


def _check_code(code):
    if not isinstance(code, (int, float)) or isinstance(code, bool) or code != code:
        raise DecodeError(f"code {code!r} is not a number")
    if code <= 0:
        raise DecodeError(f"code {code} reads a stopped oscillator")
    if code >= CODE_FULL:
        raise DecodeError(f"code {code} is saturated")
