"""Conversions read back from a transistor run.

Each conversion is the span in which RUN is high. The conversion with the
longest fine step is the run's reference (benches add one whose interval is
just short of Th where none of their own runs long enough). Ts and Tf are the
mean periods from each DCO's first edge in that conversion, and Th is the slow
DCO's mean high time at the detector input, so every code of the run is
rebuilt from periods of the same run.
"""

from __future__ import annotations

import dataclasses

import numpy as np

from hestoa import rebuild, waveform

SIGNALS = ("vdda", "run", "start", "stop", "oscs", "oscf", "done", "ovf",
           *(f"dout{bit}" for bit in range(12, -1, -1)))


@dataclasses.dataclass
class Periods:
    ts: float
    tf: float
    th: float

    @property
    def tau(self):
        return self.ts - self.tf


@dataclasses.dataclass
class Conversion:
    interval: float
    edge: int
    nc: int
    nf: int
    overflow: bool
    periods: Periods | None
    start: float
    end: float

    def error_lsb(self, periods):
        if self.overflow:
            raise ValueError(f"the conversion of {self.interval:g} s overflowed")
        return rebuild.code_error_lsb(self.interval, self.nc, self.edge, self.nf, periods.ts, periods.th, periods.tau)


def _edges(signals, name, level, direction, begin, end):
    t, v = signals[name]
    times = waveform.crossings(t, v, level, direction)
    return times[(times > begin) & (times < end)]


def _level_at(signals, name, time):
    t, v = signals[name]
    if not t[0] <= time <= t[-1]:
        raise ValueError(f"{name} is not recorded at {time:g} s")
    return float(np.interp(time, t, v))


def _mean_period(rises, name):
    if rises.size < 3:
        raise ValueError(f"{name} has {rises.size} rising edges in the conversion, 3 needed")
    return float((rises[-1] - rises[0]) / (rises.size - 1))


RECORDED = (*SIGNALS, "idda")


def read(path, names=RECORDED):
    return waveform.read_wrdata(path, names)


def average_power(signals, supply, current, begin, end):
    """Mean power drawn from a supply over [begin, end], from the current of its source."""
    t, i = signals[current]
    if not t[0] <= begin < end <= t[-1]:
        raise ValueError(f"the window {begin:g} to {end:g} s lies outside the run")
    inside = (t > begin) & (t < end)
    times = np.concatenate(([begin], t[inside], [end]))
    values = np.interp(times, t, i)
    energy = np.sum(np.diff(times) * (values[1:] + values[:-1]) / 2)
    return -supply * float(energy) / (end - begin)


def conversions(signals, settle=0.5e-9):
    """Every conversion in the run, with the word and flag that DONE loaded after it."""
    missing = [name for name in SIGNALS if name not in signals]
    if missing:
        raise ValueError(f"signals missing: {', '.join(missing)}")
    vdda = signals["vdda"][1]
    mid = float(np.median(vdda)) / 2
    logic = mid
    t_run, v_run = signals["run"]
    starts = waveform.crossings(t_run, v_run, mid, "rise")
    ends = waveform.crossings(t_run, v_run, mid, "fall")
    t_done, v_done = signals["done"]
    loads = waveform.crossings(t_done, v_done, mid, "rise")
    found = []
    for index, begin in enumerate(starts):
        later = ends[ends > begin]
        if later.size == 0:
            raise ValueError(f"the conversion armed at {begin:g} s never ended")
        end = float(later[0])
        rearmed = starts[index + 1] if index + 1 < starts.size else np.inf
        loaded = loads[(loads > end) & (loads < rearmed)]
        if loaded.size == 0:
            raise ValueError(f"DONE did not rise after the conversion ending at {end:g} s")
        sample = float(loaded[0]) + settle
        bits = [_level_at(signals, f"dout{bit}", sample) > logic for bit in range(12, -1, -1)]
        word = int("".join("1" if bit else "0" for bit in bits), 2)
        edge, nc, nf = rebuild.decode(word)
        overflow = _level_at(signals, "ovf", sample) > logic
        start = _edges(signals, "start", mid, "rise", begin, end)
        stop = _edges(signals, "stop", mid, "rise", begin, end)
        if start.size != 1 or stop.size != 1:
            raise ValueError(f"the conversion armed at {begin:g} s has {start.size} START and {stop.size} STOP edges")
        slow = _edges(signals, "oscs", mid, "rise", begin, end)
        fast = _edges(signals, "oscf", mid, "rise", begin, end)
        falls = _edges(signals, "oscs", mid, "fall", begin, end)
        highs = [float(fall - rise) for rise in slow for fall in falls[falls > rise][:1]]
        periods = None
        if slow.size >= 3 and fast.size >= 3 and highs:
            periods = Periods(_mean_period(slow, "OSCS"), _mean_period(fast, "OSCF"), float(np.mean(highs)))
        found.append(Conversion(float(stop[0] - start[0]), edge, nc, nf, overflow, periods,
                                float(start[0]), end))
    if not found:
        raise ValueError("no conversion in the run")
    return found


def reference(found):
    """The periods of the conversion with the most fine periods."""
    measured = [one for one in found if one.periods is not None and not one.overflow]
    if not measured:
        raise ValueError("no conversion ran enough periods to measure Ts, Tf and Th")
    return max(measured, key=lambda one: one.nf).periods
