"""Code error at Ts and 2Ts, and 0.1 ns either side of each."""

from figures import errors, report
from runs import convert, pair, show

CTL_S, CTL_F = 13, 2


def main():
    # the intervals follow Ts timed from the slow dco's first edge; the codes
    # are rebuilt from periods of their own run, since d_cosim loses its
    # state across an ngspice reset
    ts, tf, th = pair(CTL_S, CTL_F)
    show("ts_first_ns", ts * 1e9)
    intervals = [ts - 0.1e-9, ts, ts + 0.1e-9, 2 * ts - 0.1e-9, 2 * ts, 2 * ts + 0.1e-9]
    found = convert("conversions", intervals, CTL_S, CTL_F, ts, tf, th)
    errors(found, report(found), len(intervals))


if __name__ == "__main__":
    main()
