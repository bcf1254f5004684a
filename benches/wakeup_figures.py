"""Figures of the wakeup bench, from the waveforms that its deck wrote."""

import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from hestoa import conversion, wakeup, waveform  # noqa: E402

# the fixture's reference current (benches/core.inc) and the bench's cycles
REFERENCE = 10e-6
CYCLES = 4
LINES = ("iref", "vbn", "vbp")
NAMES = (*conversion.RECORDED, "iref_off", *LINES)
IDLE = 50e-9


def show(name, value):
    print(f"{name} = {value:.6g}")


def core_current(signals, begin, end):
    """Mean VDDA pin current of hestoa_core, the supply's current less the reference's."""
    t, off = signals["iref_off"]
    supply = -wakeup.mean(*signals["idda"], begin, end)
    return supply - REFERENCE * (1 - wakeup.mean(t, off, begin, end))


def main():
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    signals = conversion.read(folder / "conversions.txt", NAMES)
    found = conversion.conversions(signals)
    if len(found) != CYCLES + 1:
        raise SystemExit(f"{len(found)} conversions in the run, {CYCLES + 1} expected")
    periods = found[-1].periods
    if periods is None or found[-1].overflow:
        raise SystemExit("the reference conversion gave no periods")
    show("ts_ns", periods.ts * 1e9)
    show("tf_ns", periods.tf * 1e9)
    show("th_ns", periods.th * 1e9)
    show("tau_ps", periods.tau * 1e12)

    t, off = signals["iref_off"]
    stops = waveform.crossings(t, off, 0.5, "rise")
    backs = waveform.crossings(t, off, 0.5, "fall")
    if stops.size != CYCLES or backs.size != CYCLES or not all(stops < backs):
        raise SystemExit(f"IREF stops {stops.size} and returns {backs.size} times, {CYCLES} expected")

    # idle current before the first stop and at the end of the first idle
    show("idle_on_ua", core_current(signals, stops[0] - IDLE, stops[0] - 2e-9) * 1e6)
    show("idle_off_ua", core_current(signals, backs[0] - IDLE, backs[0] - 2e-9) * 1e6)

    # the lines' levels at each return and their drift over the idle's last 50 ns
    drift = 0.0
    for number, back in enumerate(backs, start=1):
        for line in LINES:
            t_line, v_line = signals[line]
            level = wakeup.mean(t_line, v_line, back - 4e-9, back - 2e-9)
            earlier = wakeup.mean(t_line, v_line, back - IDLE - 2e-9, back - IDLE)
            show(f"idle{number}_{line}_v", level)
            drift = max(drift, abs(level - earlier))
    show("idle_drift_mv", drift * 1e3)

    delays, errors = [], []
    for number, (one, back) in enumerate(zip(found, backs), start=1):
        if not back < one.start or (number < CYCLES and one.start > stops[number]):
            raise SystemExit(f"conversion {number} does not follow its own return of IREF")
        delays.append(one.start - back)
        errors.append(one.error_lsb(periods))
        show(f"conversion{number}_delay_ns", delays[-1] * 1e9)
        show(f"conversion{number}_code", one.edge << 12 | one.nc << 7 | one.nf)
        show(f"conversion{number}_error_lsb", errors[-1])
    show("reference_error_lsb", found[-1].error_lsb(periods))
    settled, first = wakeup.settled_delay(delays, errors)
    show("wakeup_ns", settled * 1e9)
    show("first_within", int(first))
    if first:
        print("note: the first conversion is already within 1 LSB, so the bias may settle sooner", file=sys.stderr)


if __name__ == "__main__":
    main()
