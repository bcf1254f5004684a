"""Figures of a converter bench, from the waveforms that its deck wrote."""

import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from hestoa import conversion, rebuild  # noqa: E402


def show(name, value):
    print(f"{name} = {value:.6g}")


MEASURED = {"sequence": 4}


def report(found):
    """Print the periods of the run's reference and every code; return the periods."""
    periods = conversion.reference(found)
    show("ts_ns", periods.ts * 1e9)
    show("tf_ns", periods.tf * 1e9)
    show("th_ns", periods.th * 1e9)
    show("tau_ps", periods.tau * 1e12)
    for number, one in enumerate(found, start=1):
        show(f"conversion{number}_interval_ns", one.interval * 1e9)
        show(f"conversion{number}_edge", one.edge)
        show(f"conversion{number}_nc", one.nc)
        show(f"conversion{number}_nf", one.nf)
        show(f"conversion{number}_ovf", int(one.overflow))
    return periods


def errors(found, periods, count):
    values = [one.error_lsb(periods) for one in found[:count]]
    for number, error in enumerate(values, start=1):
        show(f"conversion{number}_error_lsb", error)
    show("max_error_lsb", abs(rebuild.worst(values)))


def main(bench):
    count = MEASURED.get(bench)
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    signals = conversion.read(folder / "conversions.txt")
    found = conversion.conversions(signals)
    periods = report(found)
    if bench == "convert":
        show("abs_error_lsb", abs(found[0].error_lsb(periods)))
    elif bench == "sequence":
        errors(found, periods, count)
    elif bench == "range":
        show("range_ns", 31 * periods.ts * 1e9)
        show("overflow_300ns", int(found[0].overflow))
        vdda = float(os.environ["SIGNOFF_VDD"])
        show("analog_power_mw", conversion.average_power(signals, vdda, "idda", found[0].start, found[0].end) * 1e3)
    else:
        raise SystemExit(f"no figures for bench {bench}")


if __name__ == "__main__":
    main(sys.argv[1])
