"""Single-shot spread of the model at 250 ns, with the period jitter and wander estimated from .noise."""

import math
import sys

import numpy as np
from blocks import parameters, settled, stage_noise, thresholds
from runs import DEFAULT_CODES, show

from hestoa import model

INTERVAL = 250e-9
CONVERSIONS = 200
SEED = 11
DITHER_SEED = 12


def main():
    lags = thresholds()
    found, _ = parameters(*DEFAULT_CODES, lags["rising_lag_ps"], lags["falling_lag_ps"])
    ts, th, tau = settled(found)
    show("ts_ns", ts * 1e9)
    show("tau_ps", tau * 1e12)
    noise = stage_noise(ts)
    show("period_jitter_ps", noise.jitter * 1e12)
    show("jitter_250ns_ps", noise.jitter * np.sqrt(INTERVAL / ts) * 1e12)

    def rebuilt(codes):
        return np.array([(code.nc - 1) * ts / tau + code.edge * th / tau + code.nf - 0.5 for code in codes])

    # the fast edge that ends the fine count meets slow edge NC - 1 + NF, so
    # the walks add over that many slow periods and NF fast ones
    quiet = model.convert(found, INTERVAL)
    slow_periods = quiet.nc - 1 + quiet.nf
    show("timing_sigma_250ns_lsb", noise.jitter * math.sqrt(slow_periods + quiet.nf) / tau)

    # The shared lines' noise cancels only while both rings run, so it counts
    # up to about the inverse of the interval, beyond the wander band. Their
    # drift over the interval sets the common part where it is the larger.
    show("shared_window_250ns_lsb", noise.window / tau)
    wander = noise.wander._replace(common=max(noise.wander.common, noise.window / INTERVAL))

    # a common offset moves the code by its share of the interval, an offset
    # of one ring by its share of that ring's time to the deciding edge
    show("wander_band_common_ppm", noise.wander.common * 1e6)
    show("wander_common_ppm", wander.common * 1e6)
    show("wander_apart_ppm", wander.apart * 1e6)
    common = wander.common * INTERVAL
    apart = wander.apart * math.hypot(slow_periods * ts, quiet.nf * (ts - tau))
    show("wander_250ns_lsb", math.hypot(common, apart) / tau)

    # rebuilt with the model's settled periods
    noisy = found._replace(jitter=noise.jitter, wander=wander)
    codes = model.convert_all(noisy, [INTERVAL] * CONVERSIONS, seed=SEED)
    overflowed = sum(code.overflow for code in codes)
    show("overflowed", overflowed)

    # an overflowed conversion has no rebuilt value, so the spread is left
    # unprinted and its row fails as not measured
    if overflowed:
        print(f"{overflowed} of {CONVERSIONS} conversions of 250 ns overflowed, no spread", file=sys.stderr)
        return
    values = rebuilt(codes)
    show("codes_seen", len(set(codes)))
    show("mean_error_lsb", np.mean(values) - INTERVAL / tau)
    show("spread_rms_lsb", np.std(values - values[0]))

    # inputs dithered over one LSB about 250 ns, each against its own input
    inputs = INTERVAL + np.random.default_rng(DITHER_SEED).uniform(-tau / 2, tau / 2, CONVERSIONS)
    dithered = model.convert_all(noisy, inputs, seed=SEED)
    still = model.convert_all(found, inputs)
    if any(code.overflow for code in dithered + still):
        print("a dithered conversion about 250 ns overflowed, no dithered spread", file=sys.stderr)
        return
    show("spread_dithered_rms_lsb", np.std(rebuilt(dithered) - inputs / tau))
    show("quantisation_dithered_rms_lsb", np.std(rebuilt(still) - inputs / tau))


if __name__ == "__main__":
    main()
