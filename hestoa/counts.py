"""Beat and period counts read back from a transistor run through the register port.

The counts are the logic's, read as the words COUNT_LOW, HIGH_LOW and
COUNT_STATUS, and each is compared with what the same run's periods give. A
window holds window/Ts slow edges. A beat run of B beats holds B Ts/tau fast
edges, but the edges decided high are quantised once a beat, and while Ts/tau
lies near a whole number every beat sees the same phase, so their count can
stand up to B away from B Th/tau. The beat counts are therefore compared with
the decisions of the run's own edges, each fast edge against the slow ring's
last rising and falling edges before it, counted as the logic counts them. An
ideal quantiser of the run's mean periods at the phase of its fast edges is
given beside them; near a whole Ts/tau its phase error of a few ps over a
hundred fast periods can move the count of each beat by one.
"""

from __future__ import annotations

import dataclasses

import numpy as np

from hestoa import refresh, waveform

COUNT_LOW, HIGH_LOW, COUNT_STATUS = 6, 7, 8
ADDRESS_BITS = 4
DATA_BITS = 16
SIGNALS = ("vdda", "run", "start", "stop", "oscs", "oscf", "done", "ovf",
           *(f"address{bit}" for bit in range(ADDRESS_BITS)), *(f"rd{bit}" for bit in range(DATA_BITS)))


@dataclasses.dataclass
class Counts:
    count: int
    high: int
    valid: bool


def decode(low, high_low, status):
    """Count, high count and valid bit from the three 16-bit register words."""
    return Counts(*refresh.unpack(low, high_low, status))


def _bits(signals, names, time, level):
    word = 0
    for bit, name in enumerate(names):
        t, v = signals[name]
        word |= int(np.interp(time, t, v) > level) << bit
    return word


def register_reads(signals, level):
    """(time, address, word) at the middle of every span in which the address stays put."""
    address_names = [f"address{bit}" for bit in range(ADDRESS_BITS)]
    data_names = [f"rd{bit}" for bit in range(DATA_BITS)]
    changes = np.unique(np.concatenate([
        waveform.crossings(*signals[name], level, direction) for name in address_names for direction in ("rise", "fall")]))
    t = signals[address_names[0]][0]
    bounds = np.concatenate(([t[0]], changes, [t[-1]]))
    reads = []
    for begin, end in zip(bounds[:-1], bounds[1:]):
        middle = (begin + end) / 2
        reads.append((float(middle), _bits(signals, address_names, middle, level), _bits(signals, data_names, middle, level)))
    return reads


def counts_after(reads, after, before):
    """The counts of the first complete read of the three count registers between two times."""
    words = {}
    for time, address, word in reads:
        if after < time < before and address in (COUNT_LOW, HIGH_LOW, COUNT_STATUS):
            words.setdefault(address, word)
    missing = [name for name, address in (("COUNT_LOW", COUNT_LOW), ("HIGH_LOW", HIGH_LOW), ("COUNT_STATUS", COUNT_STATUS))
               if address not in words]
    if missing:
        raise ValueError(f"{', '.join(missing)} not read between {after:g} and {before:g} s")
    return decode(words[COUNT_LOW], words[HIGH_LOW], words[COUNT_STATUS])


@dataclasses.dataclass
class Run:
    begin: float
    end: float
    loaded: float
    ts: float
    tf: float | None
    th: float
    phase: float | None = None
    edges: tuple | None = None      # slow rising, slow falling and fast rising edges


def _first_edge_period(rises, name):
    if rises.size < 3:
        raise ValueError(f"{name} has {rises.size} rising edges in the run, 3 needed")
    return float((rises[-1] - rises[0]) / (rises.size - 1))


def runs(signals):
    """Every span of RUN high, with the periods of the rings from their first edges in it."""
    missing = [name for name in SIGNALS if name not in signals]
    if missing:
        raise ValueError(f"signals missing: {', '.join(missing)}")
    level = float(np.median(signals["vdda"][1])) / 2
    begins = waveform.crossings(*signals["run"], level, "rise")
    ends = waveform.crossings(*signals["run"], level, "fall")
    loads = waveform.crossings(*signals["done"], level, "rise")
    found = []
    for begin in begins:
        end = ends[ends > begin]
        if end.size == 0:
            raise ValueError(f"the run armed at {begin:g} s never ended")
        end = float(end[0])
        loaded = loads[loads > end]
        if loaded.size == 0:
            raise ValueError(f"DONE did not rise after the run ending at {end:g} s")

        def edges(name, direction):
            times = waveform.crossings(*signals[name], level, direction)
            return times[(times > begin) & (times < end)]

        slow, fast, falls = edges("oscs", "rise"), edges("oscf", "rise"), edges("oscs", "fall")
        highs = [float(fall - rise) for rise in slow for fall in falls[falls > rise][:1]]
        if not highs:
            raise ValueError(f"no slow high time in the run armed at {begin:g} s")
        tf, phase = None, None
        if fast.size:
            tf = _first_edge_period(fast, "OSCF")
            phase = fast_phase(fast, slow)
        found.append(Run(float(begin), end, float(loaded[0]), _first_edge_period(slow, "OSCS"), tf,
                         float(np.mean(highs)), phase, (slow, falls, fast)))
    if not found:
        raise ValueError("no run in the record")
    return found


def fast_phase(fast, slow):
    """Time of the first fast edge after the slow rising edge before it, taken
    at the fast edge in the middle of the run and carried back to the first
    one with the mean periods, so the rings' first periods do not set it."""
    middle = fast.size // 2
    before = slow[slow <= fast[middle]]
    if before.size == 0:
        raise ValueError("no slow rising edge before the middle fast edge")
    ts = _first_edge_period(slow, "OSCS")
    tf = _first_edge_period(fast, "OSCF")
    return float((fast[middle] - before[-1] + middle * (ts - tf)) % ts)


def ideal_beat(ts, tf, th, phase, beats):
    """F and F_high of a beat run with uniform periods, the first fast edge at
    `phase` after a slow rising edge, counted as the logic counts them."""
    tau = ts - tf
    if tau <= 0:
        raise ValueError(f"tau is {tau:g} s")
    edges = int((2 * beats + 2) * ts / tau) + 2
    high = np.mod(phase - np.arange(edges) * tau, ts) < th
    counted = _counted(high, beats)
    return counted.size, int(np.count_nonzero(counted))


def _counted(high, beats):
    """The decisions that the logic counts: after the first change of decision
    up to and including the (2B + 1)-th."""
    changes = np.flatnonzero(high[1:] != high[:-1]) + 1
    if changes.size < 2 * beats + 1:
        raise ValueError("too few changes of decision")
    return high[changes[0] + 1:changes[2 * beats] + 1]


def edge_beat(slow, falls, fast, beats):
    """F and F_high from a run's own edges: a fast edge is decided high when the
    slow ring's last rising edge before it came after its last falling edge."""
    slow, falls, fast = (np.asarray(times, dtype=float) for times in (slow, falls, fast))
    for name, times in (("slow rising", slow), ("slow falling", falls), ("fast", fast)):
        if times.size == 0 or not np.all(np.isfinite(times)) or np.any(np.diff(times) <= 0):
            raise ValueError(f"the {name} edges must be finite and rising in time")
    rise = np.searchsorted(slow, fast) - 1
    fall = np.searchsorted(falls, fast) - 1
    last_fall = np.where(fall >= 0, falls[np.maximum(fall, 0)], -np.inf)
    high = (rise >= 0) & (slow[np.maximum(rise, 0)] > last_fall)
    counted = _counted(high, beats)
    return counted.size, int(np.count_nonzero(counted))


def beat_errors(counts, run, beats):
    """Count errors of a beat run against the decisions of its own edges."""
    if run.tf is None or run.edges is None:
        raise ValueError("the beat run has no fast edges")
    f, high = edge_beat(*run.edges, beats)
    return counts.count - f, counts.high - high


def period_error(counts, run, window):
    """Count error of a period run: the count against window/Ts."""
    return counts.count - window / run.ts
