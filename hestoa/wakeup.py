"""Idle current and wake-up of the bias after IREF returns, from a transistor run."""

import numpy as np

from hestoa.rebuild import _finite


def _waveform(t, v):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.shape != v.shape or t.size < 2:
        raise ValueError("time and value must be equal arrays of two points or more")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise ValueError("NaN or infinite sample")
    return t, v


def mean(t, v, begin, end):
    """Time average of v over [begin, end], from the trapezoids of the run's own points."""
    t, v = _waveform(t, v)
    begin = _finite(begin, "window start")
    end = _finite(end, "window end")
    if not t[0] <= begin < end <= t[-1]:
        raise ValueError(f"the window {begin:g} to {end:g} s lies outside the run")
    inside = (t > begin) & (t < end)
    times = np.concatenate(([begin], t[inside], [end]))
    values = np.interp(times, t, v)
    return float(np.sum(np.diff(times) * (values[1:] + values[:-1]) / 2) / (end - begin))


def settled_delay(delays, errors, limit=1.0):
    """Earliest delay from which every later conversion is within limit.

    Returns the delay and whether it is the shortest one simulated, in which
    case the bias may settle sooner than the run can tell. The longest delay
    must itself be within the limit.
    """
    delays = [_finite(delay, "delay") for delay in delays]
    errors = [_finite(error, "error") for error in errors]
    limit = _finite(limit, "limit")
    if not delays or len(delays) != len(errors):
        raise ValueError(f"{len(delays)} delays for {len(errors)} errors")
    if len(set(delays)) != len(delays):
        raise ValueError("a delay is given twice")
    order = sorted(zip(delays, errors))
    if abs(order[-1][1]) > limit:
        raise ValueError(f"the conversion at the longest delay, {order[-1][0]:g}, is {order[-1][1]:+.3f} off")
    index = len(order) - 1
    while index > 0 and abs(order[index - 1][1]) <= limit:
        index -= 1
    return order[index][0], index == 0


def settle_time(t, v, begin, end, final, band):
    """Earliest time in [begin, end] from which v stays within band of final
    up to end; fails where v is outside the band at end."""
    t, v = _waveform(t, v)
    begin, end = _finite(begin, "window start"), _finite(end, "window end")
    final, band = _finite(final, "final value"), _finite(band, "band")
    if not t[0] <= begin < end <= t[-1] or band <= 0:
        raise ValueError(f"the window {begin:g} to {end:g} s lies outside the run, or the band is not positive")
    inside = (t >= begin) & (t <= end)
    times, values = t[inside], v[inside]
    outside = np.abs(values - final) > band
    if abs(float(np.interp(end, t, v)) - final) > band or (outside.size and outside[-1]):
        raise ValueError(f"still {float(np.interp(end, t, v)) - final:+.3g} from the final value at {end:g} s")
    if not outside.any():
        return begin
    return float(times[np.flatnonzero(outside)[-1] + 1])
