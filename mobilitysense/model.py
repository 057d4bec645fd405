# ==============================================================================
# model.py  references, channels, codes, trim and noise of the monitor
# ==============================================================================
"""The references give

    I_P = (V_R / U_T) U_T / R_P(T)        I_V = V_GS(T) / R_V(T)        I_VP = V_SG,P(T) / R_VP(T)

with R_P, R_V and R_VP the card's res_xhigh_po units, coefficient included. The threshold oscillator runs from
I_V in NMOS mode and from I_VP in PMOS mode. Each channel runs at

    f(T) = a I(T) / (C_ramp (VREF + V_os)) / (1 + delta)

with a the ramp copy of the mirror bank at the ramp's mean voltage, V_os the comparator's offset at its trip and
delta the comparator, buffer and reset delay as a share of the ramp time. The logic counts f over 2^N cycles of
the 32.768 kHz clock (every second period at N = 10) and saturates at 4095, and a reading goes through the
product's own two-point trim and decoder.
"""

import math
from dataclasses import dataclass
from pathlib import Path

from . import decoder, resistor

VREF_V = 0.5
TRIM_VDD = 1.8


class ModelError(ValueError):
    pass


# ------------------------------------------------------------------------------
# Channel
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Channel:
    ratio: float
    current_a: float
    c_ramp_f: float
    offset_v: float
    delay_share: float
    vref_v: float = VREF_V

    def __post_init__(self):
        for name in ("ratio", "current_a", "c_ramp_f", "vref_v"):
            _check_positive(name, getattr(self, name))
        for name in ("offset_v", "delay_share"):
            _check_number(name, getattr(self, name))
        if self.vref_v + self.offset_v <= 0.0:
            raise ModelError(f"trip level VREF + V_os = {self.vref_v + self.offset_v!r} V is not above ground")
        if self.delay_share <= -1.0:
            raise ModelError(f"delay share {self.delay_share!r} leaves no period")

    @property
    def trip_v(self):
        return self.vref_v + self.offset_v

    @property
    def ramp_current_a(self):
        return self.ratio * self.current_a

    def frequency(self):
        return self.ramp_current_a / (self.c_ramp_f * self.trip_v) / (1.0 + self.delay_share)


def delay_share(delay_s, slope_v_per_s, trip_v):
    """delta of a ramp that rises at slope_v_per_s to trip_v and then spends delay_s in trip and reset."""
    for name, value in (("delay", delay_s), ("slope", slope_v_per_s), ("trip level", trip_v)):
        _check_positive(name, value)
    return delay_s * slope_v_per_s / trip_v


# ------------------------------------------------------------------------------
# Trimmed reading
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Point:
    temp_c: float
    p: Channel
    v: Channel


def frequencies(points):
    """{temp_c: (f_P, f_V)} of the points, one point for each temperature."""
    found = {}
    for point in points:
        if not isinstance(point, Point):
            raise ModelError(f"{point!r} is not a Point")
        _check_number("temperature", point.temp_c)
        if point.temp_c in found:
            raise ModelError(f"two points at {point.temp_c:g} C")
        found[point.temp_c] = (point.p.frequency(), point.v.frequency())
    return found


def _trim_of(mode):
    trims = {decoder.MODE_NMOS: decoder.trim, decoder.MODE_PMOS: decoder.trim_p}
    if mode not in trims:
        raise ModelError(f"unknown mode {mode!r}")
    return trims[mode]


def trim(points, mode=decoder.MODE_NMOS):
    """The product's two-point trim of a mode, taken from the points at 10 and 60 C.

    In PMOS mode the points' v channel is the threshold oscillator running from I_VP.
    """
    pairs = frequencies(points)
    missing = [temp for temp in (decoder.TRIM_LOW_C, decoder.TRIM_HIGH_C) if temp not in pairs]
    if missing:
        raise ModelError(f"no point at the trim temperature {', '.join(f'{temp:g} C' for temp in missing)}")
    return _trim_of(mode)(pairs[decoder.TRIM_LOW_C], pairs[decoder.TRIM_HIGH_C])


def temperature_errors(points, trim_points=None):
    """{temp_c: reading less temp_c} of every point, trimmed on trim_points (default: the points themselves).

    The trim is taken at 1.8 V, so points read at another supply are trimmed on points of their own.
    """
    pairs = frequencies(points)
    trim_values = trim(points if trim_points is None else trim_points)
    return {temp: decoder.temperature(trim_values, f_p) - temp for temp, (f_p, _) in sorted(pairs.items())}


def signed_worst(errors):
    """The error of largest magnitude, with its sign; the first of equal magnitudes."""
    values = list(errors.values()) if isinstance(errors, dict) else list(errors)
    if not values:
        raise ModelError("no errors to pick from")
    for value in values:
        _check_number("error", value)
    return max(values, key=abs)


def worst_error(points, trim_points=None):
    return signed_worst(temperature_errors(points, trim_points))


# ------------------------------------------------------------------------------
# References
# ------------------------------------------------------------------------------

def resistance(units, temp_c, res="typical"):
    """Series resistance of whole res_xhigh_po units at temp_c, as the card states it."""
    return units * resistor.unit_resistance(temp_c, res)


def ptat_current(ptat_factor, temp_c, r_p_ohm):
    """I_P = (V_R / U_T) U_T / R_P."""
    return ptat_factor * decoder.thermal_voltage(temp_c) / r_p_ohm


def vth_current(sense_vgs_v, r_v_ohm):
    """I_V = V_GS / R_V."""
    return sense_vgs_v / r_v_ohm


def vthp_current(sense_vsg_v, r_vp_ohm):
    """I_VP = V_SG,P / R_VP."""
    return sense_vsg_v / r_vp_ohm


# ------------------------------------------------------------------------------
# Block figures and the monitor over temperature
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Blocks:
    """Block figures at one temperature and supply, as the block simulations give them.

    i_vp_a is vthp_ref's output current, where PMOS mode was simulated. In PMOS mode the threshold oscillator
    keeps ratio_v, offset_v_v and delay_v, because the same bank copies and comparator run from IBVP at nearly
    the current of IBV.
    """
    temp_c: float
    i_p_a: float
    i_v_a: float
    ratio_p: float
    ratio_v: float
    c_ramp_f: float
    offset_p_v: float
    offset_v_v: float
    delay_p: float
    delay_v: float
    i_vp_a: float = None

    def __post_init__(self):
        _check_number("temperature", self.temp_c)
        for name in ("i_p_a", "i_v_a", "ratio_p", "ratio_v", "c_ramp_f"):
            _check_positive(name, getattr(self, name))
        for name in ("offset_p_v", "offset_v_v", "delay_p", "delay_v"):
            _check_number(name, getattr(self, name))
        if self.i_vp_a is not None:
            _check_positive("i_vp_a", self.i_vp_a)

    @classmethod
    def from_point(cls, point):
        if point.p.c_ramp_f != point.v.c_ramp_f:
            raise ModelError(f"the channels' ramp capacitors differ at {point.temp_c:g} C")
        return cls(point.temp_c, point.p.current_a, point.v.current_a, point.p.ratio, point.v.ratio,
                   point.p.c_ramp_f, point.p.offset_v, point.v.offset_v, point.p.delay_share, point.v.delay_share)


# Figures that the monitor interpolates over temperature. The reference currents
# themselves are not among them: they are rebuilt from V_R / U_T, V_GS and V_SG,P.
SMOOTH = ("ptat_factor", "sense_vgs_v", "ratio_p", "ratio_v", "c_ramp_f", "offset_p_v", "offset_v_v",
          "delay_p", "delay_v")
SMOOTH_P = ("sense_vsg_p_v",)


class Monitor:
    """The monitor at one corner and supply, from block figures at two or more temperatures.

    Between and beyond the simulated temperatures, V_R / U_T, V_GS, V_SG,P, the mirror ratios, C_ramp, the
    offsets and the delay shares are taken on straight lines through the nearest two; the resistors follow the
    card. PMOS mode needs i_vp_a in every block figure.
    """

    def __init__(self, blocks, res="typical"):
        blocks = sorted(blocks, key=lambda one: one.temp_c)
        if len(blocks) < 2:
            raise ModelError(f"{len(blocks)} block figures given, two temperatures at least needed")
        temps = [one.temp_c for one in blocks]
        if len(set(temps)) != len(temps):
            raise ModelError("two block figures at one temperature")
        given_p = [one.i_vp_a is not None for one in blocks]
        if any(given_p) and not all(given_p):
            raise ModelError("PMOS reference current given at some temperatures only")
        self.res = resistor.res_key(res)
        self.temps = temps
        self.smooth = SMOOTH + (SMOOTH_P if all(given_p) else ())
        self.figures = []
        for one in blocks:
            figures = {
                "ptat_factor": one.i_p_a * self.r_p(one.temp_c) / decoder.thermal_voltage(one.temp_c),
                "sense_vgs_v": one.i_v_a * self.r_v(one.temp_c),
                **{name: getattr(one, name) for name in SMOOTH[2:]},
            }
            if one.i_vp_a is not None:
                figures["sense_vsg_p_v"] = one.i_vp_a * self.r_vp(one.temp_c)
            self.figures.append(figures)

    def r_p(self, temp_c):
        return resistance(decoder.R_P_UNITS, temp_c, self.res)

    def r_v(self, temp_c):
        return resistance(decoder.R_V_UNITS, temp_c, self.res)

    def r_vp(self, temp_c):
        return resistance(decoder.R_VP_UNITS, temp_c, self.res)

    def parameters(self, temp_c):
        _check_number("temperature", temp_c)
        upper = next((index for index, temp in enumerate(self.temps) if temp >= temp_c), len(self.temps) - 1)
        upper = min(max(upper, 1), len(self.temps) - 1)
        low, high = self.temps[upper - 1], self.temps[upper]
        share = (temp_c - low) / (high - low)
        return {name: self.figures[upper - 1][name] + share * (self.figures[upper][name] - self.figures[upper - 1][name])
                for name in self.smooth}

    def point(self, temp_c, mode=decoder.MODE_NMOS):
        """Both channels at temp_c; in PMOS mode the threshold oscillator runs from I_VP."""
        values = self.parameters(temp_c)
        i_p = ptat_current(values["ptat_factor"], temp_c, self.r_p(temp_c))
        if mode == decoder.MODE_PMOS:
            if "sense_vsg_p_v" not in values:
                raise ModelError("no PMOS reference current in the block figures")
            i_v = vthp_current(values["sense_vsg_p_v"], self.r_vp(temp_c))
        elif mode == decoder.MODE_NMOS:
            i_v = vth_current(values["sense_vgs_v"], self.r_v(temp_c))
        else:
            raise ModelError(f"unknown mode {mode!r}")
        return Point(temp_c,
                     Channel(values["ratio_p"], i_p, values["c_ramp_f"], values["offset_p_v"], values["delay_p"]),
                     Channel(values["ratio_v"], i_v, values["c_ramp_f"], values["offset_v_v"], values["delay_v"]))

    def frequencies(self, temp_c, mode=decoder.MODE_NMOS):
        point = self.point(temp_c, mode)
        return point.p.frequency(), point.v.frequency()

    def codes(self, temp_c, n, mode=decoder.MODE_NMOS):
        """(temp_code, vth_code) as the logic forms them at N, floored and saturated."""
        return tuple(decoder.frequency_to_code(frequency, n) for frequency in self.frequencies(temp_c, mode))

    def trim(self, mode=decoder.MODE_NMOS):
        """The product's two-point trim of a mode, taken on this monitor at 10 and 60 C."""
        return _trim_of(mode)(self.frequencies(decoder.TRIM_LOW_C, mode), self.frequencies(decoder.TRIM_HIGH_C, mode))

    def pmos_reading(self, temp_c, trim_values=None, n=None):
        """Temperature in C and PMOS threshold shift in mV at temp_c, through a trim (default: this monitor's own);
        from codes at N if given. A shifted monitor is read through the trim of an unshifted one."""
        trim_values = trim_values or self.trim(decoder.MODE_PMOS)
        if n is None:
            return decoder.decode_p(trim_values, *self.frequencies(temp_c, decoder.MODE_PMOS))
        return decoder.decode_codes_p(trim_values, *self.codes(temp_c, n, decoder.MODE_PMOS), n)

    def reading(self, temp_c, trim_values=None, n=None):
        """Temperature read at temp_c through a trim (default: this monitor's own); from codes at N if given."""
        trim_values = trim_values or self.trim()
        if n is None:
            return decoder.temperature(trim_values, self.frequencies(temp_c)[0])
        return decoder.temperature(trim_values, decoder.code_to_frequency(self.codes(temp_c, n)[0], n))

    def errors(self, temps_c, trim_values=None, n=None):
        trim_values = trim_values or self.trim()
        return {temp: self.reading(temp, trim_values, n) - temp for temp in temps_c}


# ------------------------------------------------------------------------------
# Noise
# ------------------------------------------------------------------------------
# ngspice has no periodic noise analysis, so these are estimates from the .noise
# spectra of the ramp current and the comparator at a fixed operating point.

def _window_weight(frequency_hz, window_s):
    """|sin(pi f W) / (pi f)|^2, the gain of an average over W seconds, averaged over its ripple above 0.75 / W."""
    if frequency_hz * window_s < 0.75:
        x = math.pi * frequency_hz * window_s
        return window_s * window_s if x == 0.0 else (math.sin(x) / (math.pi * frequency_hz)) ** 2
    return 0.5 / (math.pi * frequency_hz) ** 2


def integrate(frequencies_hz, density):
    """Trapezoid integral over a rising frequency grid."""
    if len(frequencies_hz) != len(density) or len(frequencies_hz) < 2:
        raise ModelError("a spectrum needs two or more points, as many densities as frequencies")
    total = 0.0
    for index in range(1, len(frequencies_hz)):
        step = frequencies_hz[index] - frequencies_hz[index - 1]
        if not step > 0.0:
            raise ModelError("spectrum frequencies do not rise")
        total += 0.5 * step * (density[index] + density[index - 1])
    return total


def current_count_noise(frequencies_hz, current_psd, current_a, frequency_hz, window_s):
    """rms periods counted in window_s from the relative current noise, sigma = f sqrt(int S_I / I^2 |H|^2 df)."""
    _check_positive("current", current_a)
    _check_positive("frequency", frequency_hz)
    _check_positive("window", window_s)
    for value in current_psd:
        if not value >= 0.0:
            raise ModelError(f"current noise density {value!r} is not a non-negative number")
    weighted = [psd / current_a ** 2 * _window_weight(f, window_s) for f, psd in zip(frequencies_hz, current_psd)]
    return frequency_hz * math.sqrt(integrate(frequencies_hz, weighted))


def trip_count_noise(trip_noise_v, trip_v, periods):
    """rms periods from the comparator's trip noise, independent from one period to the next."""
    _check_positive("trip level", trip_v)
    if not trip_noise_v >= 0.0 or not periods >= 0:
        raise ModelError("trip noise and period count must not be negative")
    return math.sqrt(periods) * trip_noise_v / trip_v


@dataclass(frozen=True)
class Noise:
    """Noise estimate of one channel."""
    frequencies_hz: tuple
    current_psd: tuple
    current_a: float
    trip_noise_v: float
    trip_v: float
    frequency_hz: float

    def period_jitter(self):
        """Relative rms jitter of one period."""
        period = 1.0 / self.frequency_hz
        current = current_count_noise(self.frequencies_hz, self.current_psd, self.current_a, self.frequency_hz, period)
        return math.hypot(current, trip_count_noise(self.trip_noise_v, self.trip_v, 1))

    def code_noise(self, n):
        """rms code noise at N in counts."""
        window = 2 ** n / decoder.CLOCK_HZ
        periods = self.frequency_hz * window
        current = current_count_noise(self.frequencies_hz, self.current_psd, self.current_a, self.frequency_hz, window)
        trip = trip_count_noise(self.trip_noise_v, self.trip_v, periods)
        return math.hypot(current, trip) / decoder.periods_per_count(n)


# ------------------------------------------------------------------------------
# Rates for the logic bench
# ------------------------------------------------------------------------------

RECORD = Path(__file__).resolve().parent / "records" / "block_figures.csv"
RECORD_FIELDS = ("corner", "res", "vdd", "temp_c", "i_p_a", "i_v_a", "ratio_p", "ratio_v", "c_ramp_f",
                 "offset_p_v", "offset_v_v", "delay_p", "delay_v")
LOGIC_TEMPS_C = (0.0, 35.0, 70.0)


@dataclass(frozen=True)
class Rate:
    label: str
    f_p_hz: float
    f_v_hz: float


def read_record(path=RECORD):
    """{(corner, res, vdd): [Blocks]} of a block-figure record."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise ModelError(f"no block-figure record: {error}") from None
    rows = [line for line in lines if line.strip() and not line.startswith("#")]
    if not rows or tuple(rows[0].split(",")) != RECORD_FIELDS:
        raise ModelError(f"{path} does not start with the header {','.join(RECORD_FIELDS)}")
    found = {}
    for line in rows[1:]:
        words = line.split(",")
        if len(words) != len(RECORD_FIELDS):
            raise ModelError(f"{path}: {len(words)} fields in {line!r}")
        try:
            numbers = [float(word) for word in words[2:]]
        except ValueError:
            raise ModelError(f"{path}: unreadable number in {line!r}") from None
        found.setdefault((words[0], words[1], numbers[0]), []).append(Blocks(*numbers[1:]))
    return found


def logic_rates(path=RECORD):
    """Both oscillators' rates that the model gives at 0, 35 and 70 C, at each corner and supply of the record."""
    rates = []
    for (corner, res, vdd), blocks in sorted(read_record(path).items()):
        monitor = Monitor(blocks, res)
        for temp_c in LOGIC_TEMPS_C:
            f_p, f_v = monitor.frequencies(temp_c)
            rates.append(Rate(f"{corner} {vdd:g} V {temp_c:g} C", f_p, f_v))
    if not rates:
        raise ModelError(f"{path} holds no block figures")
    return rates


# ------------------------------------------------------------------------------
# Checks
# ------------------------------------------------------------------------------


def _check_number(name, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ModelError(f"{name} {value!r} is not a finite number")


def _check_positive(name, value):
    _check_number(name, value)
    if value <= 0.0:
        raise ModelError(f"{name} {value!r} is not positive")
