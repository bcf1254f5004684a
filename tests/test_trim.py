import math

import numpy as np
import pytest

from hestoa.rebuild import encode, rebuild_lsb
from hestoa.trim import CTL_CODES, CTL_S_DEFAULT, dithered_intervals, fit, pick_ctl, ratio_words, search

TS = 12.1e-9
TH = 5.93e-9
TAU = 0.392e-9


def quantise(interval, ts=TS, th=TH, tau=TAU):
    nc = math.floor(interval / ts) + 1
    phase = interval - (nc - 1) * ts
    edge = 0 if phase < th else 1
    nf = math.floor((phase - edge * th) / tau) + 1
    return edge, nc, nf


def test_quantiser_near_zero_and_crossings():
    assert quantise(-1e-9) == (1, 0, math.floor((TS - 1e-9 - TH) / TAU) + 1)
    assert quantise(0.1e-9) == (0, 1, 1)
    assert quantise(TS - 0.1e-9)[:2] == (1, 1)
    assert quantise(TS + 0.1e-9) == (0, 2, 1)


def test_dithered_intervals():
    intervals = dithered_intervals(8, 1e-9, 300e-9, seed=7)
    assert len(intervals) == 8
    assert np.all(np.diff(intervals) > 0)
    slot = (300e-9 - 1e-9) / 8
    assert np.all(np.floor((intervals - 1e-9) / slot) == np.arange(8))
    assert np.array_equal(intervals, dithered_intervals(8, 1e-9, 300e-9, seed=7))
    assert not np.array_equal(intervals, dithered_intervals(8, 1e-9, 300e-9, seed=8))


@pytest.mark.parametrize(
    "arguments", [(7, 0.0, 300e-9), (8, 300e-9, 1e-9), (8, 0.0, math.nan), (8.0, 0.0, 1e-9)]
)
def test_dithered_intervals_rejects(arguments):
    with pytest.raises(ValueError):
        dithered_intervals(*arguments, seed=1)


def test_fit_recovers_periods():
    intervals = dithered_intervals(1024, 1e-9, 300e-9, seed=1)
    result = fit(intervals, [quantise(interval) for interval in intervals])
    assert abs(result.ts - TS) < 2e-12
    assert abs(result.tau - TAU) < 2e-12
    assert abs(result.th - TH) < 15e-12
    assert 0.25 * TAU < result.rms < 0.35 * TAU


def test_fit_from_words():
    intervals = dithered_intervals(64, 1e-9, 300e-9, seed=3)
    result = fit(intervals, [encode(*quantise(interval)) for interval in intervals])
    assert abs(result.tau - TAU) < 10e-12
    assert abs(result.ts - TS) < 10e-12

    # eight intervals are accepted, with a spread near 10 ps rms on tau
    intervals = dithered_intervals(8, 1e-9, 300e-9, seed=3)
    result = fit(intervals, [encode(*quantise(interval)) for interval in intervals])
    assert abs(result.tau - TAU) < 40e-12


def test_fit_rejects():
    intervals = dithered_intervals(8, 1e-9, 300e-9, seed=3)
    codes = [quantise(interval) for interval in intervals]
    with pytest.raises(ValueError):
        fit(intervals[:7], codes[:7])
    with pytest.raises(ValueError):
        fit(intervals, codes[:7])
    with pytest.raises(ValueError):
        fit(np.where(np.arange(8) == 2, np.nan, intervals), codes)
    with pytest.raises(ValueError):
        fit(intervals, codes[:7] + [(2, 1, 1)])
    with pytest.raises(ValueError):
        fit(intervals, codes[:7] + [(1, 1)])

    # one NC and one EDGE leave Ts and Th inseparable
    same = np.linspace(0.1e-9, 5.0e-9, 8)
    with pytest.raises(ValueError):
        fit(same, [quantise(interval) for interval in same])


def test_ratio_words_rebuild_the_range():
    intervals = dithered_intervals(64, 1e-9, 300e-9, seed=1)
    result = fit(intervals, [quantise(interval) for interval in intervals])
    r_word, h_word = ratio_words(result.ts, result.th, result.tau)
    assert r_word / 1024 == pytest.approx(TS / TAU, rel=0.01)
    assert h_word / 1024 == pytest.approx(TH / TAU, rel=0.01)
    for interval in np.linspace(0.0, 300e-9, 97):
        edge, nc, nf = quantise(interval)
        assert abs(rebuild_lsb(nc, edge, nf, r_word, h_word) - interval / result.tau) < 0.7


def test_ratio_words_hand_values():
    assert ratio_words(12.3e-9, 6.05e-9, 0.4e-9) == (31488, 15488)
    with pytest.raises(ValueError):
        ratio_words(12.3e-9, 6.05e-9, 0.15e-9)
    with pytest.raises(ValueError):
        ratio_words(12.3e-9, 6.05e-9, -0.4e-9)


class Table:
    def __init__(self, taus):
        self.taus = taus
        self.calls = []

    def __call__(self, *code):
        self.calls.append(code)
        return self.taus(*code)


# uneven steps, falling with CTL_F
UNEVEN = [520e-12, 490e-12, 452e-12, 430e-12, 401e-12, 366e-12, 340e-12, 301e-12,
          280e-12, 251e-12, 230e-12, 196e-12, 170e-12, 149e-12, 120e-12, 101e-12]


@pytest.mark.parametrize("target", np.arange(60e-12, 560e-12, 7e-12))
def test_search_finds_nearest(target):
    evaluate = Table(lambda code: UNEVEN[code])
    result = search(evaluate, target)
    nearest = min(range(16), key=lambda code: abs(UNEVEN[code] - target))
    assert result.code == nearest
    assert result.tau == UNEVEN[nearest]
    assert len(evaluate.calls) <= 5
    assert result.evaluations == [(code, UNEVEN[code]) for (code,) in evaluate.calls]


def test_search_default_target():
    result = search(lambda code: 470e-12 - 35e-12 * code)
    assert result.code == 2
    assert result.tau == pytest.approx(400e-12)
    result = search(lambda code: 500e-12 - 37e-12 * code)
    assert result.code == 3


def test_search_out_of_range():
    assert search(lambda code: 300e-12 - 10e-12 * code).code == 0
    assert search(lambda code: 900e-12 - 10e-12 * code).code == 15


@pytest.mark.parametrize("tau", [math.nan, math.inf, 0.0, -390e-12, None])
def test_search_rejects_bad_evaluation(tau):
    with pytest.raises(ValueError):
        search(lambda code: tau)


def test_search_budget():
    with pytest.raises(ValueError):
        search(lambda code: 390e-12, codes=range(32))
    with pytest.raises(ValueError):
        search(lambda code: 390e-12, codes=[3, 2, 1])


def test_pick_ctl_in_range_keeps_ctl_s():
    evaluate = Table(lambda slow, fast: 460e-12 + 35e-12 * (slow - 13) - 35e-12 * fast)
    result = pick_ctl(evaluate, ctl_s=13)
    assert (result.ctl_s, result.ctl_f) == (13, 2)
    assert result.tau == pytest.approx(390e-12)
    assert len(evaluate.calls) <= 5
    assert all(slow == 13 for slow, _ in evaluate.calls)


def test_pick_ctl_moves_ctl_s_up():
    evaluate = Table(lambda slow, fast: 360e-12 + 35e-12 * (slow - 13) - 35e-12 * fast)
    result = pick_ctl(evaluate, ctl_s=13)
    assert (result.ctl_s, result.ctl_f) == (14, 0)
    assert result.tau == pytest.approx(395e-12)
    assert len(evaluate.calls) <= 10
    expected = [(slow, fast, evaluate.taus(slow, fast)) for slow, fast in evaluate.calls]
    assert result.evaluations == expected


def test_pick_ctl_moves_ctl_s_down():
    evaluate = Table(lambda slow, fast: 950e-12 + 35e-12 * (slow - 13) - 35e-12 * fast)
    result = pick_ctl(evaluate, ctl_s=13)
    assert (result.ctl_s, result.ctl_f) == (12, 15)
    assert result.tau == pytest.approx(390e-12)
    assert len(evaluate.calls) <= 10


def test_pick_ctl_stays_within_tolerance_or_at_the_end():
    evaluate = Table(lambda slow, fast: 405e-12 + 35e-12 * (slow - 13) - 35e-12 * fast)
    assert pick_ctl(evaluate, ctl_s=13)[:2] == (13, 0)
    assert len(evaluate.calls) <= 5

    evaluate = Table(lambda slow, fast: 350e-12 + 35e-12 * (slow - 15) - 10e-12 * fast)
    assert pick_ctl(evaluate, ctl_s=15)[:2] == (15, 0)
    assert len(evaluate.calls) <= 5


def test_pick_ctl_default_reaches_the_top_code():
    # a slow die needs CTL_S at 15 and CTL_F at 0, one step up from the default
    assert CTL_S_DEFAULT + 1 == CTL_CODES[-1]
    evaluate = Table(lambda slow, fast: 300e-12 + 35e-12 * (slow - CTL_S_DEFAULT) - 35e-12 * fast)
    result = pick_ctl(evaluate)
    assert (result.ctl_s, result.ctl_f) == (15, 0)
    assert result.tau == pytest.approx(335e-12)
