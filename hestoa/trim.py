from typing import NamedTuple

import numpy as np

from hestoa import refresh
from hestoa.rebuild import _finite, _integer, _positive, decode, encode, to_fixed

MIN_INTERVALS = 8

# tau from dithered intervals shorter than the shortest Ts of any corner; 32
# of them leave about 5 ps rms of quantisation on the estimate
TAU_SPAN = (0.5e-9, 11.5e-9)
TAU_INTERVALS = 32
TAU_SEED = 1

# the ratio and edge words from intervals over the whole range; the field
# refresh takes no straight line off, so the fit's own error reaches the
# rebuilt time in full at NC = 30
WORD_SPAN = (0.5e-9, 300e-9)
WORD_INTERVALS = 128
WORD_SEED = 2
CTL_CODES = range(16)
CTL_S_DEFAULT = 0b1110


class Fit(NamedTuple):
    ts: float
    th: float
    tau: float
    rms: float


class Search(NamedTuple):
    code: int
    tau: float | None
    evaluations: list
    at_end: bool


class Point(NamedTuple):
    ratio: float
    edge: float
    tau: float
    beat_ratio: float
    beat_edge: float
    ts: float


class Trim(NamedTuple):
    ctl_s: int
    ctl_f: int
    tau: float | None
    evaluations: list
    at_end: bool


def dithered_intervals(count, start, stop, seed):
    """Ascending intervals, one at a seeded random place in each of `count` slots of the span."""
    count = _integer(count, "count", MIN_INTERVALS, 2**31)
    start = _finite(start, "start")
    stop = _finite(stop, "stop")
    if stop <= start:
        raise ValueError(f"stop {stop} must be after start {start}")
    rng = np.random.default_rng(seed)
    slot = (stop - start) / count
    return start + (np.arange(count) + rng.random(count)) * slot


def tau_intervals(count=TAU_INTERVALS, seed=TAU_SEED):
    """The tester intervals of the tau estimate."""
    return dithered_intervals(count, *TAU_SPAN, seed)


def word_intervals(count=WORD_INTERVALS, seed=WORD_SEED):
    """The tester intervals of the ratio and edge words."""
    return dithered_intervals(count, *WORD_SPAN, seed)


def _code_table(codes):
    table = []
    for code in codes:
        if np.ndim(code) == 1:
            if len(code) != 3:
                raise ValueError(f"a code is (edge, nc, nf), got {code!r}")
            code = encode(*code)
        table.append(decode(code))
    return np.array(table, dtype=float).reshape(-1, 3)


def fit(intervals, codes):
    """Least-squares Ts, Th and tau from tester intervals and their codes.

    Codes are 13-bit words or (edge, nc, nf) tuples. The result also holds the
    rms residual in seconds. Quantisation alone leaves about 10 ps rms on tau
    and 100 ps rms on Th with eight dithered intervals over 300 ns, and 2.5 ps
    and 26 ps with 64, so a trim that needs tau within 10 ps should use 64.
    The words of a scale that the field refreshes need 128.
    """
    intervals = np.asarray(intervals, dtype=float)
    if intervals.ndim != 1 or intervals.size < MIN_INTERVALS:
        raise ValueError(f"at least {MIN_INTERVALS} intervals needed, got shape {intervals.shape}")
    if not np.all(np.isfinite(intervals)):
        raise ValueError("intervals hold NaN or infinity")
    table = _code_table(codes)
    if len(table) != intervals.size:
        raise ValueError(f"{intervals.size} intervals but {len(table)} codes")

    edge, nc, nf = table.T
    design = np.column_stack([nc - 1, edge, nf - 0.5])
    if np.linalg.matrix_rank(design) < 3:
        raise ValueError("codes do not separate Ts, Th and tau (too few distinct NC and EDGE)")
    solution = np.linalg.lstsq(design, intervals, rcond=None)[0]
    residual = design @ solution - intervals

    ts, th, tau = (float(value) for value in solution)
    return Fit(ts, th, tau, float(np.sqrt(np.mean(residual**2))))


def estimate_tau(intervals, codes):
    """Tau from the codes of intervals shorter than Ts.

    Within each (EDGE, NC) the fine count rises by one every tau, so tau is
    the inverse of one slope fitted to NF against the interval, with an
    offset for each (EDGE, NC). Codes are (edge, nc, nf, overflow); overflowed
    ones are left out. None when no (EDGE, NC) holds two distinct intervals.
    """
    intervals = np.asarray(intervals, dtype=float)
    if intervals.ndim != 1 or not np.all(np.isfinite(intervals)):
        raise ValueError("intervals must be finite and one-dimensional")
    codes = list(codes)
    if len(codes) != intervals.size:
        raise ValueError(f"{intervals.size} intervals but {len(codes)} codes")
    kept = {}
    for interval, (edge, nc, nf, overflow) in zip(intervals, codes):
        if not overflow:
            edge, nc, nf = decode(encode(edge, nc, nf))
            kept.setdefault((edge, nc), []).append((interval, nf))
    groups = [points for points in kept.values() if len({interval for interval, _ in points}) > 1]
    if not groups:
        return None
    rows, counts = [], []
    for number, points in enumerate(groups):
        for interval, nf in points:
            rows.append([interval * 1e9] + [1.0 if other == number else 0.0 for other in range(len(groups))])
            counts.append(nf)
    slope = np.linalg.lstsq(np.array(rows), np.array(counts, dtype=float), rcond=None)[0][0]
    return 1e-9 / slope if slope != 0 else None


def _below(tau, target):
    """An estimate that is missing or not positive counts as below the target."""
    return tau is None or tau <= 0 or tau <= target


def search(evaluate, target=390e-12, codes=CTL_CODES, max_evaluations=5):
    """Binary search of CTL_F for the tau nearest `target`.

    evaluate(ctl_f) returns the estimated tau in seconds, which must fall as
    CTL_F rises, or None where the codes gave no estimate. A missing or
    negative estimate counts as below the target, so a die whose tau is
    negative at the middle code is still searched toward CTL_F = 0. The
    search brackets the target between two neighbouring codes, both of which
    it has evaluated, and takes the nearer valid one. Sixteen codes need at
    most five evaluations. The evaluations are returned as (ctl_f, tau) in the
    order made, and at_end tells that the code is the first or last of the
    range.
    """
    codes = [_integer(code, "CTL_F", 0, 2**31) for code in codes]
    if not codes or any(later <= earlier for earlier, later in zip(codes, codes[1:])):
        raise ValueError(f"codes must be ascending and not empty, got {codes!r}")
    target = _positive(target, "target")
    max_evaluations = _integer(max_evaluations, "max_evaluations", 1, 2**31)
    needed = len(codes).bit_length()
    if needed > max_evaluations:
        raise ValueError(f"{len(codes)} codes need {needed} evaluations, {max_evaluations} allowed")

    taus = {}
    evaluations = []

    def measure(code):
        tau = evaluate(code)
        if tau is not None:
            tau = _finite(tau, f"evaluate({code})")
        taus[code] = tau
        evaluations.append((code, tau))
        return tau

    # first index whose tau is at or below the target
    low, high = 0, len(codes)
    while low < high:
        middle = (low + high) // 2
        if _below(measure(codes[middle]), target):
            high = middle
        else:
            low = middle + 1

    candidates = [codes[index] for index in (low - 1, low) if 0 <= index < len(codes)]
    valid = [code for code in candidates if taus[code] is not None and taus[code] > 0]
    code = min(valid, key=lambda candidate: abs(taus[candidate] - target)) if valid else codes[0]
    if code not in taus:
        measure(code)
    return Search(code, taus[code], evaluations, code in (codes[0], codes[-1]))


def pick_ctl(evaluate, ctl_s=CTL_S_DEFAULT, target=390e-12, tolerance=20e-12):
    """Search CTL_F at `ctl_s`, and move CTL_S by one code only if CTL_F runs out of range.

    evaluate(ctl_s, ctl_f) returns the estimated tau in seconds or None. A
    larger CTL_F gives a smaller tau and a larger CTL_S a larger one. CTL_S
    is moved up when CTL_F = 0 still leaves tau more than `tolerance` below
    the target (a missing or negative estimate included), and down when
    CTL_F = 15 leaves it more than `tolerance` above, unless CTL_S is already
    at that end. The budget is ten evaluations, five for the CTL_F search at
    each of the two CTL_S codes, and one more where no estimate at CTL_F = 0
    was made. The nearer valid result of the two is returned, with every
    evaluation as (ctl_s, ctl_f, tau).
    """
    ctl_s = _integer(ctl_s, "CTL_S", CTL_CODES[0], CTL_CODES[-1])
    target = _positive(target, "target")
    tolerance = _positive(tolerance, "tolerance")

    def run(slow_code):
        found = search(lambda fast_code: evaluate(slow_code, fast_code), target, CTL_CODES, 5)
        evaluations = [(slow_code, code, tau) for code, tau in found.evaluations]
        return Trim(slow_code, found.code, found.tau, evaluations, found.at_end)

    def miss(result):
        return float("inf") if result.tau is None or result.tau <= 0 else abs(result.tau - target)

    first = run(ctl_s)
    step = 0
    if first.ctl_f == CTL_CODES[0] and _below(first.tau, target - tolerance):
        step = 1
    elif first.ctl_f == CTL_CODES[-1] and first.tau is not None and first.tau > target + tolerance:
        step = -1
    if step == 0 or ctl_s + step not in CTL_CODES:
        return first

    second = run(ctl_s + step)
    best = min(first, second, key=miss)
    return best._replace(evaluations=first.evaluations + second.evaluations)


def ratio_words(ts, th, tau):
    """Ratio words (R, H) = (Ts/tau, Th/tau) in the baseband's fixed point."""
    ts = _positive(ts, "Ts")
    th = _positive(th, "Th")
    tau = _positive(tau, "tau")
    return to_fixed(ts / tau), to_fixed(th / tau)


def trim_point(fitted, beat_run, period_run):
    """The fitted R0, H0 and tau0 with the beat and period counts taken beside them, which
    the field refresh scales from."""
    tau = _positive(fitted.tau, "tau")
    counted = refresh.beat(beat_run)
    ts = refresh.period(period_run)
    return Point(_positive(fitted.ts, "Ts") / tau, _positive(fitted.th, "Th") / tau, tau,
                 counted.ratio, counted.edge, ts)
