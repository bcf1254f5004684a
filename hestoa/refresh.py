"""Field refresh of the ratio words and tau from the beat and period counts."""

import operator
from typing import NamedTuple

from hestoa.rebuild import BEATS_MAX, COUNT_BITS, SYSCLK_PERIOD, WINDOW_BITS_MAX, _integer, to_fixed

BEAT = "beat"
PERIOD = "period"
MODES = (BEAT, PERIOD)

# COUNT_STATUS: valid bit 15, bits 14:10 zero, high[20:16] in 9:5, count[20:16] in 4:0
WORD_MAX = 2**16 - 1
VALID = 1 << 15
RESERVED = 0b11111 << 10

# the drift budget holds Ts within 0.88 to 1.16 of its trim-point value over
# supply and temperature; the bound adds a few percent either way, and a
# window of the wrong size (a factor of 2) or a partial one lies far outside
DRIFT = (0.84, 1.18)
# the specification's LSB over supply and temperature
TAU = (300e-12, 500e-12)
# H_b/R_b is the duty cycle that the detector sees: the budget's 48 to 52 %
# allows 0.92 to 1.08 of its trim-point value, the thresholds a little more
DUTY = (0.9, 1.1)


class Rejected(ValueError):
    pass


class Readout(NamedTuple):
    mode: str
    setting: int
    count_low: int
    high_low: int
    status: int


class Beat(NamedTuple):
    ratio: float
    edge: float


class Refreshed(NamedTuple):
    ratio: float
    edge: float
    tau: float
    r_word: int
    h_word: int


def _word(value, name):
    try:
        number = operator.index(value)
    except TypeError:
        raise Rejected(f"{name} is not a register word: {value!r}") from None
    if not 0 <= number <= WORD_MAX:
        raise Rejected(f"{name} = {number} is not a 16-bit register word")
    return number


def _setting(mode, setting):
    low, high = (1, BEATS_MAX) if mode == BEAT else (0, WINDOW_BITS_MAX)
    try:
        return _integer(setting, f"{mode} run setting", low, high)
    except ValueError as error:
        raise Rejected(str(error)) from None


def readout(mode, setting, count, high, valid):
    """The register words of a count run, as the logic presents them."""
    for value, name in ((count, "count"), (high, "high count")):
        if not 0 <= value < 2**COUNT_BITS:
            raise ValueError(f"{name} {value} does not fit {COUNT_BITS} bits")
    status = (VALID if valid else 0) | (high >> 16) << 5 | count >> 16
    return Readout(mode, setting, count & WORD_MAX, high & WORD_MAX, status)


def unpack(count_low, high_low, status):
    """Count, high count and valid bit from the words COUNT_LOW, HIGH_LOW and COUNT_STATUS."""
    low = _word(count_low, "COUNT_LOW")
    high_low = _word(high_low, "HIGH_LOW")
    status = _word(status, "COUNT_STATUS")
    if status & RESERVED:
        raise Rejected(f"COUNT_STATUS {status:#06x} has its reserved bits 14:10 set")
    return (status & 0b11111) << 16 | low, (status >> 5 & 0b11111) << 16 | high_low, bool(status & VALID)


def counts(run, mode):
    """Count and high count of a run read from its registers, each fault rejected by name."""
    if run is None:
        raise Rejected(f"no {mode} run was read")
    if run.mode not in MODES:
        raise Rejected(f"unknown count mode {run.mode!r}")
    if run.mode != mode:
        raise Rejected(f"a {run.mode} run was given where a {mode} run is needed")
    setting = _setting(mode, run.setting)
    count, high, valid = unpack(run.count_low, run.high_low, run.status)
    if not valid:
        raise Rejected(f"the {mode} count is not valid: the run ended early (overflow, ARM or RST_N)")
    if count == 0:
        raise Rejected(f"the {mode} count is zero")
    return setting, count, high


def beat(run):
    """R_b = F/B and H_b = F_high/B of a beat run."""
    beats, count, high = counts(run, BEAT)
    if high == 0:
        raise Rejected("the beat run counted no fast edge decided high")
    if high >= count:
        raise Rejected(f"the beat run's high count {high} is not below its count {count}")
    return Beat(count / beats, high / beats)


def period(run):
    """Settled Ts of a period run, window over count."""
    window_bits, count, _ = counts(run, PERIOD)
    return 2**window_bits * SYSCLK_PERIOD / count


def _bound(ratio, bounds, name):
    if not bounds[0] <= ratio <= bounds[1]:
        raise Rejected(f"{name} is {ratio:.3f}, outside {bounds[0]} to {bounds[1]}")


def refresh(point, beat_run, period_run):
    """R, H and tau in the field from the trim point and the field's two count runs.

    The trim's fitted figures are kept and only scaled by the counts' drift,
    because the conversion's effective periods differ from the settled ones
    that the counts see.
    """
    counted = beat(beat_run)
    ts = period(period_run)
    _bound(ts / point.ts, DRIFT, "Ts against its trim-point value")
    duty = (counted.edge / counted.ratio) / (point.beat_edge / point.beat_ratio)
    _bound(duty, DUTY, "H_b/R_b against its trim-point value")
    ratio = point.ratio * counted.ratio / point.beat_ratio
    edge = point.edge * counted.edge / point.beat_edge
    tau = point.tau * (ts / point.ts) * (point.beat_ratio / counted.ratio)
    if not TAU[0] <= tau <= TAU[1]:
        raise Rejected(f"the counts give tau = {tau * 1e12:.1f} ps, outside the specification's "
                       f"{TAU[0] * 1e12:.0f} to {TAU[1] * 1e12:.0f} ps")
    return Refreshed(ratio, edge, tau, to_fixed(ratio), to_fixed(edge))
