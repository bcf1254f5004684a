import math

import numpy as np
import pytest

from hestoa.rebuild import encode, rebuild_lsb
from hestoa import model
from tests import ideal
from hestoa.refresh import BEAT, PERIOD, Rejected, readout
from hestoa.trim import (CTL_CODES, CTL_S_DEFAULT, TAU_SPAN, WORD_SPAN, Fit, dithered_intervals, estimate_tau, fit,
                         pick_ctl, ratio_words, search, tau_intervals, trim_point, word_intervals)

TS = 12.1e-9
TH = 5.93e-9
TAU = 0.392e-9


def quantise(interval, ts=TS, th=TH, tau=TAU):
    return ideal.quantise(interval, ts, th, tau)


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


@pytest.mark.parametrize("tau", [math.nan, math.inf, "390 ps"])
def test_search_rejects_bad_evaluation(tau):
    with pytest.raises(ValueError):
        search(lambda code: tau)


@pytest.mark.parametrize("tau", [0.0, -390e-12, None])
def test_search_takes_a_missing_or_negative_estimate_as_below(tau):
    evaluate = Table(lambda code: tau)
    result = search(evaluate)
    assert result.code == 0 and result.at_end
    assert [code for (code,) in evaluate.calls] == [8, 4, 2, 1, 0]


def test_search_says_when_it_ends_at_either_end():
    assert search(lambda code: 300e-12 - 10e-12 * code).at_end
    assert search(lambda code: 900e-12 - 10e-12 * code).at_end
    assert not search(lambda code: 470e-12 - 35e-12 * code).at_end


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


def model_codes(tau, intervals, ts=TS, th=TH):
    return model.convert_all(ideal.parameters(ts, tau, th), intervals)


@pytest.mark.parametrize("tau", [310e-12, 392e-12, 455e-12, 520e-12])
def test_estimate_tau_from_short_intervals(tau):
    intervals = tau_intervals()
    assert np.all(intervals < TS) and intervals[0] >= TAU_SPAN[0]
    estimate = estimate_tau(intervals, model_codes(tau, intervals))
    # within 10 ps, far from half, twice or minus the true tau
    assert abs(estimate - tau) < 10e-12


def test_estimate_tau_leaves_out_overflows():
    intervals = tau_intervals()
    codes = model_codes(392e-12, intervals)
    overflowed = [code._replace(nf=127, overflow=True) if number % 3 == 0 else code
                  for number, code in enumerate(codes)]
    assert abs(estimate_tau(intervals, overflowed) - 392e-12) < 12e-12
    assert estimate_tau(intervals, [code._replace(overflow=True) for code in codes]) is None


def test_estimate_tau_of_a_slower_fast_ring_is_not_positive():
    intervals = tau_intervals()
    estimate = estimate_tau(intervals, model_codes(-60e-12, intervals))
    assert estimate is None or estimate <= 0


def test_estimate_tau_rejects():
    intervals = tau_intervals()
    codes = model_codes(392e-12, intervals)
    with pytest.raises(ValueError):
        estimate_tau(intervals[:-1], codes)
    with pytest.raises(ValueError):
        estimate_tau(np.where(np.arange(intervals.size) == 3, np.nan, intervals), codes)
    with pytest.raises(ValueError):
        estimate_tau(intervals, codes[:-1] + [(0, 40, 1, False)])


def test_low_tau_die_is_trimmed():
    # 120 ps at the default codes; a code step moves tau by 44.5 ps, so tau is
    # negative at CTL_F = 8 and 387 ps at CTL_S 15 and CTL_F 0
    def die(ctl_s, ctl_f):
        return 120e-12 + 44.5e-12 * (ctl_s - 14) - 44.5e-12 * (ctl_f - 5)

    def evaluate(ctl_s, ctl_f):
        intervals = tau_intervals()
        return estimate_tau(intervals, model_codes(die(ctl_s, ctl_f), intervals))

    result = pick_ctl(evaluate, ctl_s=14)
    assert (result.ctl_s, result.ctl_f) == (15, 0)
    assert abs(result.tau - 387e-12) < 10e-12
    assert result.at_end
    assert result.evaluations[0][:2] == (14, 8)


def test_words_from_at_least_128_intervals_over_the_range():
    intervals = word_intervals()
    assert intervals.size >= 128
    assert WORD_SPAN[0] <= intervals[0] and intervals[-1] <= WORD_SPAN[1]
    assert WORD_SPAN == (0.5e-9, 300e-9)
    result = fit(intervals, [quantise(interval) for interval in intervals])
    assert abs(result.tau - TAU) < 5e-12


# R_b0 = 32, H_b0 = 16 and Ts0 = 2^16 x 10 ns / 51200 = 12.8 ns
BEAT_RUN = readout(BEAT, 1024, 32768, 16384, True)
PERIOD_RUN = readout(PERIOD, 16, 51200, 0, True)


def test_trim_point_holds_the_fit_and_the_counts():
    point = trim_point(Fit(ts=12.4e-9, th=6.2e-9, tau=400e-12, rms=0.1e-9), BEAT_RUN, PERIOD_RUN)
    assert point.ratio == pytest.approx(31.0, rel=1e-12)
    assert point.edge == pytest.approx(15.5, rel=1e-12)
    assert point.tau == 400e-12
    assert (point.beat_ratio, point.beat_edge) == (32.0, 16.0)
    assert point.ts == pytest.approx(12.8e-9, rel=1e-12)


@pytest.mark.parametrize("beat_run, period_run", [
    (readout(BEAT, 1024, 32768, 16384, False), PERIOD_RUN),
    (BEAT_RUN, readout(PERIOD, 16, 0, 0, True)),
    (PERIOD_RUN, BEAT_RUN),
    (BEAT_RUN, None),
])
def test_trim_point_rejects_a_bad_count(beat_run, period_run):
    with pytest.raises(Rejected):
        trim_point(Fit(12.4e-9, 6.2e-9, 400e-12, 0.1e-9), beat_run, period_run)


def test_trim_point_rejects_a_bad_fit():
    with pytest.raises(ValueError):
        trim_point(Fit(12.4e-9, 6.2e-9, -400e-12, 0.1e-9), BEAT_RUN, PERIOD_RUN)
