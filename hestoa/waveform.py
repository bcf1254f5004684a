import operator

import numpy as np


def read_wrdata(path, names):
    """Read an ngspice wrdata table into {name: (t, v)}.

    `names` lists the vectors in the order given to wrdata. Both layouts are
    accepted: a time column before every vector (2 columns per vector) and a
    single time column (`set wr_singlescale`, 1 + one per vector). Note that
    wrdata prints 8 digits by default, so a bench should `set numdgt=12` or
    short steps late in a run can print as repeated times, which are rejected;
    only a last row that repeats the end time, which ngspice can write twice,
    is dropped.
    """
    names = list(names)
    if not names or len(set(names)) != len(names):
        raise ValueError(f"vector names must be given once each, got {names!r}")
    paired = 2 * len(names)
    single = len(names) + 1

    rows = []
    with open(path) as handle:
        for number, line in enumerate(handle, start=1):
            fields = line.split()
            if not fields:
                continue
            if len(fields) not in (paired, single) or (rows and len(fields) != len(rows[0])):
                raise ValueError(f"{path}:{number}: {len(fields)} columns for {len(names)} vectors")
            try:
                rows.append([float(field) for field in fields])
            except ValueError:
                raise ValueError(f"{path}:{number}: non-numeric field") from None
    if not rows:
        raise ValueError(f"{path}: no data rows")

    table = np.array(rows)
    # ngspice can write the run's end time twice, when a step lands on it
    # just before the end; that last row is dropped, any other repeat refused
    times = table[:, 0::2] if table.shape[1] == paired else table[:, :1]
    if len(table) > 2 and np.all(times[-1] == times[-2]):
        table = table[:-1]
    if not np.all(np.isfinite(table)):
        raise ValueError(f"{path}: NaN or infinite value")
    if table.shape[1] == paired:
        signals = {name: (table[:, 2 * k], table[:, 2 * k + 1]) for k, name in enumerate(names)}
    else:
        signals = {name: (table[:, 0], table[:, k + 1]) for k, name in enumerate(names)}

    for name, (t, _) in signals.items():
        if np.any(np.diff(t) <= 0):
            raise ValueError(f"{path}: time of {name} is not strictly increasing")
    return signals


def _signal(t, v):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or v.shape != t.shape:
        raise ValueError(f"t and v must be 1-D and of equal length, got {t.shape} and {v.shape}")
    if t.size < 2:
        raise ValueError("a signal needs at least two samples")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise ValueError("signal holds NaN or infinity")
    if np.any(np.diff(t) <= 0):
        raise ValueError("time is not strictly increasing")
    return t, v


def _finite(value, name):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise ValueError(f"{name} must be a number, got {value!r}") from None
    if not np.isfinite(number):
        raise ValueError(f"{name} must be finite, got {number}")
    return number


def _count(value, name):
    try:
        number = operator.index(value)
    except TypeError:
        raise ValueError(f"{name} must be an integer, got {value!r}") from None
    if number < 1:
        raise ValueError(f"{name} must be at least 1, got {number}")
    return number


def crossings(t, v, level, direction):
    """Times where v crosses level, linearly interpolated, direction "rise" or "fall"."""
    t, v = _signal(t, v)
    level = _finite(level, "level")
    high = v >= level
    if direction == "rise":
        index = np.flatnonzero(~high[:-1] & high[1:])
    elif direction == "fall":
        index = np.flatnonzero(high[:-1] & ~high[1:])
    else:
        raise ValueError(f'direction must be "rise" or "fall", got {direction!r}')
    fraction = (level - v[index]) / (v[index + 1] - v[index])
    return t[index] + fraction * (t[index + 1] - t[index])


def _rises_after(t, v, level, after, needed):
    after = _finite(after, "after")
    rises = crossings(t, v, level, "rise")
    rises = rises[rises > after]
    if rises.size < needed:
        raise ValueError(f"{needed} rising edges needed after {after:g} s, found {rises.size}")
    return rises


def first_edge(t, v, level, after):
    """Time of the first rising crossing after `after` (the enable time)."""
    return float(_rises_after(t, v, level, after, 1)[0])


def first_edge_periods(t, v, level, after, count):
    """The first `count` periods after `after`, each between successive rising edges."""
    count = _count(count, "count")
    rises = _rises_after(t, v, level, after, count + 1)
    return np.diff(rises[: count + 1])


def high_time(t, v, level, after, which=1):
    """Time from the which-th rising edge after `after` to the next falling edge."""
    which = _count(which, "which")
    rise = _rises_after(t, v, level, after, which)[which - 1]
    falls = crossings(t, v, level, "fall")
    falls = falls[falls > rise]
    if falls.size == 0:
        raise ValueError(f"no falling edge after the rising edge at {rise:g} s")
    return float(falls[0] - rise)


def duty(t, v, level, after, which=1):
    """High time over period for the which-th period after `after`."""
    which = _count(which, "which")
    rises = _rises_after(t, v, level, after, which + 1)
    return high_time(t, v, level, after, which) / float(rises[which] - rises[which - 1])
