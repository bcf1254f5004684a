#!/usr/bin/env python3
"""Crossing sweep of the alignment detector, one conversion a lag through signoff sim."""

import argparse
import concurrent.futures
import csv
import math
import pathlib
import subprocess
import sys

CONFIG = "benches/sweep.toml"
BENCH = "detector"
CASES = {
    "rising_first": {"fall": 0, "later": 0},
    "falling_first": {"fall": 1, "later": 0},
    "rising_later": {"fall": 0, "later": 1},
    "falling_later": {"fall": 1, "later": 1},
}
# lags at the pins, and the first-edge falling case out to D + 0.3 ns
SPAN_PS = 30
BEYOND_D_PS = 300
BEYOND_STEP_PS = 100


def parse(line):
    """Figures of one run from its 'BENCH CORNER AT: name=value, ...' line."""
    head, found, tail = line.partition(": ")
    if not found or not head.startswith(BENCH + " "):
        raise ValueError(f"not a result line: {line!r}")
    figures = {}
    for item in tail.split(", "):
        name, equal, value = item.partition("=")
        if not equal:
            raise ValueError(f"garbled figure {item!r} in {line!r}")
        figures[name.strip()] = float(value)
    return figures


def stepped_high(case, figures):
    """Whether the detector found OSCS high at the stepped OSCF edge."""
    if case.endswith("first"):
        return figures["edge"] == 0
    # the three edges before the stepped one take the first decision, so the
    # conversion ends at the stepped edge (NF 3) or the one after it (NF 4)
    ends_there = figures["nf"] == 3
    return ends_there if CASES[case]["fall"] else not ends_there


def crossings(points):
    """Lags, midway between neighbouring points, where the decision changes."""
    points = sorted(points)
    return [(a[0] + b[0]) / 2 for a, b in zip(points, points[1:]) if a[1] != b[1]]


def in_span(row):
    return abs(row["lag_pins_ps"]) <= SPAN_PS + 5 and abs(row["lag_set_ps"]) < BEYOND_STEP_PS


def brackets(case, rows):
    """Neighbouring set lags, within the sweep, between which the decision changes."""
    points = sorted((row["lag_set_ps"], stepped_high(case, row)) for row in rows
                    if row["case"] == case and in_span(row))
    return [(a[0], b[0]) for a, b in zip(points, points[1:]) if a[1] != b[1]]


def worst(values):
    return max(values, key=abs)


def simulate(corner, case, lag, out):
    folder = out / corner / f"{case}_{lag:+d}"
    settings = CASES[case] | {"lag_ps": lag}
    command = ["signoff", "sim", CONFIG, BENCH, "--corner", corner, "-j", "1", "--out", str(folder)]
    for name, value in settings.items():
        command += ["--at", f"{name}={value}"]
    result = subprocess.run(command, capture_output=True, text=True)
    lines = [line for line in result.stdout.splitlines() if line.startswith(BENCH + " ")]
    if result.returncode != 0 or len(lines) != 1:
        raise RuntimeError(f"{corner} {case} {lag} ps failed, see {folder}:\n{result.stdout}{result.stderr}")
    return {"corner": corner, "case": case, "lag_set_ps": lag} | parse(lines[0])


def run_all(jobs, corner, plan, out):
    with concurrent.futures.ThreadPoolExecutor(jobs) as pool:
        return list(pool.map(lambda item: simulate(corner, *item, out), plan))


def summary(corner, rows):
    lines = [f"{corner}:"]
    for case in CASES:
        chosen = [row for row in rows if row["case"] == case]
        found = crossings((row["lag_pins_ps"], stepped_high(case, row)) for row in chosen if in_span(row))
        where = ", ".join(f"{lag:+.1f}" for lag in found) or "none in the sweep"
        lines.append(f"  {case}: threshold at {where} ps, worst error {worst([r['error_lsb'] for r in chosen]):+.2f} LSB "
                     f"over {len(chosen)} conversions")
    lines.append(f"  lowest level of the held decision {min(r['held_low_v'] for r in rows):.3f} V, "
                 f"narrowest CNC pulse {min(r['cnc_width_ns'] for r in rows):.3f} ns")
    lines.append(f"  DETECT settles {min(r['detect_setup_ns'] for r in rows):.3f} ns before CNF falls and holds "
                 f"{min(r['detect_hold_ns'] for r in rows):.3f} ns after it, D {rows[0]['delay_d_ps']:.0f} ps")
    return lines


def plot(rows, path, title):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(2, 2, figsize=(8, 5), sharey=True)
    for axis, case in zip(axes.flat, CASES):
        for corner in dict.fromkeys(row["corner"] for row in rows):
            chosen = sorted((row["lag_pins_ps"], row["error_lsb"]) for row in rows
                            if row["corner"] == corner and row["case"] == case and in_span(row))
            axis.plot(*zip(*chosen), ".-", markersize=3, linewidth=0.8, label=corner)
        axis.axhspan(-1, 1, color="0.92", zorder=0)
        axis.set_title(case.replace("_", " threshold, ") + " OSCF edge", fontsize=9)
        axis.set_xlabel("lag at the detector pins (ps)")
        axis.grid(True, linewidth=0.3)
    for axis in axes[:, 0]:
        axis.set_ylabel("code error (LSB)")
    axes[0, 0].legend(fontsize=7)
    figure.suptitle(title, fontsize=9)
    figure.tight_layout()
    figure.savefig(path, dpi=90)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corners", nargs="+", default=["tt", "ss_cold", "ff_hot"])
    parser.add_argument("--step", type=int, default=1, help="lag step in ps, refined to 1 ps around each change")
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--out", type=pathlib.Path, default=pathlib.Path("build/sweep"))
    parser.add_argument("--plot", type=pathlib.Path)
    args = parser.parse_args()

    lags = range(-SPAN_PS, SPAN_PS + 1, args.step)
    rows, failed = [], False
    for corner in args.corners:
        plan = [(case, lag) for case in CASES for lag in lags]
        found = run_all(args.jobs, corner, plan, args.out)

        # the drive inverters put the falling cases' pin lags off the set ones, so
        # the span is extended until the pin lags cover it
        plan = []
        for case in CASES:
            offset = sorted(row["lag_pins_ps"] - row["lag_set_ps"] for row in found if row["case"] == case)[len(lags) // 2]
            low, high = -SPAN_PS - offset + 2, SPAN_PS - offset - 2
            plan += [(case, lag) for lag in range(-SPAN_PS - args.step, math.floor(low) - args.step, -args.step)]
            plan += [(case, lag) for lag in range(SPAN_PS + args.step, math.ceil(high) + args.step, args.step)]
        found += run_all(args.jobs, corner, plan, args.out)

        # every ps between the coarse points around each change of decision
        plan = [(case, lag) for case in CASES for low, high in brackets(case, found) for lag in range(low + 1, high)]
        found += run_all(args.jobs, corner, plan, args.out)

        delay = found[0]["delay_d_ps"]
        # OSCS falling up to D + 0.3 ns after the first OSCF edge
        beyond = range(-SPAN_PS - BEYOND_STEP_PS, -math.ceil(delay) - BEYOND_D_PS - BEYOND_STEP_PS, -BEYOND_STEP_PS)
        found += run_all(args.jobs, corner, [("falling_first", lag) for lag in beyond], args.out)
        print("\n".join(summary(corner, found)), flush=True)
        failed |= any(abs(row["error_lsb"]) > 1 or row["overflow"] or not row["done"] for row in found)
        rows += found

    args.out.mkdir(parents=True, exist_ok=True)
    with open(args.out / "points.csv", "w", newline="") as handle:
        names = list(dict.fromkeys(name for row in rows for name in row))
        writer = csv.DictWriter(handle, fieldnames=names, restval="")
        writer.writeheader()
        writer.writerows(rows)
    if args.plot:
        plot(rows, args.plot, f"crossing sweep, arbiter and falling element extracted, {args.step} ps steps refined to 1 ps (make sweep)")
    if failed:
        sys.exit("a conversion did not rebuild within 1 LSB or did not end")


if __name__ == "__main__":
    main()
