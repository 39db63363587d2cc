"""Edge times and averages shared by the block benches' measurements."""

import numpy as np

from measure import wrdata


class BadRun(ValueError):
    pass


def crossings(time, signal, level, rising):
    """Every time the signal crosses level in one direction, linearly interpolated."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    above = signal > level
    if rising:
        index = np.flatnonzero(~above[:-1] & above[1:])
    else:
        index = np.flatnonzero(above[:-1] & ~above[1:])
    t0, t1 = time[index], time[index + 1]
    v0, v1 = signal[index], signal[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def first_after(times, start, stop):
    """The one time in (start, stop); a missing or doubled edge is a fault of the run."""
    inside = times[(times > start) & (times < stop)]
    if inside.size != 1:
        raise BadRun(f"{inside.size} edges between {start:.4e} and {stop:.4e} s, expected one")
    return float(inside[0])


def mean_over(time, signal, start, stop):
    """Time-weighted mean, since the simulator's steps are not uniform."""
    if not time[0] <= start < stop <= time[-1]:
        raise BadRun(f"window {start:.3e}..{stop:.3e} s lies outside the run")
    inside = (time > start) & (time < stop)
    t = np.concatenate(([start], time[inside], [stop]))
    y = np.interp(t, time, signal)
    return np.trapezoid(y, t) / (stop - start)


def supply(table, name):
    """The supply level from a node held by the bench's source; it must be flat."""
    (level,) = wrdata.need(table, name)
    vdd = float(np.median(level))
    if not 0.9 < vdd < 1.5 or np.ptp(level) > 0.01 * vdd:
        raise BadRun(f"{name} is not a steady supply (median {vdd:.3f} V)")
    return vdd


