"""Trim procedure on model codes, the trimmed LSB on transistors, then the DCO pair at the supply and temperature ends."""

from blocks import settled, thresholds, trimmed
from runs import convert, pair, show

from hestoa import conversion, trim

ENDS = [(1.62, -40), (1.62, 125), (1.98, -40), (1.98, 125)]
# tester intervals converted on transistors at the chosen code
INTERVALS = 8
SEED = 1


def main():
    lags = thresholds()
    result = trimmed(lags["rising_lag_ps"], lags["falling_lag_ps"])
    for ctl_s, ctl_f, tau in result.search.evaluations:
        if tau is None:
            show(f"search_s{ctl_s}_f{ctl_f}_no_estimate", 1)
        else:
            show(f"search_s{ctl_s}_f{ctl_f}_tau_ps", tau * 1e12)
    chosen = result.search
    show("ctl_s", chosen.ctl_s)
    show("ctl_f", chosen.ctl_f)
    show("evaluations", len(chosen.evaluations))
    show("search_at_end", int(chosen.at_end))
    show("ratio_word", result.r_word)
    show("edge_word", result.h_word)

    # the trimmed LSB from the periods of the conversions' own run; the model's
    # periods only size the room for each conversion
    ts, th, tau = settled(result.parameters)
    tf = ts - tau
    intervals = trim.dithered_intervals(INTERVALS, *trim.TAU_SPAN, SEED)
    found = convert("tester", intervals, chosen.ctl_s, chosen.ctl_f, ts, tf, th)
    measured = conversion.reference(found)
    show("lsb_ps", measured.tau * 1e12)
    estimate = trim.estimate_tau([one.interval for one in found],
                                 [(one.edge, one.nc, one.nf, one.overflow) for one in found])
    if estimate is not None:
        show("lsb_estimate_ps", estimate * 1e12)
    show("lsb_model_ps", chosen.tau * 1e12)

    taus, slows = [], []
    for vdd, temp in ENDS:
        ts, tf, _ = pair(chosen.ctl_s, chosen.ctl_f, vdd, temp, tag=f"_{vdd}_{temp}".replace("-", "m"))
        show(f"lsb_{vdd}v_{temp}c_ps".replace("-", "m").replace(".", "p"), (ts - tf) * 1e12)
        taus.append(ts - tf)
        slows.append(ts)
    show("lsb_min_ps", min(taus) * 1e12)
    show("lsb_max_ps", max(taus) * 1e12)
    show("ts_min_ns", min(slows) * 1e9)
    show("range_min_ns", 31 * min(slows) * 1e9)


if __name__ == "__main__":
    main()
