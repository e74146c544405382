"""Crossings, slews and energies from sampled waveforms."""

import numpy as np


class MeasureError(RuntimeError):
    pass


def crossing(time, values, level, after, rising, before=None):
    """The first time after `after` that `values` crosses `level` in the given sense, linearly interpolated."""
    lo = max(int(np.searchsorted(time, after)), 1)
    hi = len(time) if before is None else min(int(np.searchsorted(time, before, side="right")) + 1, len(time))
    if hi <= lo:
        return None
    a = values[lo - 1:hi - 1] - level
    b = values[lo:hi] - level
    hits = np.nonzero((a < 0) & (b >= 0) if rising else (a > 0) & (b <= 0))[0]
    for hit in hits:
        i = lo + int(hit)
        a_i, b_i = values[i - 1] - level, values[i] - level
        when = float(time[i - 1] + (time[i] - time[i - 1]) * a_i / (a_i - b_i))
        if when < after:
            continue
        return when if before is None or when <= before else None
    return None


def integral(time, values, start, stop):
    """Trapezoidal integral of values over [start, stop]."""
    if stop <= start:
        raise MeasureError("empty integration window")
    lo, hi = np.searchsorted(time, start, side="right"), np.searchsorted(time, stop, side="left")
    t = np.concatenate(([start], time[lo:hi], [stop]))
    v = np.concatenate(([np.interp(start, time, values)], values[lo:hi], [np.interp(stop, time, values)]))
    return float(np.sum((v[1:] + v[:-1]) * np.diff(t)) / 2)


def mean_over(time, values, start, stop):
    return integral(time, values, start, stop) / (stop - start)


def edge(time, values, vdd, after, rising, before=None):
    """50% crossing and the 20-80% slew of one output edge."""
    mid = crossing(time, values, 0.5 * vdd, after, rising, before)
    if mid is None:
        return None
    first = crossing(time, values, (0.2 if rising else 0.8) * vdd, after, rising, before)
    last = crossing(time, values, (0.8 if rising else 0.2) * vdd, after, rising, before)
    if first is None or last is None:
        return None
    return mid, last - first
