"""Single-shot spread of the model at 250 ns, with the period jitter estimated from .noise."""

import sys

import numpy as np
from blocks import jitter, parameters, settled, thresholds
from runs import DEFAULT_CODES, show

from hestoa import model

INTERVAL = 250e-9
CONVERSIONS = 200
SEED = 11


def main():
    lags = thresholds()
    found, _ = parameters(*DEFAULT_CODES, lags["rising_lag_ps"], lags["falling_lag_ps"])
    ts, th, tau = settled(found)
    show("ts_ns", ts * 1e9)
    show("tau_ps", tau * 1e12)
    sigma = jitter(ts)
    show("period_jitter_ps", sigma * 1e12)
    show("jitter_250ns_ps", sigma * np.sqrt(INTERVAL / ts) * 1e12)

    # rebuilt with the model's settled periods
    codes = model.convert_all(found._replace(jitter=sigma), [INTERVAL] * CONVERSIONS, seed=SEED)
    overflowed = sum(code.overflow for code in codes)
    show("overflowed", overflowed)

    # an overflowed conversion has no rebuilt value, so the spread is left
    # unprinted and its row fails as not measured
    if overflowed:
        print(f"{overflowed} of {CONVERSIONS} conversions of 250 ns overflowed, no spread", file=sys.stderr)
        return
    values = np.array([(code.nc - 1) * ts / tau + code.edge * th / tau + code.nf - 0.5 for code in codes])
    show("codes_seen", len(set(codes)))
    show("mean_error_lsb", np.mean(values) - INTERVAL / tau)
    show("spread_rms_lsb", np.std(values - values[0]))


if __name__ == "__main__":
    main()
