"""INL and DNL of the model after trim, at 27 C and at both temperature ends with the 27 C words,
and the error of the rebuilt time after a field refresh at the supply and temperature ends."""

import numpy as np
from blocks import parameters, rebuilt_lsb, settled, thresholds, trimmed
from runs import conditions, show

from hestoa import model, refresh, trim
from hestoa.linearity import dnl_rms, inl_rms

SPAN = (0.5e-9, 300e-9)
# inputs at most tau/7 apart
PER_LSB = 7.3

# count runs as in the field: B = 1024 beats after STOP at BEAT_INTERVAL, and a
# window of 2^16 system clock periods, each end with its own seeded phase
BEATS = 1024
BEAT_INTERVAL = 3.3e-9
WINDOW_BITS = 16

TEMPERATURE_ENDS = [(1.8, -40), (1.8, 125)]
SUPPLY_ENDS = [(1.62, -40), (1.62, 125), (1.98, -40), (1.98, 125)]


def transfer_curve(found, r_word, h_word):
    """Inputs over the span, evenly spaced, and the rebuilt value of each in LSB."""
    inputs, codes = curve(found)
    return inputs, rebuilt_lsb(codes, r_word, h_word)


def curve(found):
    _, _, tau = settled(found)
    inputs = np.arange(*SPAN, tau / PER_LSB)
    return inputs, model.convert_all(found, inputs)


def linearity(found, r_word, h_word):
    inputs, values = transfer_curve(found, r_word, h_word)
    return inl_rms(inputs, values), dnl_rms(inputs, values)


def count_runs(found, seed):
    """Register words of a beat run and a period run of the model."""
    beat = model.beat_run(found, BEAT_INTERVAL, BEATS)
    period = model.period_run(found, WINDOW_BITS, seed)
    return refresh.readout(refresh.BEAT, BEATS, *beat), refresh.readout(refresh.PERIOD, WINDOW_BITS, *period)


def time_error(found, inputs, codes, r_word, h_word, tau):
    """Worst error of the rebuilt time in seconds over the inputs, in the parameters' own settled tau."""
    _, _, own = settled(found)
    return float(np.max(np.abs(rebuilt_lsb(codes, r_word, h_word) * tau - inputs))) / own


def label(vdd, temp):
    return f"{vdd}v_{temp}c".replace("-", "m").replace(".", "p")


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
    show("fit_tau_ps", result.fit.tau * 1e12)

    inputs, codes = curve(result.parameters)
    values = rebuilt_lsb(codes, result.r_word, result.h_word)
    show("inl_rms_lsb", inl_rms(inputs, values))
    show("dnl_rms_lsb", dnl_rms(inputs, values))

    # the trim point: the words of the fit with the counts taken beside them
    counted = count_runs(result.parameters, seed=0)
    point = trim.trim_point(result.fit, *counted)
    show("trim_beat_ratio", point.beat_ratio)
    show("trim_beat_edge", point.beat_edge)
    show("trim_count_ts_ns", point.ts * 1e9)
    same = refresh.refresh(point, *counted)
    show("refresh_trim_point_lsb", time_error(result.parameters, inputs, codes, same.r_word, same.h_word, same.tau))

    # every end with the thresholds of 27 C and 1.8 V, which the bench does not bisect again
    worst_inl, worst_refresh, worst_stale = 0.0, 0.0, 0.0
    for seed, (vdd, temp) in enumerate(TEMPERATURE_ENDS + SUPPLY_ENDS, start=1):
        name = label(vdd, temp)
        moved = conditions(temp=temp) if vdd == 1.8 else conditions(vdd=vdd, temp=temp)
        found, _ = parameters(result.search.ctl_s, result.search.ctl_f, rising, falling, moved=moved, tag=f"_{name}")
        inputs, codes = curve(found)
        if vdd == 1.8:
            inl = inl_rms(inputs, rebuilt_lsb(codes, result.r_word, result.h_word))
            show(f"inl_{temp}c_rms_lsb".replace("-", "m"), inl)
            worst_inl = max(worst_inl, inl)

        beat_run, period_run = count_runs(found, seed)
        refreshed = refresh.refresh(point, beat_run, period_run)
        error = time_error(found, inputs, codes, refreshed.r_word, refreshed.h_word, refreshed.tau)
        stale = time_error(found, inputs, codes, result.r_word, result.h_word, result.fit.tau)
        _, _, own = settled(found)
        show(f"tau_{name}_ps", own * 1e12)
        show(f"tau_refreshed_{name}_ps", refreshed.tau * 1e12)
        counted = refresh.beat(beat_run)
        show(f"ts_drift_{name}", refresh.period(period_run) / point.ts)
        show(f"ratio_drift_{name}", counted.ratio / point.beat_ratio)
        show(f"edge_drift_{name}", counted.edge / point.beat_edge)
        show(f"refresh_{name}_lsb", error)
        show(f"stale_{name}_lsb", stale)
        if vdd != 1.8:
            worst_refresh = max(worst_refresh, error)
            worst_stale = max(worst_stale, stale)
    show("inl_temp_rms_lsb", worst_inl)
    show("refresh_error_lsb", worst_refresh)
    show("stale_error_lsb", worst_stale)


if __name__ == "__main__":
    main()
