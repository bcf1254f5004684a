import numpy as np
import pytest

from hestoa.linearity import dnl_rms, inl, inl_rms

STEP = 1 / 8


def staircase(edges, span=(0.0, 40.0)):
    """Inputs 1/8 LSB apart and the output value of each, the values 0, 1, 2 ... changing at `edges`."""
    inputs = np.arange(*span, STEP) + STEP / 2
    return inputs, np.searchsorted(np.asarray(edges), inputs, side="right").astype(float)


def test_ideal_staircase():
    inputs, values = staircase(np.arange(1.0, 40.0))
    assert inl_rms(inputs, values) < 1e-9
    assert dnl_rms(inputs, values) < 1e-9


def test_one_wide_bin():
    # bin 20 is two LSB wide and bin 21 gone: of 37 inner bins one reads +1 and the mean moves
    edges = [edge for edge in np.arange(1.0, 40.0) if edge != 21.0]
    inputs, values = staircase(edges)
    widths = np.array([1.0] * 36 + [2.0])
    expected = np.sqrt(np.mean((widths / widths.mean() - 1) ** 2))
    assert dnl_rms(inputs, values) == pytest.approx(expected, rel=1e-9)


def test_bow_gives_its_inl():
    # every transition moved by a parabola of 2 LSB peak, which no straight line takes off
    centres = np.arange(1.0, 40.0)
    edges = centres + 2.0 * (1 - ((centres - 20.0) / 20.0) ** 2)
    inputs, values = staircase(edges, span=(0.0, 44.0))
    assert 0.4 < inl_rms(inputs, values) < 0.8
    assert inl_rms(inputs, values) > 10 * inl_rms(*staircase(centres))


def test_one_late_transition_shows_in_its_two_bins():
    # transition 20 half an LSB late: bin 19 grows to the right and bin 20 shrinks
    # from the left, so both centres move right and both values read low
    edges = [edge + (0.5 if edge == 20.0 else 0.0) for edge in np.arange(1.0, 40.0)]
    centres, residual, widths = inl(*staircase(edges))
    assert list(widths[18:20]) == [12, 4]
    assert residual[18] == pytest.approx(-0.25, abs=0.02)
    assert residual[19] == pytest.approx(-0.25, abs=0.02)
    assert centres[19] == pytest.approx(20.75)
    assert np.all(np.abs(np.delete(residual, [18, 19])) < 0.02)
    assert centres[18] == pytest.approx(19.75)


def test_gain_and_offset_are_not_inl():
    inputs, values = staircase(np.arange(1.0, 40.0))
    assert inl_rms(inputs, 1.7 * values + 3.0) < 1e-9


@pytest.mark.parametrize("bad", [
    lambda inputs, values: (inputs[:-1], values),
    lambda inputs, values: (inputs[::-1], values),
    lambda inputs, values: (np.where(inputs > 3, np.nan, inputs), values),
    lambda inputs, values: (inputs ** 2, values),
    lambda inputs, values: (inputs[:10], np.zeros(10)),
])
def test_garbled_inputs_fail(bad):
    with pytest.raises(ValueError):
        inl_rms(*bad(*staircase(np.arange(1.0, 40.0))))
