"""Beat and period counts read back from a transistor run through the register port.

The counts are the logic's, read as the words COUNT_LOW, HIGH_LOW and
COUNT_STATUS, and each is compared with what the same run's periods give: a
beat run of B beats holds B Ts/tau fast edges, B Th/tau of them decided high,
and a window holds window/Ts slow edges.
"""

from __future__ import annotations

import dataclasses

import numpy as np

from hestoa import waveform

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
    for name, word in (("COUNT_LOW", low), ("HIGH_LOW", high_low), ("COUNT_STATUS", status)):
        if not isinstance(word, (int, np.integer)) or not 0 <= word < 1 << DATA_BITS:
            raise ValueError(f"{name} must be a 16-bit word, got {word!r}")
    if status & 0x7C00:
        raise ValueError(f"COUNT_STATUS {status:#06x} has bits set that the register never sets")
    return Counts(int(low) | (status & 0x1F) << 16, int(high_low) | (status >> 5 & 0x1F) << 16, bool(status >> 15))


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
        tf = _first_edge_period(fast, "OSCF") if fast.size else None
        found.append(Run(float(begin), end, float(loaded[0]), _first_edge_period(slow, "OSCS"), tf, float(np.mean(highs))))
    if not found:
        raise ValueError("no run in the record")
    return found


def beat_errors(counts, run, beats):
    """Count errors of a beat run: F against B Ts/tau and F_high against B Th/tau."""
    if run.tf is None:
        raise ValueError("the beat run has no fast edges")
    tau = run.ts - run.tf
    if tau <= 0:
        raise ValueError(f"tau is {tau:g} s")
    return counts.count - beats * run.ts / tau, counts.high - beats * run.th / tau


def period_error(counts, run, window):
    """Count error of a period run: the count against window/Ts."""
    return counts.count - window / run.ts
