import numpy as np
import pytest

from hestoa import counts

STEP = 0.05e-9
LEVEL = 0.9


def square(t, period, high, start, stop):
    """A ring's output, rising at start and every period after until stop."""
    phase = np.mod(t - start, period)
    return np.where((t >= start) & (t < stop) & (phase < high), 1.8, 0.0)


def level(t, times, values):
    """A logic level stepping to values[k] at times[k]."""
    return np.array([values[np.searchsorted(times, time, side="right") - 1] for time in t]) * 1.8


def record(period=12e-9, fast=11.6e-9, high=6e-9, reads=((600e-9, 6, 0x1234), (610e-9, 7, 0x0567), (620e-9, 8, 0x8061))):
    t = np.arange(0, 700e-9, STEP)
    signals = {"vdda": np.full(t.size, 1.8), "start": square(t, 1, 0.5e-9, 20e-9, 21e-9),
               "stop": square(t, 1, 0.5e-9, 40e-9, 41e-9)}
    signals["run"] = level(t, [0, 10e-9, 500e-9], [0, 1, 0])
    signals["done"] = level(t, [0, 530e-9], [0, 1])
    signals["ovf"] = np.zeros(t.size)
    signals["oscs"] = square(t, period, high, 20.5e-9, 500e-9)
    signals["oscf"] = square(t, fast, fast / 2, 40.5e-9, 500e-9)
    times = [0.0] + [time - 5e-9 for time, _, _ in reads] + [reads[-1][0] + 5e-9]
    addresses = [0] + [address for _, address, _ in reads] + [0]
    words = [0] + [word for _, _, word in reads] + [0]
    for bit in range(counts.ADDRESS_BITS):
        signals[f"address{bit}"] = level(t, times, [address >> bit & 1 for address in addresses])
    for bit in range(counts.DATA_BITS):
        signals[f"rd{bit}"] = level(t, times, [word >> bit & 1 for word in words])
    return {name: (t, value) for name, value in signals.items()}


def test_decode_known_words():
    found = counts.decode(0x1234, 0x0567, 0x8000 | 3 << 5 | 1)
    assert (found.count, found.high, found.valid) == (0x11234, 0x30567, True)
    found = counts.decode(0x0567, 0x1234, 1 << 5 | 3)
    assert (found.count, found.high, found.valid) == (0x30567, 0x11234, False)


@pytest.mark.parametrize("words", [(1 << 16, 0, 0), (-1, 0, 0), (0, 0, 0x0400), (0, 1.5, 0)])
def test_decode_rejects_garbled_words(words):
    with pytest.raises(ValueError):
        counts.decode(*words)


def test_reads_and_counts_from_the_record():
    signals = record()
    reads = counts.register_reads(signals, LEVEL)
    assert [(address, word) for _, address, word in reads if address] == [(6, 0x1234), (7, 0x0567), (8, 0x8061)]
    found = counts.counts_after(reads, 530e-9, 700e-9)
    assert (found.count, found.high, found.valid) == (0x11234, 0x30567, True)
    with pytest.raises(ValueError, match="not read"):
        counts.counts_after(reads, 605e-9, 700e-9)


def test_periods_of_a_run():
    run, = counts.runs(record())
    assert run.ts == pytest.approx(12e-9, abs=STEP / 10)
    assert run.tf == pytest.approx(11.6e-9, abs=STEP / 10)
    assert run.th == pytest.approx(6e-9, abs=STEP)
    assert run.loaded == pytest.approx(530e-9, abs=STEP)


def test_missing_signal_fails():
    signals = record()
    del signals["rd3"]
    with pytest.raises(ValueError, match="rd3"):
        counts.runs(signals)


def test_ideal_beat_counts():
    # Ts/tau of exactly 30 gives every beat the same phase, so the high
    # time of 15.25 tau reads 16 or 15 edges in every beat
    assert counts.ideal_beat(12e-9, 11.6e-9, 6.1e-9, 0.05e-9, 3) == (90, 48)
    assert counts.ideal_beat(12e-9, 11.6e-9, 6.1e-9, 0.15e-9, 3) == (90, 45)
    # Ts/tau of 31.58 spreads the phases, so the counts stay within one of the ratios
    f, high = counts.ideal_beat(12e-9, 11.62e-9, 6.1e-9, 0.15e-9, 5)
    assert abs(f - 5 * 12 / 0.38) < 1
    assert abs(high - 5 * 6.1 / 0.38) < 1
    with pytest.raises(ValueError):
        counts.ideal_beat(12e-9, 12.1e-9, 6e-9, 0.1e-9, 3)


def test_phase_of_the_fast_ring():
    slow = np.arange(20) * 12e-9 + 1e-9
    fast = np.arange(40) * 11.6e-9 + 8e-9
    assert counts.fast_phase(fast, slow) == pytest.approx(7e-9)
    assert counts.fast_phase(fast + 4e-9, slow) == pytest.approx(11e-9)
    assert counts.fast_phase(fast + 6e-9, slow) == pytest.approx(1e-9)


def uniform_edges(ts, tf, th, phase, periods):
    """Edges of rings with uniform periods, the first fast edge phase after a slow rising edge."""
    slow = np.arange(periods) * ts
    return slow, slow + th, phase + np.arange(int(periods * ts / tf) - 1) * tf


def test_edge_beat_agrees_with_the_uniform_quantiser():
    for phase in (0.05e-9, 0.15e-9, 3.3e-9):
        edges = uniform_edges(12e-9, 11.6e-9, 6.1e-9, phase, 200)
        assert counts.edge_beat(*edges, 3) == counts.ideal_beat(12e-9, 11.6e-9, 6.1e-9, phase, 3)
    assert counts.edge_beat(*uniform_edges(12e-9, 11.6e-9, 6.1e-9, 0.05e-9, 200), 3) == (90, 48)


def test_edge_beat_follows_the_edges_not_the_mean():
    slow, falls, fast = uniform_edges(12e-9, 11.6e-9, 6.1e-9, 0.15e-9, 200)
    high = counts.edge_beat(slow, falls, fast, 3)[1]
    # every falling edge 0.37 ns later, near one tau, takes one more fast edge into each high run
    later = counts.edge_beat(slow, falls + 0.02e-9 + 0.35e-9, fast, 3)[1]
    assert later == high + 3


def test_edge_beat_refuses_garbled_edges():
    slow, falls, fast = uniform_edges(12e-9, 11.6e-9, 6.1e-9, 0.15e-9, 200)
    with pytest.raises(ValueError):
        counts.edge_beat(slow, falls, fast[::-1], 3)
    with pytest.raises(ValueError):
        counts.edge_beat(slow, np.array([]), fast, 3)
    with pytest.raises(ValueError, match="too few"):
        counts.edge_beat(slow, falls, fast[:40], 3)


def test_errors_against_the_periods():
    run = counts.Run(0, 1e-6, 1.1e-6, ts=12e-9, tf=11.6e-9, th=6.1e-9, phase=0.05e-9,
                     edges=uniform_edges(12e-9, 11.6e-9, 6.1e-9, 0.05e-9, 200))
    f_error, high_error = counts.beat_errors(counts.Counts(91, 47, True), run, 3)
    assert f_error == pytest.approx(1.0)
    assert high_error == pytest.approx(-1.0)
    f_error, high_error = counts.beat_errors(counts.Counts(48, 90, True), run, 3)
    assert (f_error, high_error) == (-42, 42)
    assert counts.period_error(counts.Counts(26, 0, True), counts.Run(0, 1, 1, 12.5e-9, None, 6e-9), 320e-9) == pytest.approx(0.4)
    assert counts.period_error(counts.Counts(25, 0, True), counts.Run(0, 1, 1, 12.5e-9, None, 6e-9), 320e-9) == pytest.approx(-0.6)
    with pytest.raises(ValueError):
        counts.beat_errors(counts.Counts(91, 44, True), counts.Run(0, 1, 1, 12e-9, None, 6e-9), 3)

