"""ngspice runs of the DCO pair and of the whole converter, for the command benches."""

import os
import pathlib
import re
import subprocess
import sys
from typing import NamedTuple

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from hestoa import conversion, waveform  # noqa: E402


def signoff_setup():
    """Models, corner and cells as the sign-off tool gives them to a command bench."""
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    return f'.include "{header}"\n.include "{netlist}"', pathlib.Path(os.environ["SIGNOFF_DIR"])

# the pair fixture steps up to 40 ps, as benches/dco_pair.sp does
PAIR = """hestoa dco pair
{setup}
{pair}
{conditions}
.param ctl_s={ctl_s} ctl_f={ctl_f}
.tran 20p {end}n 0 40p
.control
set num_threads=1
set numdgt=12
{runs}
.endc
.end
"""

PAIR_RUN = """alterparam tstop={stop}n
reset
run
wrdata {name}.txt v(vdda) v(start) v(stop) v(xcore.oscs) v(xcore.oscf)
"""

EDGES = ("vdda", "start", "stop", "oscs", "oscf")

CONVERSIONS = """hestoa intervals on the whole converter
{setup}
{converter}
.param ctl_s={ctl_s} ctl_f={ctl_f}
vrst_n rst_n 0 pwl(0 0 2n 0 2.1n {{vddd}})
varm arm 0 pwl({arm})
vstart start_src 0 pwl({start})
vstop stop_src 0 pwl({stop})
.tran 20p {end}n 0 40p
{record}
.end
"""


def given_cells():
    """Cells whose netlists the sign-off tool gives the bench, extracted where drawn."""
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not netlist:
        return set()
    return set(re.findall(r"(?mi)^\.subckt\s+(\S+)", pathlib.Path(netlist).read_text()))


def fixture(name):
    """A fixture of benches/ as one text, with the paths that a deck in its run folder needs.

    A schematic that the sign-off tool's netlist already defines is left out,
    as the tool leaves it out of a plain deck, so that a drawn parent is
    simulated from its extraction."""
    text = (ROOT / "benches" / name).read_text().replace("$ROOT", str(ROOT))
    given = given_cells()
    text = re.sub(r"(?m)^\.include \.\./circuits/(\w+)\.spice$",
                  lambda found: f"* {found.group(1)} from the sign-off netlist" if found.group(1) in given
                  else f".include {ROOT}/circuits/{found.group(1)}.spice", text)
    text = text.replace(".include ../", f".include {ROOT}/")
    return re.sub(r"(?m)^\.include (\w+\.inc)$", lambda found: fixture(found.group(1)), text)


DEFAULT_CODES = tuple(int(code) for code in re.search(
    r"(?m)^\.param ctl_s=(\d+) ctl_f=(\d+)$", fixture("core.inc")).groups())


FAILED = re.compile(r"(?mi)^\s*error|failed|cannot open|^message:|timestep too small|no such|not found|undefined")
# ngspice tries dynamic gmin stepping for the operating point first and, where
# that fails, true gmin stepping; a failure that the next method recovers is
# not a failed run (seen at ss, 1.98 V and 125 C on the extracted analog part)
RECOVERED = re.compile(r"(?m)^Warning: Dynamic gmin stepping failed\nNote: Starting true gmin stepping\n"
                       r"Note: True gmin stepping completed\n")


def failed(text):
    """Whether an ngspice log tells of an error or a failure that nothing recovered."""
    return bool(FAILED.search(RECOVERED.sub("", text)))


class Failed(SystemExit):
    pass


def simulate(name, text, folder):
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    deck.write_text(text)
    with open(log, "w") as out:
        done = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, stdout=out, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    if done.returncode != 0 or failed(text):
        raise Failed(f"ngspice failed on {deck}, see {log}")
    return text


LAST_STEP = re.compile(r"Timestep too small; time = (\S+),")


def stopped_at_end(folder, name, end):
    """ngspice can give up on the last step before the end time, which a slightly
    longer run avoids; any other failure stands."""
    found = LAST_STEP.findall((folder / f"{name}.log").read_text(errors="replace"))
    return len(found) == 1 and abs(float(found[0].rstrip(",")) - end) < 1e-12


def printed(text, name):
    found = re.findall(rf"(?m)^{name}\s*=\s*(\S+)", text)
    if len(found) != 1:
        raise SystemExit(f"{name} printed {len(found)} times")
    return float(found[0])


class Run(NamedTuple):
    start: float
    stop: float | None
    slow_rises: np.ndarray
    slow_falls: np.ndarray
    fast_rises: np.ndarray
    fast_falls: np.ndarray


def edges(path):
    """START, STOP and both rings' edges of one pair run, at half the supply."""
    signals = waveform.read_wrdata(path, EDGES)
    mid = float(np.median(signals["vdda"][1])) / 2

    def crossing(name, direction):
        return waveform.crossings(*signals[name], mid, direction)

    start, stop = crossing("start", "rise"), crossing("stop", "rise")
    if start.size != 1 or stop.size > 1:
        raise SystemExit(f"{path}: {start.size} START and {stop.size} STOP edges")
    return Run(float(start[0]), float(stop[0]) if stop.size else None, crossing("oscs", "rise"),
               crossing("oscs", "fall"), crossing("oscf", "rise"), crossing("oscf", "fall"))


def conditions(vdd=None, temp=None, vtune=None):
    """Lines that move a block simulation off the corner's supply and temperature, and
    off the tune level of benches/core.inc (a share of VDDA)."""
    lines = [] if temp is None else [f".temp {temp}"]
    if vdd is not None:
        lines += [f".param vdd={vdd}", f".param vddd={vdd}"]
    if vtune is not None:
        lines.append(f".param vtune={vtune}")
    return "\n".join(lines)


def pair_runs(name, ctl_s, ctl_f, stops, end, moved=""):
    """Pair runs at one code in one ngspice run, STOP at each of `stops` (None: no STOP)."""
    setup, folder = signoff_setup()
    runs = "".join(PAIR_RUN.format(stop=f"{((end + 20e-9) if stop is None else stop) * 1e9:.4f}", name=f"{name}_{number}")
                   for number, stop in enumerate(stops))
    for length in (end, end + 0.13e-9):
        text = PAIR.format(setup=setup, pair=fixture("pair.inc"), conditions=moved, ctl_s=ctl_s, ctl_f=ctl_f,
                           end=f"{length * 1e9:.2f}", runs=runs)
        try:
            simulate(name, text, folder)
            break
        except Failed:
            if length != end or not stopped_at_end(folder, name, length):
                raise
    return [edges(folder / f"{name}_{number}.txt") for number in range(len(stops))]


def pair(ctl_s, ctl_f, vdd=None, temp=None, tag="", vtune=None):
    """Ts, Tf and Th timed from the first edges of both rings started together."""
    run, = pair_runs(f"pair{tag}_{ctl_s}_{ctl_f}", ctl_s, ctl_f, [5e-9], 75e-9, conditions(vdd, temp, vtune))
    if run.slow_rises.size < 5 or run.fast_rises.size < 5:
        raise SystemExit(f"pair{tag}_{ctl_s}_{ctl_f}: fewer than five edges of a ring")
    second = run.slow_rises[1]
    high = run.slow_falls[run.slow_falls > second][0] - second
    return ((run.slow_rises[4] - run.slow_rises[0]) / 4, (run.fast_rises[4] - run.fast_rises[0]) / 4, float(high))


def pulses(times, high):
    points = ["0 0"]
    for time in times:
        points.append(f"{time * 1e9:.4f}n 0 {time * 1e9 + 0.1:.4f}n {high}")
        points.append(f"{time * 1e9 + 30:.4f}n {high} {time * 1e9 + 30.1:.4f}n 0")
    return " ".join(points)


def fine_count(interval, ts, tf, th):
    """The ideal quantiser, used only to give each conversion room enough."""
    x = interval % ts
    tau = ts - tf
    return int((x - th if x >= th else x) // tau) + 2


def convert(name, intervals, ctl_s, ctl_f, ts, tf, th, setup=None, folder=None, spread=0.0):
    """Convert each interval in one transient, re-armed by ARM, with room for its fine step.

    Ts, Tf and Th only size the room; the codes are read from the run. Each
    conversion gets room for any interval within `spread` of its own, for
    mismatch samples whose rings start apart.
    """
    if setup is None:
        setup, folder = signoff_setup()
    starts, time = [], 30e-9
    for interval in intervals:
        starts.append(time)
        fine = max(fine_count(interval + shift, ts, tf, th) for shift in (-spread, 0.0, spread))
        time += interval + (fine + 3) * tf + 20e-9
    arm = ["0 0 24n 0 24.1n {vddd}"]
    for begin in starts[1:]:
        arm.append(f"{begin * 1e9 - 10:.4f}n {{vddd}} {begin * 1e9 - 9.9:.4f}n 0 "
                   f"{begin * 1e9 - 6:.4f}n 0 {begin * 1e9 - 5.9:.4f}n {{vddd}}")
    simulate(name, CONVERSIONS.format(
        setup=setup, converter=fixture("converter.inc"), record=fixture("record.inc"), ctl_s=ctl_s, ctl_f=ctl_f,
        arm=" ".join(arm), start=pulses(starts, "{vdd}"), stop=pulses([a + b for a, b in zip(starts, intervals)], "{vdd}"),
        end=f"{time * 1e9:.1f}"), folder)
    waves = (folder / "conversions.txt").rename(folder / f"{name}.txt")
    found = conversion.conversions(conversion.read(waves))
    if len(found) != len(intervals):
        raise SystemExit(f"{len(found)} conversions for {len(intervals)} intervals")
    return found


def show(name, value):
    print(f"{name} = {value:.6g}")
