"""Model codes against transistor codes at four intervals, and the thresholds seen from the pins."""

import numpy as np
from blocks import parameters, settled, thresholds
from runs import DEFAULT_CODES, convert, show

from hestoa import model

CTL_S, CTL_F = DEFAULT_CODES


def flip(found, low, high, changed, steps=40):
    """The model's interval where `changed(code)` turns true, by bisection."""
    for _ in range(steps):
        middle = (low + high) / 2
        if changed(model.convert(found, middle)):
            high = middle
        else:
            low = middle
    return (low + high) / 2


def nearest_edge(found, interval, span, step=1e-12):
    """Distance from `interval` to the nearest interval where the model's code changes."""
    code = model.convert(found, interval)
    for count in range(1, int(span / step) + 1):
        for sign in (-1, 1):
            if model.convert(found, interval + sign * count * step) != code:
                return sign * count * step
    return span


def main():
    lags = thresholds()
    for name, value in lags.items():
        show(f"deck_{name}", value)
    found, _ = parameters(CTL_S, CTL_F, lags["rising_lag_ps"], lags["falling_lag_ps"])
    ts, th, tau = settled(found)
    show("ts_ns", ts * 1e9)
    show("th_ns", th * 1e9)
    show("tau_ps", tau * 1e12)
    for name, ring in (("slow", found.slow), ("fast", found.fast)):
        show(f"{name}_startup_ns", ring.startup * 1e9)
        show(f"{name}_early_periods", len(ring.periods) - 1)
        show(f"{name}_first_vs_settled_ps", (ring.periods[0] - ring.periods[-1]) * 1e12)
    # the kick once the bias lines have recovered, three slow periods after STOP
    for name, moved in (("rising", found.kick.rises), ("falling", found.kick.falls)):
        late = np.asarray(moved.after) > 3 * ts
        show(f"kick_{name}_ps", np.mean(np.asarray(moved.shift)[late]) * 1e12)

    # STOP-referred offsets hold the startup and the kick, which the model has
    # in its edge times, so they are compared with its prediction here
    deck_ts, deck_th = lags["ts_ns"] * 1e-9, lags["th_ns"] * 1e-9
    rising = flip(found, deck_ts - 0.5e-9, deck_ts + 0.5e-9, lambda code: code.nc == 2)
    falling = flip(found, deck_ts + deck_th - 0.5e-9, deck_ts + deck_th + 0.5e-9, lambda code: code.edge == 1)
    show("model_rising_offset_ps", (rising - deck_ts) * 1e12)
    show("model_falling_offset_ps", (falling - deck_ts - deck_th) * 1e12)
    show("rising_offset_diff_ps", (rising - deck_ts) * 1e12 - lags["rising_offset_ps"])
    show("falling_offset_diff_ps", (falling - deck_ts - deck_th) * 1e12 - lags["falling_offset_ps"])

    # one interval 50 ps past 3 Ts + Th, and one with STOP at nine tenths of a
    # slow period after an OSCS rising edge
    intervals = [3.3e-9, 3 * ts + th + 50e-12, found.slow.startup + 10.9 * ts, 251.7e-9]
    slow, fast, high = ts, ts - tau, th
    found_codes = convert("agree", intervals, CTL_S, CTL_F, slow, fast, high)

    # both codes rebuilt with the model's settled periods
    worst = 0.0
    for number, one in enumerate(found_codes, start=1):
        code = model.convert(found, one.interval)
        if one.overflow or code.overflow:
            raise SystemExit(f"the conversion of {one.interval:g} s overflowed")
        difference = (one.nc - code.nc) * ts / tau + (one.edge - code.edge) * th / tau + (one.nf - code.nf)
        show(f"interval{number}_ns", one.interval * 1e9)
        for name, value, other in zip(("edge", "nc", "nf"), (one.edge, one.nc, one.nf), code[:3]):
            show(f"interval{number}_{name}", value)
            show(f"interval{number}_{name}_model", other)
        show(f"interval{number}_diff_lsb", difference)
        show(f"interval{number}_model_edge_ps", nearest_edge(found, one.interval, tau) * 1e12)
        worst = max(worst, abs(difference))
    show("max_diff_lsb", worst)


if __name__ == "__main__":
    main()
