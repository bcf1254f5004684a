"""Behavioural model of the conversion.

The model gives each ring's edge times from its enabling pin, decides every
fast edge against the slow ring with the detector's two thresholds, and counts
as the controller does. It returns EDGE, NC and NF; rebuilding a time from them
is left to the caller, as the baseband does. The count runs of the field
refresh are counted from the same edges and decisions.

Every figure comes from block simulations of the same corner: each ring's
startup and periods one by one from its first edge until they settle, the
slow ring's high times, the shift of the slow ring's edges after the fast ring
starts (the start-up kick), the two decision thresholds, the period jitter and
the wander of the periods over a conversion.
"""

import math
from typing import NamedTuple

import numpy as np

from hestoa.rebuild import BEATS_MAX, SYSCLK_PERIOD, WINDOW_BITS_MAX

SETTLED_WITHIN = 1e-12
SETTLED_FROM = 3
NC_OVERFLOW = 32
NF_EDGES = 128


class Ring(NamedTuple):
    startup: float
    periods: tuple
    highs: tuple


class Shift(NamedTuple):
    after: tuple
    shift: tuple


class Kick(NamedTuple):
    rises: Shift
    falls: Shift


class Wander(NamedTuple):
    """Rms fractional period offsets held through one conversion: `common` moves
    both rings alike, `apart` each ring on its own."""
    common: float = 0.0
    apart: float = 0.0


class Parameters(NamedTuple):
    slow: Ring
    fast: Ring
    kick: Kick
    rising: float
    falling: float
    jitter: float
    wander: Wander = Wander()


class Code(NamedTuple):
    edge: int
    nc: int
    nf: int
    overflow: bool


SATURATED = Code(1, 31, 127, True)


class Count(NamedTuple):
    count: int
    high: int
    valid: bool


NO_COUNT = Count(0, 0, False)


def _finite(values, name):
    array = np.asarray(values, dtype=float)
    if array.size == 0 or not np.all(np.isfinite(array)):
        raise ValueError(f"{name} is missing or not finite: {values!r}")
    return array


def settle(values, within=SETTLED_WITHIN):
    """Values one by one until every later one lies within `within` of the settled one, which ends the list.

    The settled value is the mean of the last SETTLED_FROM values.
    """
    values = _finite(values, "periods")
    if values.ndim != 1 or values.size < SETTLED_FROM + 1:
        raise ValueError(f"at least {SETTLED_FROM + 1} values needed to settle, got {values.size}")
    settled = float(np.mean(values[-SETTLED_FROM:]))
    off = np.flatnonzero(np.abs(values - settled) > within)
    early = values[: off[-1] + 1] if off.size else values[:0]
    return (*(float(value) for value in early), settled)


def ring(pin, rises, falls):
    """A ring from its enabling pin's edge, its rising edges and its falling edges."""
    pin = float(_finite(pin, "pin edge"))
    rises = _finite(rises, "rising edges")
    falls = _finite(falls, "falling edges")
    if rises[0] <= pin:
        raise ValueError(f"first edge at {rises[0]:g} s is not after the pin edge at {pin:g} s")
    if np.any(np.diff(rises) <= 0):
        raise ValueError("rising edges are not in order")
    highs = [float(falls[falls > rise][0] - rise) for rise in rises[:-1] if np.any(falls > rise)]
    return Ring(float(rises[0] - pin), settle(np.diff(rises)), settle(highs))


def shift(runs, alone, which):
    """Shift of one kind of slow edge (0 rising, 1 falling) after STOP, on the time after STOP."""
    reference = _finite(alone[which], "edges of the ring alone")
    after, moved = [0.0], [0.0]
    for stop, *edges in runs:
        stop = float(_finite(stop, "STOP edge"))
        edges = _finite(edges[which], "slow edges")
        count = min(edges.size, reference.size)
        later = edges[:count] > stop
        after.extend(edges[:count][later] - stop)
        moved.extend(edges[:count][later] - reference[:count][later])
    if len(after) < 4:
        raise ValueError("too few slow edges after STOP to take the kick")
    order = np.argsort(after, kind="stable")
    return Shift(tuple(np.asarray(after)[order]), tuple(np.asarray(moved)[order]))


def kick(runs, alone):
    """Shift of the slow ring's edges after STOP against the ring run alone.

    `runs` holds (stop, rises, falls) of runs with STOP at several phases of
    the slow period, `alone` (rises, falls) of a run without STOP, all from
    START at the same time. The points of every run are merged on the time
    after STOP, so the phases sample the shift densely where it changes.
    Rising and falling edges are kept apart, because the kick also moves the
    slow ring's high time by a few ps.
    """
    runs = list(runs)
    return Kick(shift(runs, alone, 0), shift(runs, alone, 1))


def period(values, index):
    """Period (or high time) `index` from the first edge, counted from 0."""
    return values[min(index, len(values) - 1)]


def rising_edges(ring, enable, count):
    """The first `count` rising edges of a ring enabled at `enable`."""
    steps = [period(ring.periods, index) for index in range(count - 1)]
    return enable + ring.startup + np.concatenate(([0.0], np.cumsum(steps)))


def falling_edges(ring, rises):
    return rises + np.array([period(ring.highs, index) for index in range(rises.size)])


def kicked(edges, stop, moved):
    """Slow edges moved by the start-up kick of a fast ring started at `stop`."""
    after = edges - stop
    shift = np.interp(after, moved.after, moved.shift, left=0.0, right=moved.shift[-1])
    return edges + np.where(after > 0, shift, 0.0)


def scaled(ring, factor):
    return ring._replace(periods=tuple(period * factor for period in ring.periods),
                         highs=tuple(high * factor for high in ring.highs))


def wandered(parameters, slow, fast):
    """Parameters whose slow and fast periods and high times are longer by the fractions `slow` and `fast`."""
    return parameters._replace(slow=scaled(parameters.slow, 1 + slow), fast=scaled(parameters.fast, 1 + fast))


def draw_wander(parameters, rng):
    """Parameters with one conversion's wander drawn; no draw is taken without wander, so
    the walks of a seeded run stay as they were."""
    common, apart = parameters.wander
    if rng is None or (common == 0 and apart == 0):
        return parameters
    shared = rng.normal(0.0, common)
    return wandered(parameters, shared + rng.normal(0.0, apart), shared + rng.normal(0.0, apart))


def random_walk(count, sigma, rng):
    """Accumulated jitter of `count` edges from the first, each period adding `sigma` rms."""
    if rng is None or sigma == 0:
        return np.zeros(count)
    return np.concatenate(([0.0], np.cumsum(rng.normal(0.0, sigma, count - 1))))


def seen_high(fast, rises, falls, rising, falling):
    """The decision at each fast edge: OSCS high when its last rise, delayed by the
    rising threshold, came after its last fall, delayed by the falling threshold."""
    return np.searchsorted(rises + rising, fast) > np.searchsorted(falls + falling, fast)


def count(fast, rises, falls, rising, falling):
    """EDGE, NC and NF as the controller counts them from the decisions."""
    nc = int(np.searchsorted(rises + rising, fast[0]))
    if nc >= NC_OVERFLOW:
        return SATURATED
    high = seen_high(fast, rises, falls, rising, falling)
    differs = np.flatnonzero(high[1:NF_EDGES] != high[0])
    if differs.size == 0:
        return SATURATED
    return Code(0 if high[0] else 1, nc, int(differs[0]) + 1, False)


def run(parameters, interval, fast_count, rng=None, kick=True):
    """Fast rising edges and slow rising and falling edges from START at 0 and STOP at `interval`,
    with slow edges past the last of `fast_count` fast edges."""
    slow, fast = parameters.slow, parameters.fast
    span = max(interval, 0.0) + fast.startup + fast_count * max(fast.periods)
    slow_count = int(span // min(slow.periods)) + 3
    rises = rising_edges(slow, 0.0, slow_count)
    falls = falling_edges(slow, rises)
    walk = random_walk(slow_count, parameters.jitter, rng)
    if kick:
        rises = kicked(rises, interval, parameters.kick.rises)
        falls = kicked(falls, interval, parameters.kick.falls)
    rises, falls = rises + walk, falls + walk
    edges = rising_edges(fast, interval, fast_count) + random_walk(fast_count, parameters.jitter, rng)
    return edges, rises, falls


def convert(parameters, interval, rng=None):
    """The code of one interval from START at 0 to STOP, with jitter and wander when `rng` is given."""
    parameters = draw_wander(parameters, rng)
    edges, rises, falls = run(parameters, interval, NF_EDGES, rng)
    return count(edges, rises, falls, parameters.rising, parameters.falling)


def convert_all(parameters, intervals, seed=None):
    rng = None if seed is None else np.random.default_rng(seed)
    return [convert(parameters, float(interval), rng) for interval in intervals]


def changes(high):
    """Indices of the fast edges whose decision differs from the one before."""
    return np.flatnonzero(high[1:] != high[:-1]) + 1


def beat_count(fast, rises, falls, rising, falling, beats):
    """F and F_high of a beat run as the logic counts them from the decisions.

    The conversion's own overflows come first. From the first change of
    decision, F counts the fast edges up to and including the one of change
    2B + 1, and F_high those of them decided high. A gap of NF_EDGES - 1 fast
    edges without a change ends the run without a valid count.

    F lies within one edge of B R. F_high/B can lie a few hundredths of an
    edge from the decided high time over tau when R is close to a ratio of
    small whole numbers, because the fast edges then sample only a few phases
    of the slow period.
    """
    if int(np.searchsorted(rises + rising, fast[0])) >= NC_OVERFLOW:
        return NO_COUNT
    high = seen_high(fast, rises, falls, rising, falling)
    steps = changes(high)
    if steps.size < 2 * beats + 1:
        return NO_COUNT
    steps = steps[: 2 * beats + 1]
    if steps[0] >= NF_EDGES or np.any(np.diff(steps) >= NF_EDGES):
        return NO_COUNT
    first, last = int(steps[0]), int(steps[-1])
    return Count(last - first, int(np.count_nonzero(high[first + 1 : last + 1])), True)


def beat_run(parameters, interval, beats, rng=None):
    """Beat run: START at 0 and STOP at `interval`, counted over `beats` whole beats.

    The edges are the rings' periods and high times without the start-up
    kick. The kick is measured only over the first slow periods after STOP,
    and the pull between the running rings swings with their phase there, so
    its last shifts held through B beats would move the decided high time by
    their difference (about 100 ps at ss, 1.62 V and -40 C).
    """
    beats = int(beats)
    if not 1 <= beats <= BEATS_MAX:
        raise ValueError(f"B = {beats} is outside 1 to {BEATS_MAX}")
    tau = parameters.slow.periods[-1] - parameters.fast.periods[-1]
    # a run of valid gaps changes at least once every NF_EDGES edges
    most = NF_EDGES * (2 * beats + 3)
    needed = most if tau <= 0 else NF_EDGES * 3 + int((beats + 2) * parameters.slow.periods[-1] / tau)
    edges, rises, falls = run(parameters, interval, min(needed, most), rng, kick=False)
    return beat_count(edges, rises, falls, parameters.rising, parameters.falling, beats)


def window_count(ts, window, phase):
    """Slow rising edges inside a window that opens `phase` periods before an edge."""
    return math.ceil(window / ts - phase)


def period_run(parameters, window_bits, seed):
    """Period run: the settled slow ring counted over 2^W system clock periods, at a seeded window phase."""
    window_bits = int(window_bits)
    if not 0 <= window_bits <= WINDOW_BITS_MAX:
        raise ValueError(f"W = {window_bits} is outside 0 to {WINDOW_BITS_MAX}")
    phase = np.random.default_rng(seed).random()
    edges = window_count(parameters.slow.periods[-1], 2**window_bits * SYSCLK_PERIOD, phase)
    return Count(edges, 0, True)
