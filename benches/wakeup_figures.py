"""Figures of the wakeup bench, from the waveforms that its deck wrote."""

import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from hestoa import conversion, wakeup, waveform  # noqa: E402

# the fixture's reference current (benches/core.inc), and the bench's
# conversions after the return of IREF
REFERENCE = 10e-6
PROBES = 2
LINES = ("iref", "vbn", "vbp")
NAMES = (*conversion.RECORDED, "iref_off", *LINES, "arm")
IDLE = 20e-9
# a line within half a millivolt of its idle level moves the starve current
# by under a tenth of a percent
BAND = 0.5e-3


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
    if len(found) != PROBES + 1:
        raise SystemExit(f"{len(found)} conversions in the run, {PROBES + 1} expected")
    periods = found[-1].periods
    if periods is None or found[-1].overflow:
        raise SystemExit("the reference conversion gave no periods")
    show("ts_ns", periods.ts * 1e9)
    show("tf_ns", periods.tf * 1e9)
    show("th_ns", periods.th * 1e9)
    show("tau_ps", periods.tau * 1e12)

    t, off = signals["iref_off"]
    backs = waveform.crossings(t, off, 0.5, "fall")
    if backs.size != 1 or off[0] < 0.5:
        raise SystemExit(f"IREF returns {backs.size} times, once from the start of the run expected")
    back = backs[0]

    # idle with IREF off, from the operating point, and with IREF on, with
    # arm low before the reference conversion
    t_arm, arm = signals["arm"]
    falls = waveform.crossings(t_arm, arm, 0.5 * arm.max(), "fall")
    if falls.size != PROBES:
        raise SystemExit(f"arm falls {falls.size} times, {PROBES} expected")
    show("idle_off_ua", core_current(signals, back - IDLE, back - 1e-9) * 1e6)
    show("idle_on_ua", core_current(signals, falls[-1] + 1e-9, falls[-1] + IDLE) * 1e6)
    for line in LINES:
        show(f"idle_{line}_v", wakeup.mean(*signals[line], back - IDLE, back - 1e-9))

    # the bias lines from the return to just before the first arming, against
    # their levels with IREF on and the rings stopped
    t_arm_rise = waveform.crossings(t_arm, arm, 0.5 * arm.max(), "rise")[0]
    for line in ("vbn", "vbp"):
        final = wakeup.mean(*signals[line], falls[-1] + 1e-9, falls[-1] + IDLE)
        settled = wakeup.settle_time(*signals[line], back, t_arm_rise - 1e-9, final, BAND)
        show(f"{line}_settle_ns", (settled - back) * 1e9)

    delays, errors = [], []
    for number, one in enumerate(found[:-1], start=1):
        if one.overflow:
            raise SystemExit(f"conversion {number} overflowed")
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
