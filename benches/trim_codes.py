"""The whole trim search on transistor codes: each evaluation converts the tester intervals at its code."""

from runs import DEFAULT_CODES, convert, pair, show

from hestoa import conversion, trim

# a fine step of more than 127 periods would need room for overflowing
# conversions; the tester reads such codes as overflowed
SHORTEST_TAU = 150e-12


def main():
    found = {}

    def evaluate(ctl_s, ctl_f):
        ts, tf, th = pair(ctl_s, ctl_f)
        show(f"pair_s{ctl_s}_f{ctl_f}_tau_ps", (ts - tf) * 1e12)
        if ts - tf < SHORTEST_TAU:
            show(f"search_s{ctl_s}_f{ctl_f}_no_estimate", 1)
            return None
        intervals = trim.tau_intervals()
        found[ctl_s, ctl_f] = convert(f"tester_{ctl_s}_{ctl_f}", intervals, ctl_s, ctl_f, ts, tf, th)
        estimate = trim.estimate_tau([one.interval for one in found[ctl_s, ctl_f]],
                                     [(one.edge, one.nc, one.nf, one.overflow) for one in found[ctl_s, ctl_f]])
        if estimate is None:
            show(f"search_s{ctl_s}_f{ctl_f}_no_estimate", 1)
        else:
            show(f"search_s{ctl_s}_f{ctl_f}_tau_ps", estimate * 1e12)
        return estimate

    chosen = trim.pick_ctl(evaluate, ctl_s=DEFAULT_CODES[0])
    show("ctl_s", chosen.ctl_s)
    show("ctl_f", chosen.ctl_f)
    show("evaluations", len(chosen.evaluations))
    show("search_at_end", int(chosen.at_end))
    show("lsb_estimate_ps", chosen.tau * 1e12)
    show("lsb_ps", conversion.reference(found[chosen.ctl_s, chosen.ctl_f]).tau * 1e12)


if __name__ == "__main__":
    main()
