from typing import NamedTuple

import numpy as np

from hestoa.rebuild import _finite, _integer, _positive, decode, encode, to_fixed

MIN_INTERVALS = 8
CTL_CODES = range(16)
CTL_S_DEFAULT = 0b1110


class Fit(NamedTuple):
    ts: float
    th: float
    tau: float
    rms: float


class Search(NamedTuple):
    code: int
    tau: float
    evaluations: list


class Trim(NamedTuple):
    ctl_s: int
    ctl_f: int
    tau: float
    evaluations: list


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


def search(evaluate, target=390e-12, codes=CTL_CODES, max_evaluations=5):
    """Binary search of CTL_F for the tau nearest `target`.

    evaluate(ctl_f) returns the estimated tau in seconds, which must fall as
    CTL_F rises. The search brackets the target between two neighbouring
    codes, both of which it has evaluated, and takes the nearer. Sixteen codes
    need at most five evaluations. The evaluations are returned as (ctl_f, tau)
    in the order made.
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
        try:
            tau = float(tau)
        except (TypeError, ValueError):
            raise ValueError(f"evaluate({code}) returned {tau!r}") from None
        if not (np.isfinite(tau) and tau > 0):
            raise ValueError(f"evaluate({code}) returned tau = {tau}")
        taus[code] = tau
        evaluations.append((code, tau))
        return tau

    # first index whose tau is at or below the target
    low, high = 0, len(codes)
    while low < high:
        middle = (low + high) // 2
        if measure(codes[middle]) <= target:
            high = middle
        else:
            low = middle + 1

    candidates = [codes[index] for index in (low - 1, low) if 0 <= index < len(codes)]
    code = min(candidates, key=lambda candidate: abs(taus[candidate] - target))
    return Search(code, taus[code], evaluations)


def pick_ctl(evaluate, ctl_s=CTL_S_DEFAULT, target=390e-12, tolerance=20e-12):
    """Search CTL_F at `ctl_s`, and move CTL_S by one code only if CTL_F runs out of range.

    evaluate(ctl_s, ctl_f) returns the estimated tau in seconds. A larger
    CTL_F gives a smaller tau and a larger CTL_S a larger one. CTL_S is moved
    up when CTL_F = 0 still leaves tau more than `tolerance` below the target,
    and down when CTL_F = 15 leaves it more than `tolerance` above, unless
    CTL_S is already at that end. The budget is ten evaluations, five for the
    CTL_F search at each of the two CTL_S codes. The nearer of the two
    results is returned, with every evaluation as (ctl_s, ctl_f, tau).
    """
    ctl_s = _integer(ctl_s, "CTL_S", CTL_CODES[0], CTL_CODES[-1])
    target = _positive(target, "target")
    tolerance = _positive(tolerance, "tolerance")

    def run(slow_code):
        found = search(lambda fast_code: evaluate(slow_code, fast_code), target, CTL_CODES, 5)
        evaluations = [(slow_code, code, tau) for code, tau in found.evaluations]
        return Trim(slow_code, found.code, found.tau, evaluations)

    first = run(ctl_s)
    step = 0
    if first.ctl_f == CTL_CODES[0] and first.tau < target - tolerance:
        step = 1
    elif first.ctl_f == CTL_CODES[-1] and first.tau > target + tolerance:
        step = -1
    if step == 0 or ctl_s + step not in CTL_CODES:
        return first

    second = run(ctl_s + step)
    best = min(first, second, key=lambda result: abs(result.tau - target))
    return best._replace(evaluations=first.evaluations + second.evaluations)


def ratio_words(ts, th, tau):
    """Ratio words (R, H) = (Ts/tau, Th/tau) in the baseband's fixed point."""
    ts = _positive(ts, "Ts")
    th = _positive(th, "Th")
    tau = _positive(tau, "tau")
    return to_fixed(ts / tau), to_fixed(th / tau)
