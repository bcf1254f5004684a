"""DCO periods against the trim codes and against VTUNE, from pair runs of the extracted core.

doc/dco_period.png is made by this script (`make plots`, benches/plots.toml):
Ts against CTL_S with CTL_F at its default, Tf and tau = Ts - Tf against CTL_F
with CTL_S at its default, and Ts and Tf at the default codes against VTUNE.
"""

import os
from concurrent.futures import ThreadPoolExecutor

import numpy as np
from plotting import pyplot, save
from runs import DEFAULT_CODES, ROOT, pair, show

CODES = range(16)
# VTUNE as a share of VDDA; benches/core.inc sets 0.5
TUNES = (0.0, 0.25, 0.5, 0.75, 1.0)
DEFAULT_TUNE = 0.5
# pair runs side by side, each on one ngspice thread in its own deck
JOBS = 2
PLOT = ROOT / "doc" / "dco_period.png"


def pair_at(key):
    ctl_s, ctl_f, tune = key
    if tune == DEFAULT_TUNE:
        return pair(ctl_s, ctl_f)
    return pair(ctl_s, ctl_f, tag=f"_vt{round(tune * 100)}", vtune=tune)


def steps(values):
    """Mean, smallest and largest size of the steps between neighbouring codes, and how
    often a step goes the other way from the first."""
    diffs = np.diff(values)
    sizes = np.abs(diffs)
    return float(np.mean(sizes)), float(np.min(sizes)), float(np.max(sizes)), int(np.sum(np.sign(diffs) != np.sign(diffs[0])))


def plot(ts_by_s, tf_by_f, tau_by_f, by_tune, title):
    plt = pyplot()

    ctl_s, ctl_f = DEFAULT_CODES
    codes = np.array(CODES)
    figure = plt.figure(figsize=(9, 5.6))
    grid = figure.add_gridspec(2, 2, width_ratios=(1.35, 1), height_ratios=(1.2, 1))
    periods = figure.add_subplot(grid[0, 0])
    taus = figure.add_subplot(grid[1, 0], sharex=periods)
    tune = figure.add_subplot(grid[:, 1])

    # both rings have the same trim units, so the two curves nearly lie on each other
    periods.plot(codes, ts_by_s * 1e9, "o-", color="C0", markersize=7, fillstyle="none", linewidth=1,
                 label=f"Ts against CTL_S, CTL_F = {ctl_f}")
    periods.plot(codes, tf_by_f * 1e9, "s--", color="C1", markersize=3, linewidth=1,
                 label=f"Tf against CTL_F, CTL_S = {ctl_s}")
    periods.axvline(ctl_s, color="C0", linestyle=":", linewidth=1.2, label=f"default CTL_S = {ctl_s}")
    periods.axvline(ctl_f, color="C1", linestyle=":", linewidth=1.2, label=f"default CTL_F = {ctl_f}")
    periods.set_title("the rings have the same trim units, so the two curves nearly coincide", fontsize=8)
    periods.set_ylabel("period (ns)")
    periods.legend(fontsize=7, loc="upper left")
    periods.tick_params(labelbottom=False)

    taus.axhline(0, color="0.6", linewidth=0.6)
    taus.plot(codes, tau_by_f * 1e12, "^-", color="C2", markersize=3.5, linewidth=1,
              label=f"tau = Ts - Tf against CTL_F, CTL_S = {ctl_s}")
    taus.axvline(ctl_f, color="C1", linestyle=":", linewidth=1.2,
                 label=f"default CTL_F = {ctl_f}: tau {tau_by_f[ctl_f] * 1e12:.0f} ps")
    taus.set_xlabel("trim code (CTL_S or CTL_F)")
    taus.set_ylabel("tau (ps)")
    taus.set_xticks(codes)
    taus.legend(fontsize=7, loc="upper right")

    shares = np.array(TUNES) * 100
    tune.plot(shares, [by_tune[share][0] * 1e9 for share in TUNES], "o-", color="C0", markersize=4,
              linewidth=1, label="Ts")
    tune.plot(shares, [by_tune[share][1] * 1e9 for share in TUNES], "s-", color="C1", markersize=4,
              linewidth=1, label="Tf")
    tune.set_xlabel("VTUNE (% of VDDA)")
    tune.set_ylabel("period (ns)")
    tune.set_xticks(shares)
    tune.set_title(f"default codes, CTL_S = {ctl_s}, CTL_F = {ctl_f}", fontsize=8)
    tune.legend(fontsize=7, loc="best")

    save(figure, (periods, taus, tune), title, PLOT)


def main():
    ctl_s, ctl_f = DEFAULT_CODES
    keys = [(code, ctl_f, DEFAULT_TUNE) for code in CODES] + [(ctl_s, code, DEFAULT_TUNE) for code in CODES]
    keys += [(ctl_s, ctl_f, tune) for tune in TUNES]
    keys = list(dict.fromkeys(keys))
    with ThreadPoolExecutor(JOBS) as pool:
        found = dict(zip(keys, pool.map(pair_at, keys)))

    ts_by_s = np.array([found[code, ctl_f, DEFAULT_TUNE][0] for code in CODES])
    tf_by_f = np.array([found[ctl_s, code, DEFAULT_TUNE][1] for code in CODES])
    ts_by_f = np.array([found[ctl_s, code, DEFAULT_TUNE][0] for code in CODES])
    tau_by_f = ts_by_f - tf_by_f
    for code in CODES:
        show(f"ts_s{code}_ns", ts_by_s[code] * 1e9)
    for code in CODES:
        show(f"tf_f{code}_ns", tf_by_f[code] * 1e9)
        show(f"tau_f{code}_ps", tau_by_f[code] * 1e12)
    by_tune = {tune: found[ctl_s, ctl_f, tune] for tune in TUNES}
    for tune in TUNES:
        show(f"ts_vtune{round(tune * 100)}_ns", by_tune[tune][0] * 1e9)
        show(f"tf_vtune{round(tune * 100)}_ns", by_tune[tune][1] * 1e9)
    show("ts_default_ns", by_tune[DEFAULT_TUNE][0] * 1e9)
    show("tf_default_ns", by_tune[DEFAULT_TUNE][1] * 1e9)
    show("tau_default_ps", (by_tune[DEFAULT_TUNE][0] - by_tune[DEFAULT_TUNE][1]) * 1e12)

    for name, values in (("ctl_s", ts_by_s), ("ctl_f", tf_by_f)):
        mean, least, most, reversals = steps(values)
        show(f"{name}_step_mean_ps", mean * 1e12)
        show(f"{name}_step_min_ps", least * 1e12)
        show(f"{name}_step_max_ps", most * 1e12)
        show(f"{name}_reversals", reversals)
    # Ts does not depend on CTL_F, up to the bias that both rings share
    show("ts_over_ctl_f_spread_ps", float(np.ptp(ts_by_f)) * 1e12)

    corner = os.environ.get("SIGNOFF_CORNER", "tt")
    plot(ts_by_s, tf_by_f, tau_by_f, by_tune,
         f"DCO pair periods from the first edges, extracted core, {corner}, "
         f"{float(os.environ['SIGNOFF_VDD']):g} V, {float(os.environ['SIGNOFF_TEMP']):g} C")
    show("plot_kb", PLOT.stat().st_size / 1e3)


if __name__ == "__main__":
    main()
