#!/usr/bin/env python3
"""Crossing sweep: the alignment detector and the controller at lags around both decision thresholds."""

import argparse
import concurrent.futures
import csv
import dataclasses
import math
import os
import pathlib
import re
import subprocess
import sys
import time

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from hestoa import conversion, rebuild, waveform  # noqa: E402

PDK_ROOT = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
MODELS = PDK_ROOT / "sky130A/libs.tech/combined/sky130.lib.spice"
CELLS = PDK_ROOT / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
LIBERTY = PDK_ROOT / "sky130A/libs.ref/sky130_fd_sc_hd/lib"
LEAVES = ("arbiter", "align_logic", "align_dummy")

# model section, supply and temperature
CORNERS = {"tt": ("tt", 1.8, 27), "ss_cold": ("ss", 1.62, -40)}

# the flop that will count CNC
FLOP = "sky130_fd_sc_hd__dfrtp_1"
FLOP_LIBRARIES = {"tt": "sky130_fd_sc_hd__tt_025C_1v80.lib", "ss": "sky130_fd_sc_hd__ss_n40C_1v60.lib"}

# periods at the detector pins, the fast source with the slow one's duty
TS = 12.44e-9
TH = 6.37e-9
TF = 12.05e-9
TF_HIGH = TF * TH / TS
TAU = TS - TF
RAMP = 100e-12

LAGS = tuple(range(-30, 31))
# fast edge, counted after the first, whose decision ends the later cases
LATER = 3

# conversion slots
ARM_LOW = 4e-9
START_AFTER_ARM = 6e-9
SLOT_TAIL = 5e-9
FINE_ROOM = 3
GUARD = 5e-12
SETTLE = 0.5e-9

# against a 10 ps limit, 200 ps moved the rising thresholds and the measured lags by less than 0.25 ps, at a
# fifth of the CPU
STEP = 10e-12
MAX_STEP = 200e-12
GRID_STEP = 5e-12
GRID_POINTS = 8

SAVED = ("vdda", "run", "done", "ovf", "oscs", "oscf", "cnc", "cnc_d", "cnf_d", "det_d",
         *(f"dout{bit}" for bit in range(12, -1, -1)))
FAILED = re.compile(r"(?mi)^\s*error|fatal|failed|cannot open|^message:|timestep too small|singular matrix")


@dataclasses.dataclass(frozen=True)
class Case:
    threshold: str
    edge: str

    @property
    def name(self):
        return f"{self.threshold}_{self.edge}"

    @property
    def fast_index(self):
        return 0 if self.edge == "first" else LATER

    @property
    def slow_index(self):
        # third slow rise or second slow fall for the first fast edge
        return (2 if self.threshold == "rising" else 1) + self.fast_index

    def interval(self, lag):
        slow = self.slow_index * TS + (TH if self.threshold == "falling" else 0.0)
        return slow - self.fast_index * TF + lag


CASES = tuple(Case(threshold, edge) for edge in ("first", "later") for threshold in ("rising", "falling"))


@dataclasses.dataclass
class Slot:
    lag: int
    begin: float
    start: float
    end: float
    slow: list
    fast: list


@dataclasses.dataclass
class Deck:
    name: str
    case: Case
    slots: list
    end: float


@dataclasses.dataclass
class Run:
    deck: Deck
    waves: pathlib.Path
    log: pathlib.Path
    cpu: float
    error: str | None


def fine_count(interval):
    """NF of an ideal converter."""
    high = interval % TS < TH
    for count in range(1, rebuild.NF_MAX + 1):
        if ((interval + count * TF) % TS < TH) != high:
            return count
    return rebuild.NF_MAX


def plan(name, case, lags, both=False):
    """Conversions back to back, each re-armed by ARM, with its sources running a little past its ideal end.

    A lag within GUARD of a threshold, or any lag when `both` is set, gets room for the longer
    of the two fine steps that either decision gives.
    """
    slots, begin = [], 0.0
    for lag in lags:
        start = begin + ARM_LOW + START_AFTER_ARM
        interval = case.interval(lag * 1e-12)
        guard = GUARD + (abs(lag) * 1e-12 if both else 0.0)
        count = max(fine_count(interval + shift) for shift in (-guard, 0.0, guard))
        fast = [start + interval + k * TF for k in range(count + FINE_ROOM)]
        last = fast[-1] + TF_HIGH
        slow = [start + k * TS for k in range(math.ceil((last - start) / TS) + 1)]
        end = max(last, slow[-1] + TH) + SLOT_TAIL
        slots.append(Slot(lag, begin, start, end, slow, fast))
        begin = end
    return Deck(name, case, slots, begin)


def drive(rises, high, delay):
    """Source points that give pin rises at `rises` through the inverter, `delay` being its delays."""
    edges = sorted([(rise - delay["rise"], True) for rise in rises] +
                   [(rise + high - delay["fall"], False) for rise in rises])
    points = ["0 {vdd}"]
    for middle, rising in edges:
        before, after = ("{vdd}", "0") if rising else ("0", "{vdd}")
        points.append(f"{(middle - RAMP / 2) * 1e9:.6f}n {before} {(middle + RAMP / 2) * 1e9:.6f}n {after}")
    return " ".join(points)


def arm(slots):
    points = [f"0 0 {ARM_LOW * 1e9:.4f}n 0 {ARM_LOW * 1e9 + 0.1:.4f}n {{vddd}}"]
    for slot in slots[1:]:
        begin = slot.begin * 1e9
        points.append(f"{begin:.4f}n {{vddd}} {begin + 0.1:.4f}n 0 "
                      f"{begin + ARM_LOW * 1e9:.4f}n 0 {begin + ARM_LOW * 1e9 + 0.1:.4f}n {{vddd}}")
    return " ".join(points)


def grid(deck):
    """Time points every GRID_STEP around the two pin edges that set each lag, which keeps the measured lag exact."""
    times = set()
    for slot in deck.slots:
        case = deck.case
        slow = slot.slow[case.slow_index] + (TH if case.threshold == "falling" else 0.0)
        for edge in (slow, slot.fast[case.fast_index]):
            times.update(round((edge + k * GRID_STEP) * 1e15) for k in range(-GRID_POINTS, GRID_POINTS + 1))
    return " ".join(f"{femto * 1e-6:.6f}n 0" for femto in sorted(times))


def deck_text(deck, corner, delays, waves):
    models, vdd, temperature = CORNERS[corner]
    leaves = "\n".join(f".include {ROOT}/circuits/{leaf}.spice" for leaf in LEAVES)
    fixture = (ROOT / "benches" / "sweep.inc").read_text()
    fixture = fixture.replace("$ROOT", str(ROOT)).replace(".include ../", f".include {ROOT}/")
    slow = [rise for slot in deck.slots for rise in slot.slow]
    fast = [rise for slot in deck.slots for rise in slot.fast]
    vectors = " ".join(f"v({name})" for name in SAVED)
    return f"""hestoa crossing sweep, {deck.name} at {corner}
.lib {MODELS} {models}
.include {CELLS}
{leaves}
.temp {temperature}
.param vdd={vdd} vddd={vdd}
{fixture}
vrst_n rst_n 0 pwl(0 0 2n 0 2.1n {{vddd}})
varm arm 0 pwl({arm(deck.slots)})
vdrive_s drive_s 0 pwl({drive(slow, TH, delays["oscs"])})
vdrive_f drive_f 0 pwl({drive(fast, TF_HIGH, delays["oscf"])})
vgrid grid 0 pwl({grid(deck)})
.tran {STEP * 1e12:g}p {deck.end * 1e9:.3f}n 0 {MAX_STEP * 1e12:g}p
.save {vectors}
.control
set num_threads=1
set numdgt=12
set wr_singlescale
run
wrdata {waves} {vectors}
.endc
.end
"""


def simulate(deck, corner, delays, folder):
    path = folder / f"{deck.name}.sp"
    waves = folder / f"{deck.name}.txt"
    log = folder / f"{deck.name}.log"
    waves.unlink(missing_ok=True)
    path.write_text(deck_text(deck, corner, delays, waves))
    with open(log, "w") as out:
        process = subprocess.Popen(["ngspice", "-b", str(path)], cwd=folder, stdout=out, stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
    code = os.waitstatus_to_exitcode(status)
    found = FAILED.search(log.read_text(errors="replace"))
    error = None
    if code != 0:
        error = f"ngspice exited with {code}"
    elif found:
        error = f"log reads {found.group(0).strip()!r}"
    elif not waves.exists():
        error = "no waveform file"
    return Run(deck, waves, log, usage.ru_utime + usage.ru_stime, error)


def window(signals, begin, end):
    part = {}
    for name, (t, v) in signals.items():
        low, high = np.searchsorted(t, [begin, end])
        part[name] = (t[low:high], v[low:high])
    return part


def marker(moment, stop, vdd):
    """A short pulse rising at `moment`, standing for START or STOP in conversion.conversions."""
    t = [0.0, moment - 1e-12, moment + 1e-12, moment + 2e-9, moment + 2e-9 + 2e-12, stop]
    v = [0.0, 0.0, vdd, vdd, 0.0, 0.0]
    return np.array(t), np.array(v)


def pulses(t, v, level, begin, end):
    """(width, rise) of every high pulse that rises inside [begin, end], and the low widths between them."""
    rises = waveform.crossings(t, v, level, "rise")
    falls = waveform.crossings(t, v, level, "fall")
    high, low = [], []
    for rise in rises[(rises >= begin) & (rises <= end)]:
        after = falls[falls > rise]
        if after.size:
            high.append((float(after[0] - rise), float(rise)))
    for (width, rise), (_, next_rise) in zip(high, high[1:]):
        low.append(next_rise - rise - width)
    return high, low


def partial_pulses(t, v, level, floor, begin, end):
    """Peaks of the excursions above `floor` that never reach `level`."""
    rises = waveform.crossings(t, v, floor, "rise")
    falls = waveform.crossings(t, v, floor, "fall")
    full = waveform.crossings(t, v, level, "rise")
    peaks = []
    for rise in rises[(rises >= begin) & (rises <= end)]:
        after = falls[falls > rise]
        fall = after[0] if after.size else t[-1]
        if not np.any((full > rise) & (full < fall)):
            peaks.append(float(v[(t >= rise) & (t <= fall)].max()))
    return peaks


def rise_time(t, v, vdd, moment):
    """20 to 80 % time of the rising edge that crosses mid-level at `moment`, as Liberty measures it."""
    lower = waveform.crossings(t, v, 0.2 * vdd, "rise")
    upper = waveform.crossings(t, v, 0.8 * vdd, "rise")
    lower = lower[lower <= moment]
    upper = upper[upper >= moment]
    if not lower.size or not upper.size:
        return math.nan
    return float(upper[0] - lower[-1])


def measure(run, vdd):
    """One row a conversion. A row whose code can't be read keeps the reason in `problem`."""
    signals = waveform.read_wrdata(run.waves, SAVED)
    mid = float(np.median(signals["vdda"][1])) / 2
    case = run.deck.case
    rows = []
    for slot in run.deck.slots:
        row = {"case": case, "lag_set_ps": slot.lag, "lag_ps": float(slot.lag), "problem": None}
        rows.append(row)
        try:
            part = window(signals, slot.begin, slot.end + 2e-9)

            # periods, interval and lag at the pins
            slow_rises = waveform.crossings(*part["oscs"], mid, "rise")
            slow_falls = waveform.crossings(*part["oscs"], mid, "fall")
            fast_rises = waveform.crossings(*part["oscf"], mid, "rise")
            if slow_rises.size != len(slot.slow) or fast_rises.size != len(slot.fast):
                raise ValueError(f"{slow_rises.size} OSCS and {fast_rises.size} OSCF rises at the pins, "
                                 f"{len(slot.slow)} and {len(slot.fast)} applied")
            highs = np.array([slow_falls[slow_falls > rise][0] - rise for rise in slow_rises])
            ts = float(np.mean(np.diff(slow_rises)))
            tf = float(np.mean(np.diff(fast_rises)))
            th = float(np.mean(highs))
            interval = float(fast_rises[0] - slow_rises[0])
            slow_edge = slow_rises[case.slow_index]
            if case.threshold == "falling":
                slow_edge += highs[case.slow_index]
            row.update(ts=ts, tf=tf, th=th, interval=interval,
                       lag_ps=float(fast_rises[case.fast_index] - slow_edge) * 1e12)

            # code
            run_t, run_v = part["run"]
            if np.interp(slot.end - 1e-9, run_t, run_v) > mid:
                samples = waveform.crossings(*part["cnf_d"], mid, "fall")
                decisions = {int(np.interp(sample, *part["det_d"]) > mid) for sample in samples}
                raise ValueError(f"still running after {samples.size} fast edges, DETECT "
                                 f"{'held at ' + str(decisions.pop()) if len(decisions) == 1 else 'changed'}")
            part["start"] = marker(float(slow_rises[0]), slot.end + 2e-9, vdd)
            part["stop"] = marker(float(fast_rises[0]), slot.end + 2e-9, vdd)
            found = conversion.conversions(part, settle=SETTLE)
            if len(found) != 1:
                raise ValueError(f"{len(found)} conversions in one slot")
            one = found[0]
            row.update(edge=one.edge, nc=one.nc, nf=one.nf)
            if one.overflow:
                raise ValueError(f"overflow with EDGE {one.edge} NC {one.nc} NF {one.nf}")
            row["error_lsb"] = rebuild.code_error_lsb(interval, one.nc, one.edge, one.nf, ts, th, ts - tf)

            # coarse pulses, at the detector and after the controller's input cell
            begin = float(waveform.crossings(*part["run"], mid, "rise")[0])
            high, low = pulses(*part["cnc"], mid, begin, one.end)
            row["cnc_pulses"] = len(high)
            row["cnc_partial"] = partial_pulses(*part["cnc"], mid, 0.1 * vdd, begin, one.end)
            if high:
                row["cnc_min_ns"] = min(high)[0] * 1e9
            if low:
                row["cnc_low_ns"] = min(low) * 1e9
            high, _ = pulses(*part["cnc_d"], mid, begin, one.end)
            if high:
                width, moment = min(high)
                row["input_min_ns"] = width * 1e9
                row["input_rise_ns"] = rise_time(*part["cnc_d"], vdd, moment) * 1e9

            # detect against the controller's sampling edge, the falling edge of cnf
            samples = waveform.crossings(*part["cnf_d"], mid, "fall")
            samples = samples[(samples > begin) & (samples <= one.end)]
            changes = np.sort(np.concatenate([waveform.crossings(*part["det_d"], mid, direction)
                                              for direction in ("rise", "fall")]))
            setups = [sample - changes[changes < sample][-1] for sample in samples if np.any(changes < sample)]
            # after the last sample detect falls with run, on the controller's own path
            holds = [changes[changes > sample][0] - sample for sample in samples[:-1] if np.any(changes > sample)]
            if setups:
                row["setup_ns"] = min(setups) * 1e9
            if holds:
                row["hold_ns"] = min(holds) * 1e9
        except (ValueError, IndexError) as problem:
            row["problem"] = str(problem)
    return rows


def calibrate(corner, folder):
    """Source-to-pin delay of each inverter edge, from one conversion with its edges far apart."""
    zero = {"rise": 0.0, "fall": 0.0}
    deck = plan("calibration", Case("rising", "first"), [round((TH / 2 - TS) * 1e12)])
    run = simulate(deck, corner, {"oscs": zero, "oscf": zero}, folder)
    if run.error:
        raise SystemExit(f"calibration failed ({run.error}), see {run.log}")
    signals = waveform.read_wrdata(run.waves, SAVED)
    mid = float(np.median(signals["vdda"][1])) / 2
    slot = deck.slots[0]
    delays = {}
    for name, applied, high in (("oscs", slot.slow, TH), ("oscf", slot.fast, TF_HIGH)):
        rises = waveform.crossings(*signals[name], mid, "rise")
        falls = waveform.crossings(*signals[name], mid, "fall")
        if rises.size != len(applied) or falls.size != len(applied):
            raise SystemExit(f"calibration: {rises.size} {name} rises and {falls.size} falls, {len(applied)} applied")
        applied = np.array(applied)
        delays[name] = {"rise": float(np.mean(rises - applied)), "fall": float(np.mean(falls - applied - high))}
    return delays, run.cpu


def min_pulse_width(path):
    """The flop's CLK minimum pulse width tables in ns: transitions, high, low."""
    text = path.read_text()
    cell = text.find(f'cell ("{FLOP}")')
    clock = text.find('pin ("CLK")', cell)
    mark = text.find('timing_type : "min_pulse_width"', clock)
    if min(cell, clock, mark) < 0:
        raise SystemExit(f"{path}: no minimum pulse width for {FLOP} CLK")
    group = text[text.rfind("timing ()", clock, mark):mark]

    def table(kind):
        found = re.search(kind + r'_constraint \("\w+"\) \{\s*index_1\("([^"]+)"\);\s*values\("([^"]+)"\)', group)
        if not found:
            raise SystemExit(f"{path}: no {kind} constraint in the minimum pulse width of {FLOP} CLK")
        return [float(x) for x in found.group(1).split(",")], [float(x) for x in found.group(2).split(",")]

    transitions, high = table("rise")
    _, low = table("fall")
    return transitions, high, low


def run_all(decks, corner, delays, folder, jobs):
    # longest transients first, so the last to finish are short
    with concurrent.futures.ThreadPoolExecutor(jobs) as pool:
        return list(pool.map(lambda deck: simulate(deck, corner, delays, folder),
                             sorted(decks, key=lambda deck: -deck.end)))


def collect(runs, vdd, failures):
    rows = []
    for run in runs:
        if run.error:
            failures.append(f"{run.deck.name}: {run.error}, see {run.log}")
            rows += [{"case": run.deck.case, "lag_set_ps": slot.lag, "lag_ps": float(slot.lag),
                      "problem": "simulation failed", "simulated": False} for slot in run.deck.slots]
        else:
            rows += measure(run, vdd)
    return rows


def text(value, form):
    if value is None or (isinstance(value, float) and math.isnan(value)):
        return "-"
    return format(value, form)


def code_changes(rows):
    changes = []
    for before, after in zip(rows, rows[1:]):
        if before["problem"] or after["problem"]:
            continue
        old = (before["edge"], before["nc"], before["nf"])
        new = (after["edge"], after["nc"], after["nf"])
        if old != new:
            changes.append(f"{before['lag_ps']:+.2f} and {after['lag_ps']:+.2f} ps, EDGE NC NF "
                           f"{' '.join(map(str, old))} to {' '.join(map(str, new))}")
    return changes


def table_lines(corner, results):
    lines = [f"crossing sweep at {corner}, lags measured at the detector pins, errors in LSB of the applied tau",
             f"{'threshold':<9} {'edge':<6} {'lag ps':>7} {'EDGE':>4} {'NC':>3} {'NF':>3} {'error LSB':>9} "
             f"{'CNC min ns':>10}"]
    for case in CASES:
        for row in results[case]:
            error = row.get("error_lsb")
            note = f"  {row['problem']}" if row["problem"] else ("  over 1 LSB" if abs(error) > 1 else "")
            lines.append(f"{case.threshold:<9} {case.edge:<6} {row['lag_ps']:7.2f} {text(row.get('edge'), '4d')} "
                         f"{text(row.get('nc'), '3d')} {text(row.get('nf'), '3d')} {text(error, '9.3f')} "
                         f"{text(row.get('cnc_min_ns'), '10.3f')}{note}")
    return lines


def summary_lines(results, limits):
    lines = []
    for case in CASES:
        rows = results[case]
        read = [row for row in rows if not row["problem"]]
        if not read:
            lines.append(f"{case.name}: no code read")
            continue
        worst = rebuild.worst(row["error_lsb"] for row in read)
        over = sum(abs(row["error_lsb"]) > 1 for row in read)
        narrowest = min(read, key=lambda row: row.get("cnc_min_ns", math.inf))
        lines.append(f"{case.name}: worst error {worst:+.3f} LSB, {over} of {len(rows)} points over 1 LSB, "
                     f"{len(rows) - len(read)} unread, narrowest CNC pulse {text(narrowest.get('cnc_min_ns'), '.3f')} ns "
                     f"at {narrowest['lag_ps']:+.2f} ps")
        retried = [row for row in rows if row.get("retried")]
        if retried:
            lines.append(f"  ran again with room for both fine steps at "
                         f"{', '.join(str(row['lag_set_ps']) for row in retried)} ps (set), first because "
                         f"{retried[0]['retried']}")
        for change in code_changes(rows):
            lines.append(f"  code changes between {change}")
        mismatched = [row["lag_ps"] for row in read if row["cnc_pulses"] != row["nc"]]
        if mismatched:
            lines.append(f"  CNC pulses differ from NC at {', '.join(f'{lag:+.2f}' for lag in mismatched)} ps")
        partial = [(row["lag_ps"], peak) for row in read for peak in row["cnc_partial"]]
        if partial:
            lines.append("  partial CNC pulses (lag, peak): " +
                         ", ".join(f"{lag:+.2f} ps {peak:.2f} V" for lag, peak in partial))

    read = [row for case in CASES for row in results[case] if not row["problem"]]
    inputs = [row for row in read if not math.isnan(row.get("input_rise_ns", math.nan))]
    if inputs:
        narrowest = min(inputs, key=lambda row: row["input_min_ns"])
        transition = narrowest["input_rise_ns"]
        low = min(row.get("cnc_low_ns", math.inf) for row in read)
        lines.append(f"narrowest CNC pulse after the input buffer {narrowest['input_min_ns']:.3f} ns "
                     f"({narrowest['case'].name} at {narrowest['lag_ps']:+.2f} ps, {transition * 1e3:.0f} ps rise), "
                     f"narrowest low time at the detector {low:.3f} ns")
        for library_corner, (transitions, high_table, low_table) in limits.items():
            lines.append(f"  {FLOP} CLK minimum pulse width at {transition * 1e3:.0f} ps, "
                         f"{FLOP_LIBRARIES[library_corner]}: "
                         f"high {np.interp(transition, transitions, high_table):.3f} ns, "
                         f"low {np.interp(transition, transitions, low_table):.3f} ns")
    setups = [row for row in read if "setup_ns" in row]
    holds = [row for row in read if "hold_ns" in row]
    if setups and holds:
        setup = min(setups, key=lambda row: row["setup_ns"])
        hold = min(holds, key=lambda row: row["hold_ns"])
        lines.append(f"DETECT at the controller input settles at least {setup['setup_ns']:.3f} ns before CNF falls "
                     f"({setup['case'].name} at {setup['lag_ps']:+.2f} ps) and holds at least {hold['hold_ns']:.3f} ns "
                     f"after ({hold['case'].name} at {hold['lag_ps']:+.2f} ps), the last sample of each conversion "
                     f"left out because RUN clears DETECT")
    if read:
        lines.append("periods at the pins: " + ", ".join(
            f"{name} {min(row[key] for row in read) * 1e9:.4f} to {max(row[key] for row in read) * 1e9:.4f} ns"
            for name, key in (("Ts", "ts"), ("Tf", "tf"), ("Th", "th"))))
    return lines


def write_points(path, results):
    def ns(row, key):
        value = row.get(key)
        return "" if value is None else f"{value * 1e9:.5f}"

    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["corner", "threshold", "edge", "lag_set_ps", "lag_ps", "interval_ns", "EDGE", "NC", "NF",
                         "error_lsb", "cnc_pulses", "cnc_min_ns", "cnc_input_min_ns", "cnc_input_rise_ns",
                         "detect_setup_ns", "detect_hold_ns", "ts_ns", "tf_ns", "th_ns", "problem"])
        for corner, cases in results.items():
            for case in CASES:
                for row in cases[case]:
                    writer.writerow([corner, case.threshold, case.edge, row["lag_set_ps"], f"{row['lag_ps']:.3f}",
                                     ns(row, "interval"), row.get("edge", ""), row.get("nc", ""), row.get("nf", ""),
                                     text(row.get("error_lsb"), ".4f"), row.get("cnc_pulses", ""),
                                     text(row.get("cnc_min_ns"), ".4f"), text(row.get("input_min_ns"), ".4f"),
                                     text(row.get("input_rise_ns"), ".4f"), text(row.get("setup_ns"), ".4f"),
                                     text(row.get("hold_ns"), ".4f"), ns(row, "ts"), ns(row, "tf"),
                                     ns(row, "th"), row["problem"] or ""])


def plot(points, path):
    try:
        import matplotlib
    except ImportError:
        print("matplotlib is missing (pip install matplotlib), no plot written", file=sys.stderr)
        return
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    with open(points, newline="") as handle:
        rows = [row for row in csv.DictReader(handle) if row["error_lsb"] != "-"]
    figure, axes = plt.subplots(2, 2, figsize=(8, 5), sharex=True, sharey=True)
    for axis, case in zip(axes.flat, CASES):
        for corner, style in zip(CORNERS, ("o-", "s--")):
            chosen = [row for row in rows if row["corner"] == corner and row["threshold"] == case.threshold
                      and row["edge"] == case.edge]
            if chosen:
                axis.plot([float(row["lag_ps"]) for row in chosen], [float(row["error_lsb"]) for row in chosen],
                          style, markersize=3, linewidth=0.8, label=corner)
        axis.axhspan(-1, 1, color="0.92", zorder=0)
        axis.set_title(f"{case.threshold} threshold, {case.edge} fast edge", fontsize=9)
        axis.grid(True, linewidth=0.3)
    for axis in axes[1]:
        axis.set_xlabel("lag at the detector pins (ps)")
    for axis in axes[:, 0]:
        axis.set_ylabel("code error (LSB)")
    axes[0, 0].legend(fontsize=8)
    figure.tight_layout()
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=90)
    plt.close(figure)


def sweep(corner, lags, chunk, jobs, out):
    """Every case at one corner: the rows by case, the summary, the table and the failures."""
    _, vdd, _ = CORNERS[corner]
    folder = out / corner
    folder.mkdir(parents=True, exist_ok=True)
    began = time.monotonic()

    delays, cpu = calibrate(corner, folder)
    delay_text = ", ".join(f"{name} {edge} {delay * 1e12:.1f} ps"
                           for name, pair in delays.items() for edge, delay in pair.items())
    print(f"{corner}: source to pin delays {delay_text}")

    decks = [plan(f"{case.name}_{k // chunk}", case, lags[k:k + chunk])
             for case in CASES for k in range(0, len(lags), chunk)]
    simulated = sum(deck.end for deck in decks)
    print(f"{corner}: {len(decks)} transients, {simulated * 1e6:.2f} us in all, {jobs} at a time")
    runs = run_all(decks, corner, delays, folder, jobs)
    failures = []
    rows = collect(runs, vdd, failures)

    # a conversion whose decision went the other way than planned outlasts its sources, so it
    # runs again with room for either fine step
    again = {}
    for row in rows:
        if row["problem"] and row.get("simulated", True):
            again.setdefault(row["case"], []).append(row["lag_set_ps"])
    if again:
        retries = [plan(f"{case.name}_again", case, case_lags, both=True) for case, case_lags in again.items()]
        simulated += sum(deck.end for deck in retries)
        print(f"{corner}: {sum(map(len, again.values()))} conversions again in {len(retries)} transients")
        redone = run_all(retries, corner, delays, folder, jobs)
        first = {(row["case"], row["lag_set_ps"]): row["problem"] for row in rows}
        replaced = {}
        for row in collect(redone, vdd, failures):
            row["retried"] = first[row["case"], row["lag_set_ps"]]
            replaced[row["case"], row["lag_set_ps"]] = row
        rows = [replaced.get((row["case"], row["lag_set_ps"]), row) for row in rows]
        runs += redone
    cpu += sum(run.cpu for run in runs)

    results = {case: sorted((row for row in rows if row["case"] == case), key=lambda row: row["lag_set_ps"])
               for case in CASES}
    for case in CASES:
        failures += [f"{corner} {case.name} at {row['lag_set_ps']} ps: {row['problem']}"
                     for row in results[case] if row["problem"] and row["problem"] != "simulation failed"]

    limits = {name: min_pulse_width(LIBERTY / library) for name, library in FLOP_LIBRARIES.items()}
    summary = [f"{corner}:"] + summary_lines(results, limits)
    summary.append(f"source to pin delays: {delay_text}")
    summary.append(f"CPU {cpu:.0f} s in ngspice for {simulated * 1e6:.2f} us simulated "
                   f"({cpu / (simulated * 1e9):.3f} s per ns with model loading), "
                   f"wall {time.monotonic() - began:.0f} s with {jobs} runs at a time")
    summary += [f"failure: {failure}" for failure in failures]
    return results, summary, table_lines(corner, results), failures


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corners", nargs="+", choices=sorted(CORNERS), default=["tt"])
    parser.add_argument("--jobs", type=int, default=2, choices=range(1, 5), help="ngspice runs at once")
    parser.add_argument("--chunk", type=int, default=16, help="conversions in one transient")
    parser.add_argument("--lags", type=int, nargs=2, metavar=("FIRST", "LAST"), help="a shorter sweep, in ps")
    parser.add_argument("--out", type=pathlib.Path, default=ROOT / "build" / "sweep")
    parser.add_argument("--plot", type=pathlib.Path, help="error against lag, as a PNG")
    args = parser.parse_args()

    out = args.out.resolve()
    lags = tuple(range(args.lags[0], args.lags[1] + 1)) if args.lags else LAGS
    results, summary, tables, failures = {}, [], [], []
    for corner in args.corners:
        rows, lines, table, problems = sweep(corner, lags, args.chunk, args.jobs, out)
        results[corner] = rows
        summary += lines + [""]
        tables += table + [""]
        failures += problems

    print("\n".join(tables))
    print("\n".join(summary))
    (out / "summary.txt").write_text("\n".join(summary + tables))
    write_points(out / "points.csv", results)
    if args.plot:
        plot(out / "points.csv", args.plot)
    if failures:
        raise SystemExit(f"{len(failures)} failures, see {out / 'summary.txt'}")


if __name__ == "__main__":
    main()
