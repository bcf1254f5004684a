"""Linearity of a transfer curve sampled at evenly spaced inputs.

Each output value's input bin is the run of inputs that give it. INL is taken
at the centre of each bin, so quantisation (0.29 LSB rms for an ideal
converter) is not part of it, and the bins at either end of the span, which
the span cuts, are left out.
"""

import numpy as np


def _bins(inputs, values):
    inputs = np.asarray(inputs, dtype=float)
    values = np.asarray(values, dtype=float)
    if inputs.ndim != 1 or inputs.shape != values.shape or inputs.size < 3:
        raise ValueError(f"inputs and values must be 1-D and alike, got {inputs.shape} and {values.shape}")
    if not (np.all(np.isfinite(inputs)) and np.all(np.isfinite(values))):
        raise ValueError("inputs or values hold NaN or infinity")
    steps = np.diff(inputs)
    if np.any(steps <= 0) or np.ptp(steps) > 0.01 * np.mean(steps):
        raise ValueError("inputs must be evenly spaced and ascending")
    starts = np.flatnonzero(np.concatenate(([True], values[1:] != values[:-1])))
    ends = np.concatenate((starts[1:], [values.size]))
    if starts.size < 4:
        raise ValueError(f"{starts.size} output values in the span, at least 4 needed")
    starts, ends = starts[1:-1], ends[1:-1]
    centres = np.array([np.mean(inputs[begin:end]) for begin, end in zip(starts, ends)])
    return centres, values[starts], ends - starts


def inl(inputs, values):
    """Each inner bin's centre, its value against the best straight line through the bin
    centres, and its width in inputs."""
    centres, levels, widths = _bins(inputs, values)
    slope, offset = np.polyfit(centres, levels, 1, w=np.sqrt(widths))
    return centres, levels - (offset + slope * centres), widths


def inl_rms(inputs, values):
    """Rms over the inputs of each value against the best straight line through the bin centres."""
    _, residual, widths = inl(inputs, values)
    return float(np.sqrt(np.sum(widths * residual**2) / np.sum(widths)))


def dnl_rms(inputs, values):
    """Rms over the output values of each bin's width against the mean width, minus one."""
    _, _, widths = _bins(inputs, values)
    return float(np.sqrt(np.mean((widths / np.mean(widths) - 1) ** 2)))
