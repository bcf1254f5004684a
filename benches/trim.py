"""Trim procedure on transistors, then the DCO pair at the supply and temperature ends."""

from runs import DEFAULT_CODES, convert, pair, show

from hestoa import conversion, trim

ENDS = [(1.62, -40), (1.62, 125), (1.98, -40), (1.98, 125)]
INTERVALS = 8
SEED = 1


def main():
    periods = {}

    def evaluate(ctl_s, ctl_f):
        periods[ctl_s, ctl_f] = pair(ctl_s, ctl_f)
        ts, tf, _ = periods[ctl_s, ctl_f]
        return ts - tf

    chosen = trim.pick_ctl(evaluate, ctl_s=DEFAULT_CODES[0])
    for ctl_s, ctl_f, tau in chosen.evaluations:
        show(f"search_s{ctl_s}_f{ctl_f}_tau_ps", tau * 1e12)
    show("ctl_s", chosen.ctl_s)
    show("ctl_f", chosen.ctl_f)
    show("evaluations", len(chosen.evaluations))

    ts, tf, th = periods[chosen.ctl_s, chosen.ctl_f]
    intervals = trim.dithered_intervals(INTERVALS, 0.5e-9, 2 * ts, SEED)
    found = convert("tester", intervals, chosen.ctl_s, chosen.ctl_f, ts, tf, th)
    estimate = trim.fit([one.interval for one in found], [(one.edge, one.nc, one.nf) for one in found])
    measured = conversion.reference(found)
    r_word, h_word = trim.ratio_words(estimate.ts, estimate.th, estimate.tau)
    show("lsb_ps", measured.tau * 1e12)
    show("lsb_fit_ps", estimate.tau * 1e12)
    show("ts_fit_ns", estimate.ts * 1e9)
    show("th_fit_ns", estimate.th * 1e9)
    show("ratio_word", r_word)
    show("edge_word", h_word)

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
