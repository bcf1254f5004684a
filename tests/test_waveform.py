import numpy as np
import pytest

from hestoa.waveform import (
    crossings,
    duty,
    first_edge,
    first_edge_periods,
    high_time,
    read_wrdata,
)

VDD = 1.8
LEVEL = 0.9
RAMP = 50e-12

# a glitch before enable at 1.0 ns, then a ring with a long first period and unequal high times
ENABLE = 1.0e-9
RISES = [0.4e-9, 2.2e-9, 14.25e-9, 26.25e-9, 38.25e-9]
FALLS = [0.6e-9, 7.9e-9, 20.05e-9, 31.95e-9]


def square_wave():
    edges = sorted([(time, 0.0, VDD) for time in RISES] + [(time, VDD, 0.0) for time in FALLS])
    corner_t = [0.0]
    corner_v = [0.0]
    for time, before, after in edges:
        corner_t += [time - RAMP / 2, time + RAMP / 2]
        corner_v += [before, after]
    t = np.linspace(0.0, 40e-9, 13001)
    return t, np.interp(t, corner_t, corner_v)


def test_crossings_hand_values():
    t = [0.0, 1.0, 2.0, 3.0]
    v = [0.0, 1.8, 1.8, 0.0]
    assert crossings(t, v, 0.45, "rise") == pytest.approx([0.25])
    assert crossings(t, v, 0.45, "fall") == pytest.approx([2.75])


def test_crossings_square_wave():
    t, v = square_wave()
    assert crossings(t, v, LEVEL, "rise") == pytest.approx(RISES, abs=1e-15)
    assert crossings(t, v, LEVEL, "fall") == pytest.approx(FALLS, abs=1e-15)


def test_first_edge_skips_edges_before_enable():
    t, v = square_wave()
    assert first_edge(t, v, LEVEL, ENABLE) == pytest.approx(2.2e-9, abs=1e-15)


def test_first_edge_periods_are_not_settled_periods():
    t, v = square_wave()
    periods = first_edge_periods(t, v, LEVEL, ENABLE, 3)
    assert periods == pytest.approx([12.05e-9, 12.0e-9, 12.0e-9], abs=1e-15)


def test_high_time_and_duty():
    t, v = square_wave()
    assert high_time(t, v, LEVEL, ENABLE) == pytest.approx(5.7e-9, abs=1e-15)
    assert high_time(t, v, LEVEL, ENABLE, which=2) == pytest.approx(5.8e-9, abs=1e-15)
    assert duty(t, v, LEVEL, ENABLE) == pytest.approx(5.7 / 12.05, rel=1e-9)
    assert duty(t, v, LEVEL, ENABLE, which=2) == pytest.approx(5.8 / 12.0, rel=1e-9)


def test_too_few_edges():
    t, v = square_wave()
    with pytest.raises(ValueError):
        first_edge(t, v, LEVEL, 39e-9)
    with pytest.raises(ValueError):
        first_edge_periods(t, v, LEVEL, ENABLE, 4)
    with pytest.raises(ValueError):
        high_time(t, v, LEVEL, ENABLE, which=4)
    with pytest.raises(ValueError):
        first_edge(t, np.zeros_like(t), LEVEL, 0.0)


@pytest.mark.parametrize(
    "t, v",
    [
        ([], []),
        ([0.0, 1.0, 2.0], [0.0, 1.8]),
        ([0.0, 1.0, 2.0], [0.0, np.nan, 1.8]),
        ([0.0, np.nan, 2.0], [0.0, 1.8, 1.8]),
        ([0.0, 2.0, 1.0], [0.0, 1.8, 0.0]),
        ([0.0, 1.0, 1.0], [0.0, 1.8, 0.0]),
    ],
)
def test_malformed_signal(t, v):
    with pytest.raises(ValueError):
        crossings(t, v, LEVEL, "rise")
    with pytest.raises(ValueError):
        first_edge(t, v, LEVEL, 0.0)


def test_bad_arguments():
    t, v = square_wave()
    with pytest.raises(ValueError):
        crossings(t, v, LEVEL, "up")
    with pytest.raises(ValueError):
        crossings(t, v, np.nan, "rise")
    with pytest.raises(ValueError):
        first_edge(t, v, LEVEL, None)
    with pytest.raises(ValueError):
        first_edge_periods(t, v, LEVEL, ENABLE, 0)
    with pytest.raises(ValueError):
        high_time(t, v, LEVEL, ENABLE, which=1.5)


def write_table(path, columns):
    rows = np.column_stack(columns)
    path.write_text("".join(" ".join(f" {value:.8e}" for value in row) + " \n" for row in rows))


def test_read_wrdata_both_layouts(tmp_path):
    t = np.array([0.0, 1e-12, 2e-12, 5e-12])
    a = np.array([0.0, 0.5, 1.8, 1.8])
    b = np.array([1.8, 1.2, 0.1, 0.0])

    write_table(tmp_path / "pairs.txt", [t, a, t, b])
    write_table(tmp_path / "single.txt", [t, a, b])
    for name in ("pairs.txt", "single.txt"):
        signals = read_wrdata(tmp_path / name, ["v(oscs)", "v(oscf)"])
        assert list(signals) == ["v(oscs)", "v(oscf)"]
        assert signals["v(oscs)"][0] == pytest.approx(t)
        assert signals["v(oscs)"][1] == pytest.approx(a)
        assert signals["v(oscf)"][1] == pytest.approx(b)


@pytest.mark.parametrize(
    "text",
    [
        "",
        "\n\n",
        " 0.0 1.0 0.0 2.0 3.0\n 1e-12 1.0 1e-12 2.0 3.0\n",
        " 0.0 1.0 2.0\n 1e-12 1.0\n",
        " 0.0 1.0 2.0\n 1e-12 x 2.0\n",
        " time v(oscs) v(oscf)\n 0.0 1.0 2.0\n",
        " 0.0 1.0 2.0\n 1e-12 nan 2.0\n",
        " 0.0 1.0 2.0\n 2e-12 1.0 2.0\n 1e-12 1.0 2.0\n",
        " 0.0 1.0 0.0 2.0\n 1e-12 1.0 1e-12 2.0\n 2e-12 1.0 1e-12 2.0\n",
    ],
)
def test_read_wrdata_rejects_garbled(tmp_path, text):
    path = tmp_path / "garbled.txt"
    path.write_text(text)
    with pytest.raises(ValueError):
        read_wrdata(path, ["v(oscs)", "v(oscf)"])


def test_read_wrdata_missing(tmp_path):
    with pytest.raises(FileNotFoundError):
        read_wrdata(tmp_path / "absent.txt", ["v(oscs)"])
    (tmp_path / "one.txt").write_text(" 0.0 1.0\n")
    with pytest.raises(ValueError):
        read_wrdata(tmp_path / "one.txt", [])


def test_read_wrdata_drops_a_repeated_end_time_only(tmp_path):
    # ngspice can write the run's end time twice; the repeat is dropped
    path = tmp_path / "end.txt"
    path.write_text(" 0.0 1.0 2.0\n 1e-12 1.0 2.0\n 2e-12 1.5 2.0\n 2e-12 1.5000001 2.0\n")
    signals = read_wrdata(path, ["v(oscs)", "v(oscf)"])
    assert signals["v(oscs)"][0] == pytest.approx([0.0, 1e-12, 2e-12])
    assert signals["v(oscs)"][1][-1] == pytest.approx(1.5)
    # a repeat anywhere else is still refused
    path.write_text(" 0.0 1.0 2.0\n 1e-12 1.0 2.0\n 1e-12 1.5 2.0\n 2e-12 1.5 2.0\n")
    with pytest.raises(ValueError):
        read_wrdata(path, ["v(oscs)", "v(oscf)"])
