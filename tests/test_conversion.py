import numpy as np
import pytest

from hestoa import conversion, rebuild

STEP = 5e-12
EDGE = 50e-12
VDD = 1.8


def square(t, first, period, high, end):
    """A clock from its first rising edge to `end`, with linear 50 ps edges."""
    v = np.zeros_like(t)
    rise = first
    while rise < end:
        v = np.maximum(v, np.clip((t - rise) / EDGE, 0, 1) * np.clip((rise + high - t) / EDGE + 1, 0, 1))
        rise += period
    return VDD * np.clip(v, 0, 1)


def step(t, at, until=np.inf):
    return VDD * (np.clip((t - at) / EDGE, 0, 1) - np.clip((t - until) / EDGE, 0, 1))


def run(conversions, ts=12.4e-9, tf=12.0e-9, th=6.3e-9):
    """Signals of back-to-back conversions, each (start, interval, end, word, overflow)."""
    t = np.arange(0, conversions[-1][2] + 40e-9, STEP)
    signals = {"vdda": np.full_like(t, VDD)}
    for name in ("run", "start", "stop", "oscs", "oscf", "done", "ovf", *(f"dout{bit}" for bit in range(13))):
        signals[name] = np.zeros_like(t)
    for begin, interval, end, word, overflow in conversions:
        signals["run"] += step(t, begin - 5e-9, end)
        signals["start"] += step(t, begin, begin + 30e-9)
        signals["stop"] += step(t, begin + interval, begin + interval + 30e-9)
        signals["oscs"] += square(t, begin + 1.5e-9, ts, th, end)
        signals["oscf"] += square(t, begin + interval + 1.5e-9, tf, tf / 2, end)
        # the result register loads word and flag with DONE, three system clocks after RUN falls
        loaded = end + 25e-9
        signals["done"] += step(t, loaded, loaded + 10e-9)
        if overflow:
            signals["ovf"] += step(t, loaded, loaded + 10e-9)
        for bit in range(13):
            if word >> bit & 1:
                signals[f"dout{bit}"] += step(t, loaded, loaded + 10e-9)
    return {name: (t, v) for name, v in signals.items()}


def test_one_conversion_known_answer():
    word = rebuild.encode(0, 13, 6)
    found = conversion.conversions(run([(10e-9, 150.3e-9, 250e-9, word, False)]))
    assert len(found) == 1
    one = found[0]
    assert (one.edge, one.nc, one.nf, one.overflow) == (0, 13, 6, False)
    assert one.interval == pytest.approx(150.3e-9, abs=2e-12)
    assert one.periods.ts == pytest.approx(12.4e-9, abs=2e-12)
    assert one.periods.tf == pytest.approx(12.0e-9, abs=2e-12)
    assert one.periods.th == pytest.approx(6.3e-9, abs=2e-12)
    expected = ((13 - 1) * 12.4e-9 + 5.5 * 0.4e-9 - 150.3e-9) / 0.4e-9
    assert one.error_lsb(one.periods) == pytest.approx(expected, abs=0.02)


def test_edge_bit_and_reference_in_both_orders():
    short = rebuild.encode(1, 1, 2)
    long = rebuild.encode(0, 1, 14)
    orders = [
        [(10e-9, 7.1e-9, 60e-9, short, False), (100e-9, 5.4e-9, 290e-9, long, False)],
        [(10e-9, 5.4e-9, 200e-9, long, False), (250e-9, 7.1e-9, 300e-9, short, False)],
    ]
    for order in orders:
        found = conversion.conversions(run(order))
        assert [(one.edge, one.nc, one.nf) for one in found] == [rebuild.decode(word) for _, _, _, word, _ in order]
        longest = next(one for one in found if one.nf == 14)
        assert conversion.reference(found) is longest.periods


def test_overflow_is_no_reference_and_no_error():
    found = conversion.conversions(run([(10e-9, 100e-9, 200e-9, 0x1FFF, True)]))
    assert found[0].overflow
    with pytest.raises(ValueError):
        found[0].error_lsb(conversion.Periods(12.4e-9, 12.0e-9, 6.3e-9))
    with pytest.raises(ValueError):
        conversion.reference(found)


def test_missing_signal_fails():
    signals = run([(10e-9, 50e-9, 150e-9, rebuild.encode(0, 5, 3), False)])
    del signals["oscf"]
    with pytest.raises(ValueError):
        conversion.conversions(signals)


def test_conversion_without_done_fails():
    signals = run([(10e-9, 50e-9, 150e-9, rebuild.encode(0, 5, 3), False)])
    t, _ = signals["done"]
    signals["done"] = (t, np.zeros_like(t))
    with pytest.raises(ValueError):
        conversion.conversions(signals)


def test_conversion_that_never_ends_fails():
    signals = run([(10e-9, 50e-9, 150e-9, rebuild.encode(0, 5, 3), False)])
    t, v = signals["run"]
    signals["run"] = (t, np.where(t > 5e-9, VDD, 0.0))
    with pytest.raises(ValueError):
        conversion.conversions(signals)


def test_done_after_rearming_is_not_taken():
    signals = run([(10e-9, 50e-9, 150e-9, rebuild.encode(0, 5, 3), False),
                   (200e-9, 50e-9, 300e-9, rebuild.encode(0, 5, 3), False)])
    t, v = signals["done"]
    signals["done"] = (t, np.where(t < 190e-9, 0.0, v))
    with pytest.raises(ValueError):
        conversion.conversions(signals)


def test_average_power_known_answer():
    t = np.linspace(0, 100e-9, 1001)
    current = np.where(t < 50e-9, -10e-6, -30e-6)
    signals = {"idda": (t, current)}
    assert conversion.average_power(signals, 1.8, "idda", 0, 100e-9) == pytest.approx(36e-6, rel=0.01)
    assert conversion.average_power(signals, 1.8, "idda", 60e-9, 100e-9) == pytest.approx(54e-6, rel=1e-6)
    with pytest.raises(ValueError):
        conversion.average_power(signals, 1.8, "idda", 50e-9, 200e-9)
