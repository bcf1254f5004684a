"""Figures of the count bench: each count of the logic against the same run's periods."""

import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from hestoa import counts, waveform  # noqa: E402

# as benches/counts.sp sets them, on the benches' 100 MHz sysclk
WINDOW = 2**5 * 10e-9
BEATS = 3


def show(name, value):
    print(f"{name} = {value:.6g}")


def main():
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    signals = waveform.read_wrdata(folder / "counts.txt", counts.SIGNALS)
    found = counts.runs(signals)
    if len(found) != 2:
        raise SystemExit(f"{len(found)} runs in the record, 2 expected")
    period, beat = found
    level = float(signals["vdda"][1][0]) / 2
    reads = counts.register_reads(signals, level)
    end = float(signals["run"][0][-1])

    window = counts.counts_after(reads, period.loaded, beat.loaded)
    beats = counts.counts_after(reads, beat.loaded, end + 1)
    show("period_valid", int(window.valid))
    show("beat_valid", int(beats.valid))
    if not (window.valid and beats.valid):
        raise SystemExit("a count run ended without a valid count")

    show("period_ts_ns", period.ts * 1e9)
    show("period_count", window.count)
    show("period_expected", WINDOW / period.ts)
    period_error = counts.period_error(window, period, WINDOW)

    tau = beat.ts - beat.tf
    show("beat_ts_ns", beat.ts * 1e9)
    show("beat_th_ns", beat.th * 1e9)
    show("beat_tau_ps", tau * 1e12)
    show("beat_phase_ns", beat.phase * 1e9)
    show("beat_f", beats.count)
    show("beat_f_high", beats.high)
    f_edges, high_edges = counts.edge_beat(*beat.edges, BEATS)
    show("beat_f_expected", f_edges)
    show("beat_f_high_expected", high_edges)
    f_ideal, high_ideal = counts.ideal_beat(beat.ts, beat.tf, beat.th, beat.phase, BEATS)
    show("beat_f_uniform", f_ideal)
    show("beat_f_high_uniform", high_ideal)
    show("beat_f_ratio", BEATS * beat.ts / tau)
    show("beat_f_high_ratio", BEATS * beat.th / tau)
    f_error, high_error = counts.beat_errors(beats, beat, BEATS)

    errors = {"period": period_error, "beat_f": f_error, "beat_f_high": high_error}
    for name, error in errors.items():
        show(f"{name}_error", error)
    show("max_error_count", max(abs(error) for error in errors.values()))


if __name__ == "__main__":
    main()
