import math
import operator

# code word: EDGE bit 12, NC bits 11:7, NF bits 6:0
NC_MAX = 31
NF_MAX = 127
WORD_MAX = 2**13 - 1

# ratio words: unsigned, 6 integer and 10 fraction bits
FRACTION_BITS = 10
RATIO_WORD_MAX = 2**16 - 1
RATIO_MAX = RATIO_WORD_MAX / 2**FRACTION_BITS

# count runs: B beats of a beat run, a period run's window of 2^W system clock periods
BEATS_MAX = 4095
WINDOW_BITS_MAX = 20
SYSCLK_PERIOD = 10e-9
COUNT_BITS = 21


def _integer(value, name, low, high):
    try:
        number = operator.index(value)
    except TypeError:
        raise ValueError(f"{name} must be an integer, got {value!r}") from None
    if not low <= number <= high:
        raise ValueError(f"{name} = {number} is outside {low} to {high}")
    return number


def _finite(value, name):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise ValueError(f"{name} must be a number, got {value!r}") from None
    if not math.isfinite(number):
        raise ValueError(f"{name} must be finite, got {number}")
    return number


def _positive(value, name):
    number = _finite(value, name)
    if number <= 0:
        raise ValueError(f"{name} must be positive, got {number}")
    return number


def _code(edge, nc, nf):
    return (
        _integer(edge, "EDGE", 0, 1),
        _integer(nc, "NC", 0, NC_MAX),
        _integer(nf, "NF", 0, NF_MAX),
    )


def decode(word):
    """Split a 13-bit code word into (edge, nc, nf)."""
    word = _integer(word, "code word", 0, WORD_MAX)
    return word >> 12 & 1, word >> 7 & NC_MAX, word & NF_MAX


def encode(edge, nc, nf):
    edge, nc, nf = _code(edge, nc, nf)
    return edge << 12 | nc << 7 | nf


def rebuild(nc, edge, nf, ts, th, tau):
    """Interval in seconds from a code.

    Ts and Tf are the first-edge-timed periods (tau = Ts - Tf) and Th is the
    slow DCO's high time.
    """
    edge, nc, nf = _code(edge, nc, nf)
    ts = _positive(ts, "Ts")
    th = _positive(th, "Th")
    tau = _positive(tau, "tau")
    return (nc - 1) * ts + edge * th + (nf - 0.5) * tau


def code_error_lsb(t_in, nc, edge, nf, ts, th, tau):
    t_in = _finite(t_in, "input interval")
    return (rebuild(nc, edge, nf, ts, th, tau) - t_in) / _positive(tau, "tau")


def worst(errors):
    """The error of largest magnitude, sign kept."""
    values = [_finite(error, "error") for error in errors]
    if not values:
        raise ValueError("no errors given")
    return max(values, key=abs)


def to_fixed(x):
    x = _finite(x, "ratio")
    if not 0 <= x <= RATIO_MAX:
        raise ValueError(f"ratio {x} is outside 0 to {RATIO_MAX}")
    return math.floor(x * 2**FRACTION_BITS + 0.5)


def from_fixed(n):
    return _integer(n, "ratio word", 0, RATIO_WORD_MAX) / 2**FRACTION_BITS


def rebuild_lsb(nc, edge, nf, r_word, h_word):
    """Interval in LSB as the baseband rebuilds it, with R = Ts/tau and H = Th/tau."""
    edge, nc, nf = _code(edge, nc, nf)
    return (nc - 1) * from_fixed(r_word) + edge * from_fixed(h_word) + nf - 0.5
