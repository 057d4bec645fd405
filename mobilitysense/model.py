# ==============================================================================
# model.py  channel frequency and trimmed temperature error
# ==============================================================================
"""Each channel runs at

    f(T) = a I(T) / (C_ramp (VREF + V_os)) / (1 + delta)

with a the ramp copy of the mirror bank at the ramp's mean voltage, I the reference's current, V_os the
comparator's offset at its trip and delta the comparator, buffer and reset delay as a share of the ramp time.
A sample is read through the product's own two-point trim, so its error is what the trim leaves of f_P(T).
"""

import math
from dataclasses import dataclass

from . import decoder

VREF_V = 0.5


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


def trim(points):
    """The product's two-point trim, taken from the points at 10 and 60 C."""
    pairs = frequencies(points)
    missing = [temp for temp in (decoder.TRIM_LOW_C, decoder.TRIM_HIGH_C) if temp not in pairs]
    if missing:
        raise ModelError(f"no point at the trim temperature {', '.join(f'{temp:g} C' for temp in missing)}")
    return decoder.trim(pairs[decoder.TRIM_LOW_C], pairs[decoder.TRIM_HIGH_C])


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
# Checks
# ------------------------------------------------------------------------------

def _check_number(name, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ModelError(f"{name} {value!r} is not a finite number")


def _check_positive(name, value):
    _check_number(name, value)
    if value <= 0.0:
        raise ModelError(f"{name} {value!r} is not positive")
