"""The trim search on model codes of one DCO pair sample, from the periods that its pair run printed.

The pair run gives each ring's period at its default code and at both ends
of its code range, and the period at any other code is interpolated between
them. The rings start together in that run, so the model has their startup
mismatch but no start-up kick, and ideal thresholds.
"""

import os
import pathlib

import numpy as np
from runs import DEFAULT_CODES, printed

from hestoa import model, trim

NAMES = ("ts_ns", "tf_ns", "th_ns", "mismatch_ps", "ts_high_ns", "tf_high_ns", "ts_low_ns", "tf_low_ns")
STARTUP = 2e-9
WINDOW = (350e-12, 430e-12)


def pair_model(figures, default, ctl_s, ctl_f):
    slow_codes, fast_codes = (0, default[0], 15), (0, default[1], 15)
    ts = np.interp(ctl_s, slow_codes, [figures["ts_low_ns"], figures["ts_ns"], figures["ts_high_ns"]]) * 1e-9
    tf = np.interp(ctl_f, fast_codes, [figures["tf_high_ns"], figures["tf_ns"], figures["tf_low_ns"]]) * 1e-9
    th = figures["th_ns"] * 1e-9 * ts / (figures["ts_ns"] * 1e-9)
    still = model.Shift((0.0, 1e-9), (0.0, 0.0))
    return model.Parameters(model.Ring(STARTUP, (ts,), (th,)),
                            model.Ring(STARTUP + figures["mismatch_ps"] * 1e-12, (tf,), (tf / 2,)),
                            model.Kick(still, still), 0.0, 0.0, 0.0)


def main():
    text = (pathlib.Path(os.environ["SIGNOFF_DIR"]) / "run.log").read_text(errors="replace")
    figures = {name: printed(text, name) for name in NAMES}
    default = DEFAULT_CODES

    def evaluate(ctl_s, ctl_f):
        intervals = trim.tau_intervals()
        return trim.estimate_tau(intervals, model.convert_all(pair_model(figures, default, ctl_s, ctl_f), intervals))

    chosen = trim.pick_ctl(evaluate, ctl_s=default[0])
    found = pair_model(figures, default, chosen.ctl_s, chosen.ctl_f)
    tau = found.slow.periods[0] - found.fast.periods[0]
    print(f"search_ctl_s = {chosen.ctl_s}")
    print(f"search_ctl_f = {chosen.ctl_f}")
    print(f"search_at_end = {int(chosen.at_end)}")
    print(f"search_lsb_ps = {tau * 1e12:.6g}")
    print(f"search_in_window = {int(WINDOW[0] <= tau <= WINDOW[1])}")


if __name__ == "__main__":
    main()
