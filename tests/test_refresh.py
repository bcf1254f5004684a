import numpy as np
import pytest

from hestoa import model
from hestoa.refresh import BEAT, PERIOD, Readout, Rejected, beat, counts, period, readout, refresh
from hestoa.trim import Fit, Point, trim_point
from tests import ideal

# counts of the trim point: R_b0 = 32, H_b0 = 16, Ts0 = 2^16 x 10 ns / 51200 = 12.8 ns
TRIM_BEAT = readout(BEAT, 1024, 32768, 16384, True)
TRIM_PERIOD = readout(PERIOD, 16, 51200, 0, True)
POINT = Point(ratio=31.0, edge=15.5, tau=400e-12, beat_ratio=32.0, beat_edge=16.0, ts=12.8e-9)

# in the field: R_b = 33, H_b = 16.5, Ts = 2^16 x 10 ns / 49152
FIELD_BEAT = readout(BEAT, 1024, 33792, 16896, True)
FIELD_PERIOD = readout(PERIOD, 16, 49152, 0, True)


def test_beat_counts():
    assert beat(FIELD_BEAT) == (33.0, 16.5)
    assert beat(readout(BEAT, 4, 133, 66, True)) == (33.25, 16.5)


def test_period_is_window_over_count():
    assert period(TRIM_PERIOD) == pytest.approx(12.8e-9, rel=1e-12)
    assert period(readout(PERIOD, 20, 2**20, 0, True)) == pytest.approx(10e-9, rel=1e-12)
    assert period(readout(PERIOD, 0, 1, 0, True)) == pytest.approx(10e-9, rel=1e-12)


def test_register_words():
    run = readout(BEAT, 1024, 0x1ABCDE, 0x0F1234, True)
    assert run == Readout(BEAT, 1024, 0xBCDE, 0x1234, 0x8000 | 0x0F << 5 | 0x1A)
    assert counts(run, BEAT) == (1024, 0x1ABCDE, 0x0F1234)
    with pytest.raises(ValueError):
        readout(PERIOD, 20, 2**21, 0, True)


def test_refresh_known_answer():
    result = refresh(POINT, FIELD_BEAT, FIELD_PERIOD)
    assert result.ratio == pytest.approx(31.0 * 33 / 32, rel=1e-12)
    assert result.edge == pytest.approx(15.5 * 16.5 / 16, rel=1e-12)
    assert result.tau == pytest.approx(400e-12 * (51200 / 49152) * (32 / 33), rel=1e-12)
    assert result.r_word == round(31.96875 * 1024)
    assert result.h_word == round(15.984375 * 1024)


def test_refresh_at_the_trim_point_keeps_the_fit():
    result = refresh(POINT, TRIM_BEAT, TRIM_PERIOD)
    assert (result.ratio, result.edge) == (31.0, 15.5)
    assert result.tau == pytest.approx(400e-12, rel=1e-12)


def test_window_of_the_wrong_size_is_rejected():
    # the count of a 2^17 window read as a 2^16 one gives half the period
    doubled = readout(PERIOD, 16, 2 * 49152, 0, True)
    with pytest.raises(Rejected, match="Ts against its trim-point value is 0.521"):
        refresh(POINT, FIELD_BEAT, doubled)
    halved = readout(PERIOD, 17, 49152, 0, True)
    with pytest.raises(Rejected, match="Ts against its trim-point value is 2.083"):
        refresh(POINT, FIELD_BEAT, halved)


def test_swapped_beat_counts_are_rejected():
    with pytest.raises(Rejected, match="high count"):
        refresh(POINT, readout(BEAT, 1024, 16896, 33792, True), FIELD_PERIOD)


@pytest.mark.parametrize("beat_run, period_run, message", [
    (readout(BEAT, 1024, 33792, 16896, False), FIELD_PERIOD, "beat count is not valid"),
    (FIELD_BEAT, readout(PERIOD, 16, 49152, 0, False), "period count is not valid"),
    (FIELD_BEAT, readout(PERIOD, 16, 0, 0, True), "period count is zero"),
    (readout(BEAT, 1024, 0, 0, True), FIELD_PERIOD, "beat count is zero"),
    (readout(BEAT, 1024, 33792, 0, True), FIELD_PERIOD, "no fast edge decided high"),
    (None, FIELD_PERIOD, "no beat run"),
    (FIELD_BEAT, None, "no period run"),
    (FIELD_PERIOD, FIELD_BEAT, "a period run was given where a beat run is needed"),
    (FIELD_BEAT, FIELD_BEAT, "a beat run was given where a period run is needed"),
    (FIELD_BEAT._replace(mode="conversion"), FIELD_PERIOD, "unknown count mode"),
    # Ts at 0.83 and 1.19 of the trim point's
    (FIELD_BEAT, readout(PERIOD, 16, 61687, 0, True), "Ts against its trim-point value is 0.830"),
    (FIELD_BEAT, readout(PERIOD, 16, 43025, 0, True), "Ts against its trim-point value is 1.190"),
    # a duty cycle of 41 % against 50 % at the trim point
    (readout(BEAT, 1024, 32768, 13500, True), FIELD_PERIOD, "H_b/R_b against its trim-point value is 0.824"),
    # twice as many beats counted as set
    (readout(BEAT, 512, 33792, 16896, True), FIELD_PERIOD, "tau = 202.0 ps, outside"),
    (readout(BEAT, 1024, 20000, 10000, True), FIELD_PERIOD, "tau = 682.7 ps, outside"),
])
def test_rejections(beat_run, period_run, message):
    with pytest.raises(Rejected, match=message):
        refresh(POINT, beat_run, period_run)


@pytest.mark.parametrize("garbled, message", [
    (FIELD_BEAT._replace(count_low=0x1ABCD), "COUNT_LOW = 109517 is not a 16-bit"),
    (FIELD_BEAT._replace(high_low=-1), "HIGH_LOW = -1"),
    (FIELD_BEAT._replace(status=1.0 * FIELD_BEAT.status), "COUNT_STATUS is not a register word"),
    (FIELD_BEAT._replace(count_low="0x8400"), "COUNT_LOW is not a register word"),
    (FIELD_BEAT._replace(status=FIELD_BEAT.status | 1 << 12), "reserved bits"),
    (FIELD_BEAT._replace(setting=0), "setting = 0 is outside 1 to 4095"),
    (FIELD_BEAT._replace(setting=4096), "setting = 4096"),
])
def test_garbled_registers_are_rejected(garbled, message):
    with pytest.raises(Rejected, match=message):
        refresh(POINT, garbled, FIELD_PERIOD)
    with pytest.raises(Rejected):
        trim_point(Fit(12.4e-9, 6.2e-9, 400e-12, 0.1e-9), garbled, TRIM_PERIOD)


def test_garbled_window_setting_is_rejected():
    with pytest.raises(Rejected, match="setting = 21 is outside 0 to 20"):
        refresh(POINT, FIELD_BEAT, FIELD_PERIOD._replace(setting=21))


def model_point(found, fitted):
    runs = model_runs(found, seed=1)
    return trim_point(fitted, *runs)


def model_runs(found, seed):
    counted = model.beat_run(found, 3.3e-9, 1024)
    window = model.period_run(found, 16, seed)
    return readout(BEAT, 1024, *counted), readout(PERIOD, 16, *window)


def test_model_counts_refresh_an_ideal_pair():
    # the trim's fit taken as exact; in the field Ts moves by +8 % and tau by +12 %
    trimmed = ideal.parameters(12.9e-9, 391.23e-12, 6.42e-9)
    point = model_point(trimmed, Fit(12.9e-9, 6.42e-9, 391.23e-12, 0.0))
    drifted = ideal.parameters(13.932e-9, 438.18e-12, 6.81e-9)
    result = refresh(point, *model_runs(drifted, seed=2))
    assert result.ratio == pytest.approx(13.932 / 0.43818, rel=1e-4)
    assert result.edge == pytest.approx(6.81 / 0.43818, rel=1e-3)
    assert result.tau == pytest.approx(438.18e-12, rel=1e-4)


def test_refreshed_thresholds_follow_the_high_time():
    # a falling threshold 30 ps late in the field lengthens the decided high time by that much
    trimmed = ideal.parameters(12.9e-9, 391.23e-12, 6.42e-9)
    point = model_point(trimmed, Fit(12.9e-9, 6.42e-9, 391.23e-12, 0.0))
    late = trimmed._replace(falling=30e-12)
    result = refresh(point, *model_runs(late, seed=2))
    assert result.edge == pytest.approx(6.45 / 0.39123, rel=1e-3)
    assert result.ratio == pytest.approx(12.9 / 0.39123, rel=1e-4)
    assert np.isclose(result.tau, 391.23e-12, rtol=1e-4)
