"""INL and DNL of the model after trim, at 27 C and at both temperature ends with the 27 C words."""

import numpy as np
from blocks import parameters, rebuilt_lsb, settled, thresholds, trimmed
from runs import conditions, show

from hestoa import model
from hestoa.linearity import dnl_rms, inl_rms

SPAN = (0.5e-9, 300e-9)
# inputs at most tau/7 apart
PER_LSB = 7.3


def transfer_curve(found, r_word, h_word):
    """Inputs over the span, evenly spaced, and the rebuilt value of each in LSB."""
    _, _, tau = settled(found)
    inputs = np.arange(*SPAN, tau / PER_LSB)
    return inputs, rebuilt_lsb(model.convert_all(found, inputs), r_word, h_word)


def linearity(found, r_word, h_word):
    inputs, values = transfer_curve(found, r_word, h_word)
    return inl_rms(inputs, values), dnl_rms(inputs, values)


def main():
    lags = thresholds()
    for name, value in lags.items():
        show(f"deck_{name}", value)
    rising, falling = lags["rising_lag_ps"], lags["falling_lag_ps"]

    result = trimmed(rising, falling)
    for ctl_s, ctl_f, tau in result.search.evaluations:
        if tau is None:
            show(f"search_s{ctl_s}_f{ctl_f}_no_estimate", 1)
        else:
            show(f"search_s{ctl_s}_f{ctl_f}_tau_ps", tau * 1e12)
    show("ctl_s", result.search.ctl_s)
    show("ctl_f", result.search.ctl_f)
    show("search_at_end", int(result.search.at_end))
    show("ratio_word", result.r_word)
    show("edge_word", result.h_word)
    ts, th, tau = settled(result.parameters)
    show("ts_ns", ts * 1e9)
    show("th_ns", th * 1e9)
    show("tau_ps", tau * 1e12)

    inl, dnl = linearity(result.parameters, result.r_word, result.h_word)
    show("inl_rms_lsb", inl)
    show("dnl_rms_lsb", dnl)

    # the thresholds of 27 C serve both ends, where the bench does not bisect them again
    worst = 0.0
    for temp in (-40, 125):
        found, _ = parameters(result.search.ctl_s, result.search.ctl_f, rising, falling,
                              moved=conditions(temp=temp), tag=f"_{temp}c".replace("-", "m"))
        inl, _ = linearity(found, result.r_word, result.h_word)
        show(f"inl_{temp}c_rms_lsb".replace("-", "m"), inl)
        worst = max(worst, inl)
    show("inl_temp_rms_lsb", worst)


if __name__ == "__main__":
    main()
