# ==============================================================================
# waveform.py  edges, periods and counts from ngspice output
# ==============================================================================

import math
import os
import sys
from pathlib import Path

import numpy as np


class WaveformError(ValueError):
    pass


# A period more than this share away from the median of its neighbours is an
# extra or a missing edge, such as a solver jump in the comparator latch.
PERIOD_TOLERANCE = 0.02
NEIGHBOURS = 5


def read_wrdata(path, names):
    """Read an ngspice `wrdata` file of len(names) vectors into {name: (time, value)}.

    wrdata writes a time and a value column for every vector, so a file of k vectors has 2 k columns.
    """
    rows = []
    try:
        with open(path) as handle:
            for number, line in enumerate(handle, 1):
                fields = line.split()
                if not fields:
                    continue
                if len(fields) != 2 * len(names):
                    raise WaveformError(f"{path}:{number}: {len(fields)} columns, expected {2 * len(names)}")
                try:
                    rows.append([float(field) for field in fields])
                except ValueError as error:
                    raise WaveformError(f"{path}:{number}: {error}") from None
    except OSError as error:
        raise WaveformError(f"cannot read {path}: {error}") from None
    if len(rows) < 2:
        raise WaveformError(f"{path}: fewer than two samples")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise WaveformError(f"{path}: non-finite sample")
    signals = {}
    for index, name in enumerate(names):
        time = data[:, 2 * index]
        if np.any(np.diff(time) < 0.0):
            raise WaveformError(f"{path}: time of {name} runs backwards")
        signals[name] = (time, data[:, 2 * index + 1])
    return signals


def crossings(time, value, level, rising=True):
    """Times at which value crosses level in the given direction, linearly interpolated."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.shape != value.shape or time.size < 2:
        raise WaveformError("time and value must be equal vectors of two samples or more")
    above = value >= level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    v0, v1 = value[index], value[index + 1]
    t0, t1 = time[index], time[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def check_periods(edges, start, stop, tolerance=PERIOD_TOLERANCE, neighbours=NEIGHBOURS):
    """Fail on a period inside [start, stop] that departs by more than tolerance from the median of the
    periods around it, up to `neighbours` either side taken from the whole record.

    A slow drift moves the neighbours with the period and passes; an extra edge gives two short periods and a
    missing one a long period, and each fails with the time at which it ends.
    """
    edges = np.asarray(edges, dtype=float)
    periods = np.diff(edges)
    if periods.size < 2:
        raise WaveformError(f"{edges.size} edges, three or more needed to check the periods")
    if not np.all(periods > 0.0):
        raise WaveformError("edges are not in rising order")
    for index in np.nonzero((edges[:-1] >= start) & (edges[1:] <= stop))[0]:
        low, high = max(0, index - neighbours), min(periods.size, index + neighbours + 1)
        around = np.delete(periods[low:high], index - low)
        median = float(np.median(around))
        departure = periods[index] / median - 1.0
        if abs(departure) > tolerance:
            raise WaveformError(f"the period ending at {edges[index + 1] * 1e6:.4f} us is {periods[index] * 1e6:.4f} us,"
                                f" {departure * 100:+.1f}% from the median {median * 1e6:.4f} us of the periods"
                                f" around it (an extra or a missing edge)")


def mean_period(edges, cycles=20, before=None):
    """Mean period of the last `cycles` whole periods ending at or before `before` (default: the last edge),
    each of them checked against its neighbours."""
    edges = np.asarray(edges, dtype=float)
    inside = edges if before is None else edges[edges <= before]
    if inside.size < cycles + 1:
        raise WaveformError(f"{inside.size} edges, {cycles + 1} needed for {cycles} periods")
    check_periods(edges, inside[-1 - cycles], inside[-1])
    return (inside[-1] - inside[-1 - cycles]) / cycles


def frequency(edges, cycles=20, before=None):
    return 1.0 / mean_period(edges, cycles, before)


def count_between(edges, start, stop):
    """Rising edges in the half-open interval (start, stop]."""
    if not stop > start:
        raise WaveformError(f"empty interval {start} to {stop}")
    edges = np.asarray(edges, dtype=float)
    return int(np.count_nonzero((edges > start) & (edges <= stop)))


def expected_count(edges, start, stop, per_count=1):
    """Count that the oscillator's own periods predict for a window: its length over the mean period in it,
    each period of the window checked against its neighbours."""
    edges = np.asarray(edges, dtype=float)
    inside = edges[(edges >= start) & (edges <= stop)]
    if inside.size < 2:
        raise WaveformError("fewer than two edges inside the window")
    check_periods(edges, start, stop)
    period = (inside[-1] - inside[0]) / (inside.size - 1)
    return (stop - start) / period / per_count


def average(time, value, start, stop):
    """Time average of a piecewise-linear signal over [start, stop]."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if not (time[0] <= start < stop <= time[-1]):
        raise WaveformError(f"interval {start} to {stop} lies outside the record {time[0]} to {time[-1]}")
    grid = np.concatenate(([start], time[(time > start) & (time < stop)], [stop]))
    sample = np.interp(grid, time, value)
    return float(np.trapezoid(sample, grid) / (stop - start))


def settle_time(time, value, final, tolerance):
    """First time after which |value - final| stays within tolerance * |final|."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if final == 0.0 or not math.isfinite(final):
        raise WaveformError(f"final value {final!r} gives no relative band")
    outside = np.nonzero(np.abs(value - final) > tolerance * abs(final))[0]
    if outside.size == 0:
        return float(time[0])
    last = outside[-1]
    if last == time.size - 1:
        raise WaveformError("the signal is still outside its band at the end of the record")
    return float(time[last + 1])


def post(subject, data, names, figures):
    """Main of a deck's post script: figures(signals, vdd) of the run's wrdata file printed as name = number
    lines; returns the exit status, 1 where the environment, the record or a figure fails."""
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        vdd = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError) as error:
        print(f"{subject} figures need SIGNOFF_DIR and SIGNOFF_VDD: {error}", file=sys.stderr)
        return 1
    try:
        result = figures(read_wrdata(folder / data, names), vdd)
    except WaveformError as error:
        print(f"{subject} figures failed: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0
