import numpy as np
import pytest

from hestoa import model
from hestoa.linearity import dnl_rms, inl_rms
from hestoa.model import Kick, Ring, Shift
from tests.ideal import parameters as ideal_parameters
from tests.ideal import quantise as ideal_quantise

TS = 12.9e-9
TH = 6.42e-9
TAU = 0.39e-9
STARTUP = 1.9e-9


def ideal(ts=TS, tau=TAU, th=TH, **others):
    return ideal_parameters(ts, tau, th, **others)


def quantise(interval, ts=TS, th=TH, tau=TAU):
    return ideal_quantise(interval, ts, th, tau)


def rebuilt_lsb(code, ts=TS, th=TH, tau=TAU):
    return (code.nc - 1) * ts / tau + code.edge * th / tau + code.nf - 0.5


INTERVALS = [0.2e-9, 3.3e-9, 6.3e-9, 6.6e-9, 12.7e-9, 13.1e-9, 47.1e-9, 133.3e-9, 251.7e-9, 299.0e-9]


@pytest.mark.parametrize("interval", INTERVALS)
def test_ideal_pair_quantises_as_the_equation(interval):
    code = model.convert(ideal(), interval)
    assert not code.overflow
    assert (code.edge, code.nc, code.nf) == quantise(interval)


# periods that are whole numbers of tau leave every bin exactly one tau wide;
# inputs tau/7.3 apart place each bin centre within tau/14.6, which leaves
# about 0.02 LSB rms against the true centres
WHOLE = dict(ts=33 * TAU, th=16 * TAU)
GRID = 0.04


def test_ideal_pair_has_no_inl():
    intervals = np.arange(0.5e-9, 300e-9, TAU / 7.3)
    codes = model.convert_all(ideal(**WHOLE), intervals)
    values = [rebuilt_lsb(code, **WHOLE) for code in codes]
    assert model_inl(intervals, values) < GRID
    assert dnl_rms(intervals, values) < 0.1


def model_inl(intervals, values):
    return inl_rms(intervals, values)


def test_startup_mismatch_is_an_offset_without_inl():
    offset = 100e-12
    intervals = np.arange(0.5e-9, 300e-9, TAU / 7.3)
    codes = model.convert_all(ideal(fast_startup=STARTUP + offset, **WHOLE), intervals)
    values = np.array([rebuilt_lsb(code, **WHOLE) for code in codes])
    error = values - intervals / TAU
    assert abs(np.mean(error) - offset / TAU) < 0.03
    assert model_inl(intervals, values) < GRID


def test_doubled_tau_halves_nf():
    interval = 5.1e-9
    one = model.convert(ideal(), interval)
    two = model.convert(ideal(tau=2 * TAU), interval)
    assert one.nf == 14 and two.nf == 7
    assert (one.edge, one.nc) == (two.edge, two.nc) == (0, 1)


@pytest.mark.parametrize("interval", [3.3e-9, 47.1e-9, 133.3e-9])
def test_kick_moves_codes_as_the_equation(interval):
    # every slow edge after STOP early by 200 ps is STOP 200 ps later
    early = Shift((0.0, 0.5e-9, 1.0), (0.0, -200e-12, -200e-12))
    shortened = Kick(early, early)
    moved = model.convert(ideal(kick=shortened), interval)
    assert moved == model.convert(ideal(), interval + 200e-12)
    assert (moved.edge, moved.nc, moved.nf) == quantise(interval + 200e-12)


def test_first_periods_then_settled():
    slow = Ring(STARTUP, (TS - 50e-12, TS - 20e-12, TS), (TH,))
    rises = model.rising_edges(slow, 0.0, 5)
    assert np.allclose(np.diff(rises), [TS - 50e-12, TS - 20e-12, TS, TS])
    assert rises[0] == STARTUP


def test_thresholds_move_the_decision():
    # a late rising threshold leaves an OSCS edge 20 ps ahead of the fast edge unseen
    parameters = ideal()._replace(rising=30e-12)
    assert model.convert(parameters, 20e-12).edge == 1
    assert model.convert(ideal(), 20e-12).edge == 0
    parameters = ideal()._replace(falling=-30e-12)
    assert model.convert(parameters, TH - 20e-12).edge == 1
    assert model.convert(ideal(), TH - 20e-12).edge == 0


def test_overflows():
    assert model.convert(ideal(), 31.5 * TS).overflow
    assert not model.convert(ideal(), 30.5 * TS).overflow
    # a fast ring slower than the slow one never catches up
    assert model.convert(ideal(tau=-20e-12), 3e-9).overflow


def test_jitter_is_seeded():
    parameters = ideal(jitter=20e-12)
    intervals = [250e-9 + 0.17e-9] * 50
    first = model.convert_all(parameters, intervals, seed=4)
    assert first == model.convert_all(parameters, intervals, seed=4)
    assert len(set(first)) > 1
    assert model.convert_all(ideal(), intervals[:3]) == [model.convert(ideal(), intervals[0])] * 3


def test_zero_wander_changes_nothing():
    intervals = [250e-9 + 0.17e-9] * 50
    plain = ideal(jitter=20e-12)
    still = plain._replace(wander=model.Wander(0.0, 0.0))
    assert model.convert_all(still, intervals, seed=4) == model.convert_all(plain, intervals, seed=4)
    assert model.wandered(plain, 0.0, 0.0) == plain


@pytest.mark.parametrize("interval", [3.3e-9, 47.1e-9, 133.3e-9, 251.7e-9])
def test_fixed_wander_scales_the_periods(interval):
    factor = 1 + 2e-3
    moved = model.wandered(ideal(), factor - 1, factor - 1)
    assert np.allclose(moved.slow.periods, [TS * factor]) and np.allclose(moved.slow.highs, [TH * factor])
    assert np.allclose(moved.fast.periods, [(TS - TAU) * factor])
    assert moved.slow.startup == moved.fast.startup == STARTUP
    expected = quantise(interval, TS * factor, TH * factor, TAU * factor)
    assert model.convert(moved, interval)[:3] == expected


def test_common_wander_scales_the_interval_and_apart_wander_the_coarse_time():
    # a common offset eps reads the interval as I/(1 + eps); an offset of the
    # slow ring alone moves the fine count by eps Ts/tau for every slow period
    interval, offset = 250.2e-9, 1e-2
    common = model.convert(model.wandered(ideal(), offset, offset), interval)
    slow = model.convert(model.wandered(ideal(), offset, 0.0), interval)
    assert abs(rebuilt_lsb(common) - interval / (1 + offset) / TAU) <= 1
    periods = slow.nc - 1 + slow.nf
    assert abs(rebuilt_lsb(slow) - (interval - periods * TS * offset) / TAU) <= 1


def test_wander_is_seeded_and_spreads_the_codes():
    parameters = ideal()._replace(wander=model.Wander(1e-3, 1e-4))
    intervals = [250e-9 + 0.17e-9] * 50
    first = model.convert_all(parameters, intervals, seed=4)
    assert first == model.convert_all(parameters, intervals, seed=4)
    values = [rebuilt_lsb(code) for code in first]
    # a common 1e-3 moves 250 ns by 0.64 LSB rms
    assert 0.3 < np.std(values) < 1.2


def test_settle():
    values = [10.0e-9 - 50e-12, 10.0e-9 - 5e-12, 10.0e-9 + 0.5e-12, 10.0e-9, 10.0e-9 - 0.3e-12, 10.0e-9 + 0.2e-12]
    settled = model.settle(values)
    assert len(settled) == 3
    assert settled[:2] == tuple(values[:2])
    assert abs(settled[-1] - 10.0e-9) < 0.5e-12


def test_ring_from_edges():
    rises = 2e-9 + np.arange(8) * TS
    falls = rises + TH
    result = model.ring(0.1e-9, rises, falls)
    assert abs(result.startup - 1.9e-9) < 1e-15
    assert len(result.periods) == 1 and abs(result.periods[0] - TS) < 1e-15
    assert abs(result.highs[-1] - TH) < 1e-15


def test_kick_from_runs():
    rises = STARTUP + np.arange(10) * TS
    falls = rises + TH
    stop = 1.4 * TS
    late = np.where(rises > stop + 1e-9, -40e-12, 0.0)
    result = model.kick([(stop, rises + late, falls + np.where(falls > stop + 1e-9, -40e-12, 0.0))], (rises, falls))
    for moved in result:
        assert moved.after[0] == 0.0
        assert abs(moved.shift[-1] + 40e-12) < 1e-18
        assert np.all(np.diff(moved.after) >= 0)


@pytest.mark.parametrize("garbled", [
    lambda: model.settle([1e-9, 2e-9]),
    lambda: model.settle([1e-9, float("nan"), 1e-9, 1e-9]),
    lambda: model.ring(3e-9, [2e-9, 3e-9, 4e-9, 5e-9, 6e-9], [2.5e-9, 3.5e-9, 4.5e-9, 5.5e-9]),
    lambda: model.ring(0.0, [], []),
    lambda: model.ring(0.0, [2e-9, 1e-9, 4e-9, 5e-9, 6e-9], [2.5e-9, 3.5e-9, 4.5e-9, 5.5e-9]),
    lambda: model.kick([], ([1e-9, 2e-9], [1.5e-9, 2.5e-9])),
    lambda: model.kick([(None, [1e-9], [2e-9])], ([1e-9], [2e-9])),
])
def test_missing_or_garbled_block_figures_fail(garbled):
    with pytest.raises(ValueError):
        garbled()


# R = 32.97 lies far from a ratio of small whole numbers, so the phases of
# the fast edges in the slow period spread evenly and F_high/B lies close to
# the decided high time; at R = 33 + 1/13 they repeat every 13 beats
BEAT_TAU = 391.23e-12


@pytest.mark.parametrize("beats", [1, 4, 1024])
def test_beat_run_counts_whole_beats(beats):
    counted = model.beat_run(ideal(tau=BEAT_TAU), 3.3e-9, beats)
    assert counted.valid
    assert abs(counted.count - beats * TS / BEAT_TAU) <= 1
    # every high run is the floor or the ceiling of Th/tau
    assert abs(counted.high - beats * TH / BEAT_TAU) <= min(beats, 8)


def test_beat_run_from_the_first_change():
    # B = 1 on a pair of whole tau: the first change is at the fast edge that
    # passes the slow fall, the third 33 edges later, 16 of them decided high
    parameters = ideal(**WHOLE)
    high = model.seen_high(*model.run(parameters, 3.3e-9, 80), 0.0, 0.0)
    steps = model.changes(high)
    assert steps[0] == model.convert(parameters, 3.3e-9).nf
    assert steps[2] - steps[0] == 33
    assert model.beat_run(parameters, 3.3e-9, 1) == model.Count(33, 16, True)


def test_beat_run_high_count_follows_the_thresholds():
    early = ideal(tau=BEAT_TAU)
    late = early._replace(falling=39e-12, rising=-39e-12)
    shift = model.beat_run(late, 3.3e-9, 1024).high - model.beat_run(early, 3.3e-9, 1024).high
    assert shift == pytest.approx(1024 * 78e-12 / BEAT_TAU, abs=10)
    assert model.beat_run(late, 3.3e-9, 1024).count == model.beat_run(early, 3.3e-9, 1024).count
def test_beat_run_overflows():
    assert not model.beat_run(ideal(), 31.5 * TS, 4).valid
    # a beat of 400 fast edges holds 200-edge runs without a change
    assert not model.beat_run(ideal(tau=TS / 400), 3.3e-9, 4).valid
    # 250 edges a beat leave runs of 125 and 122, within the limit
    assert model.beat_run(ideal(tau=TS / 250, th=TS / 2), 3.3e-9, 4).valid
    with pytest.raises(ValueError):
        model.beat_run(ideal(), 3.3e-9, 0)
    with pytest.raises(ValueError):
        model.beat_run(ideal(), 3.3e-9, 4096)


def test_window_count_is_floor_or_ceiling():
    window = 2**16 * 10e-9
    counts = {model.window_count(TS, window, phase) for phase in np.linspace(0, 0.999, 50)}
    assert counts == {int(window // TS), int(window // TS) + 1}
    assert model.window_count(25e-9, 10e-9, 0.5) == 0


def test_period_run_is_seeded():
    first = model.period_run(ideal(), 16, seed=3)
    assert first == model.period_run(ideal(), 16, seed=3)
    assert first.valid and first.count in (int(2**16 * 10e-9 // TS), int(2**16 * 10e-9 // TS) + 1)
    phases = {model.period_run(ideal(ts=12.3456e-9), 10, seed=seed).count for seed in range(20)}
    assert len(phases) == 2
    with pytest.raises(ValueError):
        model.period_run(ideal(), 21, seed=3)


def test_beat_run_leaves_the_kick_out():
    # rising edges held 100 ps earlier than falling ones after STOP would shorten every decided high time
    apart = Kick(Shift((0.0, 1e-9), (0.0, -50e-12)), Shift((0.0, 1e-9), (0.0, 50e-12)))
    kicked = ideal(tau=BEAT_TAU, kick=apart)
    assert model.beat_run(kicked, 3.3e-9, 1024) == model.beat_run(ideal(tau=BEAT_TAU), 3.3e-9, 1024)
    _, rises, falls = model.run(kicked, 3.3e-9, 200)
    assert np.allclose((falls - rises)[-5:], TH + 100e-12, rtol=0, atol=1e-15)
