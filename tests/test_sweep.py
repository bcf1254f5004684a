import importlib.util
import pathlib

import pytest

PATH = pathlib.Path(__file__).resolve().parent.parent / "scripts" / "sweep.py"
SPEC = importlib.util.spec_from_file_location("sweep", PATH)
sweep = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(sweep)

LINE = ("detector tt fall=1.0 lag_ps=-5.0: lag_pins_ps=3.5, edge=1, nc=2, nf=1, done=1, overflow=0, "
        "error_lsb=0.49102, cnc_width_ns=6.3211")


def test_parse_reads_every_figure():
    figures = sweep.parse(LINE)
    assert figures["lag_pins_ps"] == 3.5
    assert figures["error_lsb"] == pytest.approx(0.49102)
    assert figures["nc"] == 2
    assert len(figures) == 8


@pytest.mark.parametrize("line", [
    "",
    "skew tt: skew_ps=1.0",
    "detector tt lag_ps=5.0: the measure run_end found nothing",
    "detector tt lag_ps=5.0: edge=0, nc=three",
    "detector tt lag_ps=5.0 edge=0",
])
def test_parse_rejects_garbled_lines(line):
    with pytest.raises(ValueError):
        sweep.parse(line)


def test_first_edge_decision_is_the_edge_bit():
    assert sweep.stepped_high("rising_first", {"edge": 0, "nf": 16})
    assert not sweep.stepped_high("falling_first", {"edge": 1, "nf": 1})


def test_later_edge_decision_from_the_fine_count():
    # rising: the first decision is high, so a high at the stepped edge runs on to NF 4
    assert sweep.stepped_high("rising_later", {"edge": 0, "nf": 4})
    assert not sweep.stepped_high("rising_later", {"edge": 0, "nf": 3})
    # falling: the first decision is low, so a high at the stepped edge ends at NF 3
    assert sweep.stepped_high("falling_later", {"edge": 1, "nf": 3})
    assert not sweep.stepped_high("falling_later", {"edge": 1, "nf": 4})


def test_crossing_midway_and_in_any_order():
    points = [(4.0, True), (-6.0, False), (-2.0, False), (2.0, True)]
    assert sweep.crossings(points) == [0.0]
    assert sweep.crossings(reversed(points)) == [0.0]


def test_crossings_of_a_decision_that_goes_back_and_forth():
    points = [(-3.0, False), (-1.0, True), (1.0, False), (3.0, True)]
    assert sweep.crossings(points) == [-2.0, 0.0, 2.0]
    assert sweep.crossings([(-1.0, True), (1.0, True)]) == []


def test_worst_keeps_the_sign_in_both_orders():
    assert sweep.worst([0.2, -0.7, 0.5]) == -0.7
    assert sweep.worst([0.5, -0.7, 0.2]) == -0.7
    assert sweep.worst([0.9, -0.1]) == 0.9


def test_brackets_around_each_change():
    rows = [{"case": "rising_first", "lag_set_ps": lag, "lag_pins_ps": lag + 0.4, "edge": int(lag < 3), "nf": 1}
            for lag in (-5, 0, 5, 10, 400, -400)]
    rows.append({"case": "falling_first", "lag_set_ps": 0, "lag_pins_ps": 9.0, "edge": 0, "nf": 1})
    assert sweep.brackets("rising_first", rows) == [(0, 5)]
    assert sweep.brackets("rising_first", rows[::-1]) == [(0, 5)]
    assert sweep.brackets("falling_first", rows) == []
