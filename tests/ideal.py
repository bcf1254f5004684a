"""An ideal converter for the tests: the rebuild equation's own quantiser, and model parameters of ideal rings."""

import math

from hestoa import model

STILL = model.Shift((0.0, 1e-9), (0.0, 0.0))


def quantise(interval, ts, th, tau):
    nc = math.floor(interval / ts) + 1
    phase = interval - (nc - 1) * ts
    edge = 0 if phase < th else 1
    nf = math.floor((phase - edge * th) / tau) + 1
    return edge, nc, nf


def parameters(ts, tau, th, slow_startup=1.9e-9, fast_startup=1.9e-9, kick=None, jitter=0.0):
    """Rings at their settled periods from the first edge, with no kick and ideal thresholds."""
    return model.Parameters(
        slow=model.Ring(slow_startup, (ts,), (th,)),
        fast=model.Ring(fast_startup, (ts - tau,), ((ts - tau) / 2,)),
        kick=kick or model.Kick(STILL, STILL), rising=0.0, falling=0.0, jitter=jitter)
