import math

import numpy as np
import pytest

from hestoa import wakeup


def test_mean_of_a_ramp():
    t = np.linspace(0, 100e-9, 1001)
    v = t / 100e-9 * 2.0
    assert wakeup.mean(t, v, 0, 100e-9) == pytest.approx(1.0, rel=1e-9)
    assert wakeup.mean(t, v, 50e-9, 100e-9) == pytest.approx(1.5, rel=1e-9)


def test_mean_keeps_the_sign():
    t = np.linspace(0, 10e-9, 11)
    assert wakeup.mean(t, np.full_like(t, -5e-6), 2e-9, 8e-9) == pytest.approx(-5e-6)


def test_mean_window_outside_the_run_fails():
    t = np.linspace(0, 10e-9, 11)
    with pytest.raises(ValueError):
        wakeup.mean(t, t, 5e-9, 11e-9)
    with pytest.raises(ValueError):
        wakeup.mean(t, t, 6e-9, 5e-9)


def test_mean_garbled_input_fails():
    t = np.linspace(0, 10e-9, 11)
    v = np.ones_like(t)
    v[3] = math.nan
    with pytest.raises(ValueError):
        wakeup.mean(t, v, 0, 10e-9)
    with pytest.raises(ValueError):
        wakeup.mean(t, v[:5], 0, 10e-9)


def test_settled_delay_skips_a_late_excursion():
    delays = [20e-9, 50e-9, 100e-9, 200e-9]
    errors = [-3.2, 0.4, -1.6, 0.3]
    assert wakeup.settled_delay(delays, errors) == (200e-9, False)


def test_settled_delay_in_either_order():
    delays = [20e-9, 50e-9, 100e-9, 200e-9]
    errors = [-3.2, 1.8, 0.6, 0.3]
    assert wakeup.settled_delay(delays, errors) == (100e-9, False)
    assert wakeup.settled_delay(delays[::-1], errors[::-1]) == (100e-9, False)


def test_settled_delay_first_within_says_so():
    assert wakeup.settled_delay([50e-9, 20e-9], [0.2, -0.9]) == (20e-9, True)


def test_settled_delay_limit_is_in_magnitude():
    assert wakeup.settled_delay([1, 2, 3], [-0.5, -1.5, 0.5]) == (3, False)
    assert wakeup.settled_delay([1, 2, 3], [0.5, 1.5, -0.5], limit=2) == (1, True)


def test_settled_delay_never_settled_fails():
    with pytest.raises(ValueError):
        wakeup.settled_delay([20e-9, 50e-9], [0.3, 1.2])


def test_settled_delay_garbled_input_fails():
    with pytest.raises(ValueError):
        wakeup.settled_delay([], [])
    with pytest.raises(ValueError):
        wakeup.settled_delay([1, 2], [0.1])
    with pytest.raises(ValueError):
        wakeup.settled_delay([1, 2], [0.1, math.nan])
    with pytest.raises(ValueError):
        wakeup.settled_delay([1, 1], [0.1, 0.2])
    with pytest.raises(ValueError):
        wakeup.settled_delay([1, "x"], [0.1, 0.2])


def test_settle_time_of_an_exponential():
    t = np.linspace(0, 1e-6, 100001)
    v = 1.0 - 0.5 * np.exp(-t / 50e-9)
    # 0.5 exp(-t/tau) falls to 1 mV at tau ln 500
    assert wakeup.settle_time(t, v, 0, 1e-6, 1.0, 1e-3) == pytest.approx(50e-9 * math.log(500), rel=1e-3)
    assert wakeup.settle_time(t, 2.0 - v, 0, 1e-6, 1.0, 1e-3) == pytest.approx(50e-9 * math.log(500), rel=1e-3)


def test_settle_time_takes_the_last_excursion():
    t = np.linspace(0, 100e-9, 101)
    v = np.zeros_like(t)
    v[10] = 5e-3
    v[60] = -5e-3
    assert wakeup.settle_time(t, v, 0, 100e-9, 0.0, 1e-3) == pytest.approx(61e-9)


def test_settle_time_fails_when_not_settled():
    t = np.linspace(0, 100e-9, 101)
    v = np.linspace(1.0, 0.9, 101)
    with pytest.raises(ValueError, match="still"):
        wakeup.settle_time(t, v, 0, 100e-9, 0.8, 1e-3)
    with pytest.raises(ValueError):
        wakeup.settle_time(t, v, 0, 200e-9, 0.9, 1e-3)
