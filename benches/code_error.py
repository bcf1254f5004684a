"""Code error at Ts and 2Ts, and 0.1 ns either side of each."""

import argparse

from figures import errors, report
from runs import DEFAULT_CODES, convert, pair, show

CTL_S, CTL_F = DEFAULT_CODES


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--near-ps", type=float,
                        help="convert only Ts less and more this many ps, for the mismatch samples")
    arguments = parser.parse_args()

    # the intervals follow Ts timed from the slow dco's first edge; the codes
    # are rebuilt from periods of their own run, since d_cosim loses its
    # state across an ngspice reset
    ts, tf, th = pair(CTL_S, CTL_F)
    show("ts_first_ns", ts * 1e9)
    spread, reference = 0.0, []
    if arguments.near_ps is None:
        intervals = [ts - 0.1e-9, ts, ts + 0.1e-9, 2 * ts - 0.1e-9, 2 * ts, 2 * ts + 0.1e-9]
        # the decisions lie tens of ps off the ideal quantiser, which can put
        # a conversion at a whole Ts past the slow edge, with a fine step of
        # nearly Ts/tau (at ss_cold a conversion of Ts was still running at
        # the next ARM with the room of the ideal quantiser)
        spread = 0.2e-9
    else:
        # the rings of a mismatch sample start up to about 0.2 ns apart, which
        # can move an interval just past Ts to the far end of the fine step,
        # so each gets room for that, and a last interval short of Th gives a
        # long fine step to measure the periods on
        intervals = [ts - arguments.near_ps * 1e-12, ts + arguments.near_ps * 1e-12]
        spread, reference = 0.2e-9, [th - 0.5e-9]
    found = convert("conversions", intervals + reference, CTL_S, CTL_F, ts, tf, th, spread=spread)
    periods = report(found)

    # a mismatch sample must draw the same devices in both runs, or the
    # intervals miss the crossing that they aim at
    show("ts_shift_ps", (periods.ts - ts) * 1e12)
    errors(found, periods, len(intervals))


if __name__ == "__main__":
    main()
