"""Block simulations that give the model its parameters, at the corner that the bench runs."""

import math
from typing import NamedTuple

import numpy as np
from runs import DEFAULT_CODES, fixture, pair_runs, printed, signoff_setup, simulate

from hestoa import model, trim
from hestoa.rebuild import rebuild_lsb

# STOP at these phases of the slow ring's second period
PHASES = (0.125, 0.375, 0.625, 0.875)
ALONE_END = 200e-9
FAST_PERIODS = 10


def deck(name, moved=""):
    """A plain deck of benches/ with the sign-off header after its title, and the fixtures inlined."""
    title, _, body = fixture(name).partition("\n")
    setup, _ = signoff_setup()
    body = body.replace(".control\n", ".control\nset num_threads=1\n", 1)
    return f"{title}\n{setup}\n{moved}\n{body}"


def thresholds(moved="", tag=""):
    """Both decision thresholds and the STOP-referred offsets, with the drawn rings' edges."""
    _, folder = signoff_setup()
    text = simulate(f"thresholds{tag}", deck("thresholds.sp", moved), folder)
    names = ("rising_lag_ps", "falling_lag_ps", "rising_offset_ps", "falling_offset_ps", "ts_ns", "th_ns")
    return {name: printed(text, name) for name in names}


class Noise(NamedTuple):
    jitter: float
    wander: model.Wander
    window: float


def stage_noise(ts, moved="", tag=""):
    """Period jitter, period wander and the shared lines' drift over the spread
    row's window, estimates from .noise on a stage at its switching point.

    Each of the ten transitions of a period lasts about Ts/10 and integrates
    the charging path's white current noise, five through the pull-up and
    five through the pull-down. Over the wander band the stage's own devices
    move each stage on its own, and the shared lines move every stage of both
    rings; the deck has each path alone, so the shared pull-up and pull-down
    are taken as moving together, the worse case.
    """
    _, folder = signoff_setup()
    text = simulate(f"stage_noise{tag}", deck("stage_noise.sp", moved), folder)
    variance = 0.0
    for path in ("up", "down"):
        psd, current = printed(text, f"psd_{path}_a2hz"), printed(text, f"current_{path}_ua") * 1e-6
        if not (psd > 0 and current > 0):
            raise SystemExit(f"stage noise of the pull-{path}: {psd} A^2/Hz at {current} A")
        variance += ts / 4 * psd / current**2

    # five stages, each with its own devices, ten transitions a period
    stage = [printed(text, f"band_{path}_stage_ppm") * 1e-6 for path in ("up", "down")]
    shared = [printed(text, f"band_{path}_shared_ppm") * 1e-6 for path in ("up", "down")]
    wander = model.Wander(common=sum(shared) / 2, apart=math.sqrt(sum(part**2 for part in stage) / 20))
    window = sum(printed(text, f"window_{path}_shared_ps") * 1e-12 for path in ("up", "down")) / 2
    return Noise(math.sqrt(variance), wander, window)


def parameters(ctl_s, ctl_f, rising, falling, jitter=0.0, phases=PHASES, moved="", tag="", alone=None):
    """Model parameters from the pair run alone and with STOP at several phases.

    `alone` keeps the runs without STOP by CTL_S, which CTL_F does not touch.
    """
    name = f"{tag}_{ctl_s}_{ctl_f}"
    alone = {} if alone is None else alone
    if ctl_s not in alone:
        alone[ctl_s], = pair_runs(f"alone{tag}_{ctl_s}", ctl_s, ctl_f, [None], ALONE_END, moved)
    single = alone[ctl_s]
    if single.slow_rises.size < 8:
        raise SystemExit(f"alone{tag}_{ctl_s}: {single.slow_rises.size} slow periods")
    first = single.slow_rises[1] - single.slow_rises[0]
    stops = [single.start + (1 + phase) * first for phase in phases]
    end = min(max(stops) + (FAST_PERIODS + 1) * first, ALONE_END)
    runs = pair_runs(f"phases{name}", ctl_s, ctl_f, stops, end, moved)

    # the fast ring from its STOP, averaged over the phases
    count = min(run.fast_rises.size for run in runs)
    if count < FAST_PERIODS:
        raise SystemExit(f"phases{name}: {count} fast edges, {FAST_PERIODS} needed")
    falls = [run.fast_falls[run.fast_falls > run.fast_rises[0]] for run in runs]
    highs = min(fall.size for fall in falls)
    rises = np.mean([run.fast_rises[:count] - run.stop for run in runs], axis=0)
    falls = np.mean([fall[:highs] - run.stop for fall, run in zip(falls, runs)], axis=0)
    fast = model.ring(0.0, rises, falls)

    slow = model.ring(single.start, single.slow_rises, single.slow_falls)
    kick = model.kick([(run.stop, run.slow_rises, run.slow_falls) for run in runs],
                      (single.slow_rises, single.slow_falls))
    return model.Parameters(slow, fast, kick, rising * 1e-12, falling * 1e-12, jitter), runs


class Trimmed(NamedTuple):
    search: trim.Trim
    parameters: model.Parameters
    r_word: int
    h_word: int
    fit: trim.Fit


def trimmed(rising, falling, moved="", tag=""):
    """The trim procedure on model codes: the CTL search on the tau estimate, then the
    ratio and edge words from the codes of intervals over the range at the chosen code.

    A search evaluation takes the kick from one phase of STOP; the ring run
    alone does not depend on CTL_F, so it is simulated once for each CTL_S.
    """
    alone = {}

    def evaluate(ctl_s, ctl_f):
        one_phase, _ = parameters(ctl_s, ctl_f, rising, falling, phases=(0.5,), moved=moved, tag=tag, alone=alone)
        intervals = trim.tau_intervals()
        return trim.estimate_tau(intervals, model.convert_all(one_phase, intervals))

    search = trim.pick_ctl(evaluate, ctl_s=DEFAULT_CODES[0])
    if search.tau is None or search.tau <= 0:
        raise SystemExit(f"no code gave a positive tau estimate: {search.evaluations}")
    found, _ = parameters(search.ctl_s, search.ctl_f, rising, falling, moved=moved, tag=tag, alone=alone)
    intervals = trim.word_intervals()
    codes = model.convert_all(found, intervals)
    kept = [(interval, code[:3]) for interval, code in zip(intervals, codes) if not code.overflow]
    fitted = trim.fit([interval for interval, _ in kept], [code for _, code in kept])
    r_word, h_word = trim.ratio_words(fitted.ts, fitted.th, fitted.tau)
    return Trimmed(search, found, r_word, h_word, fitted)


def rebuilt_lsb(codes, r_word, h_word):
    """The baseband's rebuilt values in LSB; an overflowed code cannot be rebuilt."""
    if any(code.overflow for code in codes):
        raise SystemExit("an input of the span overflowed")
    return np.array([rebuild_lsb(code.nc, code.edge, code.nf, r_word, h_word) for code in codes])


def settled(parameters):
    """Settled Ts, Th and tau of the model, which the rows that compare codes rebuild with."""
    ts, th = parameters.slow.periods[-1], parameters.slow.highs[-1]
    return ts, th, ts - parameters.fast.periods[-1]
