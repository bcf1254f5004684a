"""The model's transfer curve and INL after trim, parameters from block simulations of the extracted core.

doc/transfer.png is made by this script (`make plots`, benches/plots.toml):
the rebuilt value against the input from 0.5 to 300 ns with the ideal line,
and the INL of each output value at the centre of its input bin, as
hestoa/linearity.py takes it for the inl row of benches/model.py.
"""

import os

import numpy as np
from blocks import settled, thresholds, trimmed
from model import transfer_curve
from plotting import pyplot, save
from runs import ROOT, show

from hestoa.linearity import dnl_rms, inl, inl_rms

PLOT = ROOT / "doc" / "transfer.png"
# half the span of the inset
ZOOM = 1.2e-9


def plot(inputs, values, ts, lsb, centres, residual, rms, title):
    plt = pyplot()

    figure, (curve, error) = plt.subplots(2, 1, figsize=(8, 6), sharex=True, height_ratios=(1.3, 1))
    curve.plot(inputs * 1e9, inputs / lsb, color="0.55", linewidth=2.5,
               label=f"ideal, input / LSB (LSB {lsb * 1e12:.1f} ps, tau of the trim's fit)")
    curve.plot(inputs * 1e9, values, color="C0", linewidth=0.8, label="rebuilt value")
    curve.set_ylabel("rebuilt value (LSB)")
    curve.legend(fontsize=8, loc="upper left")
    # the steps around the first slow period, where the coarse count first moves
    near = (inputs > ts - ZOOM) & (inputs < ts + ZOOM)
    zoom = curve.inset_axes((0.6, 0.1, 0.37, 0.4))
    zoom.plot(inputs[near] * 1e9, inputs[near] / lsb, color="0.55", linewidth=1.5)
    zoom.step(inputs[near] * 1e9, values[near], where="post", color="C0", linewidth=0.8)
    zoom.set_title(f"input (ns) around Ts = {ts * 1e9:.2f} ns", fontsize=7)
    zoom.tick_params(labelsize=6)
    zoom.set_ylabel("LSB", fontsize=6, labelpad=1)
    zoom.grid(True, linewidth=0.3)

    error.axhline(0, color="0.55", linewidth=0.6)
    error.plot(centres * 1e9, residual, ".", color="C3", markersize=2.5,
               label=f"INL at each output value's bin centre, rms {rms:.3f} LSB")
    error.set_xlabel("input interval (ns)")
    error.set_ylabel("INL (LSB)")
    error.legend(fontsize=8, loc="upper left")
    limit = max(1.0, 1.25 * float(np.max(np.abs(residual))))
    error.set_ylim(-limit, limit)

    save(figure, (curve, error), title, PLOT)


def main():
    lags = thresholds()
    for name, value in lags.items():
        show(f"deck_{name}", value)
    result = trimmed(lags["rising_lag_ps"], lags["falling_lag_ps"])
    show("ctl_s", result.search.ctl_s)
    show("ctl_f", result.search.ctl_f)
    show("ratio_word", result.r_word)
    show("edge_word", result.h_word)
    show("fit_tau_ps", result.fit.tau * 1e12)
    ts, th, tau = settled(result.parameters)
    show("ts_ns", ts * 1e9)
    show("th_ns", th * 1e9)
    show("tau_ps", tau * 1e12)

    inputs, values = transfer_curve(result.parameters, result.r_word, result.h_word)
    centres, residual, _ = inl(inputs, values)
    rms = inl_rms(inputs, values)
    show("inputs", inputs.size)
    show("output_values", np.unique(values).size)
    show("inl_rms_lsb", rms)
    show("inl_max_lsb", float(np.max(np.abs(residual))))
    show("dnl_rms_lsb", dnl_rms(inputs, values))

    corner = os.environ.get("SIGNOFF_CORNER", "tt")
    plot(inputs, values, ts, result.fit.tau, centres, residual, rms,
         f"Transfer curve after trim (CTL_S {result.search.ctl_s}, CTL_F {result.search.ctl_f}), model, {corner}, "
         f"{float(os.environ['SIGNOFF_VDD']):g} V, {float(os.environ['SIGNOFF_TEMP']):g} C,\n"
         "parameters from extracted-core block simulations")
    show("plot_kb", PLOT.stat().st_size / 1e3)


if __name__ == "__main__":
    main()
