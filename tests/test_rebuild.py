import math

import pytest

from hestoa.rebuild import (
    code_error_lsb,
    decode,
    encode,
    from_fixed,
    rebuild,
    rebuild_lsb,
    to_fixed,
    worst,
)

TS = 12.0e-9
TH = 5.9e-9
TAU = 0.39e-9


def test_decode_layout():
    assert decode(0b1_01101_0000111) == (1, 13, 7)
    assert decode(0b0_00001_1000000) == (0, 1, 64)
    assert decode(0) == (0, 0, 0)
    assert decode(8191) == (1, 31, 127)
    assert encode(1, 13, 7) == 5767
    assert encode(0, 31, 1) == 3969


@pytest.mark.parametrize("word", [-1, 8192, 1.5, None, "5767"])
def test_decode_rejects(word):
    with pytest.raises(ValueError):
        decode(word)


@pytest.mark.parametrize("code", [(2, 1, 1), (0, 32, 1), (0, 1, 128), (-1, 1, 1), (0, 1.0, 1)])
def test_encode_rejects(code):
    with pytest.raises(ValueError):
        encode(*code)


@pytest.mark.parametrize(
    "nc, edge, nf, interval",
    [
        (0, 1, 3, -5.125e-9),
        (1, 0, 1, 0.195e-9),
        (5, 0, 20, 55.605e-9),
        (13, 1, 7, 152.435e-9),
    ],
)
def test_rebuild_hand_values(nc, edge, nf, interval):
    assert rebuild(nc, edge, nf, TS, TH, TAU) == pytest.approx(interval, abs=1e-15)


def test_code_error_sign():
    assert code_error_lsb(152.0e-9, 13, 1, 7, TS, TH, TAU) == pytest.approx(0.435 / 0.39)
    assert code_error_lsb(153.0e-9, 13, 1, 7, TS, TH, TAU) == pytest.approx(-0.565 / 0.39)


@pytest.mark.parametrize(
    "periods",
    [(0.0, TH, TAU), (TS, -TH, TAU), (TS, TH, 0.0), (TS, TH, math.nan), (TS, TH, None)],
)
def test_rebuild_rejects_periods(periods):
    with pytest.raises(ValueError):
        rebuild(13, 1, 7, *periods)


def test_worst_keeps_sign_in_either_order():
    assert worst([0.3, -0.8]) == -0.8
    assert worst([-0.8, 0.3]) == -0.8
    assert worst([0.8, -0.3]) == 0.8
    assert worst([-0.3, 0.8]) == 0.8
    assert worst([0.1, -0.4, 0.6, -0.2]) == 0.6


@pytest.mark.parametrize("errors", [[], [0.1, math.nan], [0.1, None]])
def test_worst_rejects(errors):
    with pytest.raises(ValueError):
        worst(errors)


def test_fixed_point():
    assert to_fixed(1.0) == 1024
    assert to_fixed(30.75) == 31488
    assert to_fixed(1 + 0.4 / 1024) == 1024
    assert to_fixed(1 + 0.6 / 1024) == 1025
    assert to_fixed(0.0) == 0
    assert to_fixed(64 - 2**-10) == 65535
    assert from_fixed(31488) == 30.75
    assert from_fixed(65535) == 64 - 2**-10


@pytest.mark.parametrize("ratio", [64.0, -1e-6, math.nan, math.inf, None])
def test_to_fixed_rejects(ratio):
    with pytest.raises(ValueError):
        to_fixed(ratio)


@pytest.mark.parametrize("word", [-1, 65536, 2.0])
def test_from_fixed_rejects(word):
    with pytest.raises(ValueError):
        from_fixed(word)


def test_rebuild_lsb_hand_values():
    r_word = to_fixed(30.75)
    h_word = to_fixed(15.125)
    assert rebuild_lsb(13, 1, 7, r_word, h_word) == pytest.approx(390.625)
    assert rebuild_lsb(0, 1, 3, r_word, h_word) == pytest.approx(-13.125)
    assert rebuild_lsb(1, 0, 1, r_word, h_word) == pytest.approx(0.5)
