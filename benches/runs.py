"""ngspice runs of the DCO pair and of the whole converter, for the command benches."""

import os
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from hestoa import conversion  # noqa: E402

def signoff_setup():
    """Models, corner and cells as the sign-off tool gives them to a command bench."""
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    return f'.include "{header}"\n.include "{netlist}"', pathlib.Path(os.environ["SIGNOFF_DIR"])

# the decks step up to 40 ps, as benches/convert.sp does
PAIR = """hestoa dco pair from a common enable
{setup}
{core}
{conditions}
.param ctl_s={ctl_s} ctl_f={ctl_f}
vstart start_src 0 pwl(0 0 5n 0 5.1n {{vdd}})
vstop stop_src 0 pwl(0 0 5n 0 5.1n {{vdd}})
vrun run_src 0 pwl(0 0 1n 0 1.1n {{vddd}})
xrunbuf run_src 0 0 vddd vddd run sky130_fd_sc_hd__buf_2
.tran 20p {stop}n 0 40p
.control
set num_threads=1
set numdgt=12
run
let mid = v(vdda)[0]/2
meas tran s1 when v(xcore.oscs)=mid rise=1
meas tran s5 when v(xcore.oscs)=mid rise=5
meas tran f1 when v(xcore.oscf)=mid rise=1
meas tran f5 when v(xcore.oscf)=mid rise=5
meas tran h1 when v(xcore.oscs)=mid fall=2
meas tran r2 when v(xcore.oscs)=mid rise=2
let ts_ns = (s5 - s1)/4*1e9
let tf_ns = (f5 - f1)/4*1e9
let th_ns = (h1 - r2)*1e9
print ts_ns tf_ns th_ns
.endc
.end
"""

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


def fixture(name):
    """A fixture of benches/ as one text, with the paths that a deck in its run folder needs."""
    text = (ROOT / "benches" / name).read_text().replace("$ROOT", str(ROOT))
    text = text.replace(".include ../", f".include {ROOT}/")
    return re.sub(r"(?m)^\.include (\w+\.inc)$", lambda found: fixture(found.group(1)), text)


DEFAULT_CODES = tuple(int(code) for code in re.search(
    r"(?m)^\.param ctl_s=(\d+) ctl_f=(\d+)$", fixture("core.inc")).groups())


FAILED = re.compile(r"(?mi)^\s*error|failed|cannot open|^message:|timestep too small|no such|not found|undefined")


def simulate(name, text, folder):
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    deck.write_text(text)
    with open(log, "w") as out:
        done = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, stdout=out, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    if done.returncode != 0 or FAILED.search(text):
        raise SystemExit(f"ngspice failed on {deck}, see {log}")
    return text


def printed(text, name):
    found = re.findall(rf"(?m)^{name}\s*=\s*(\S+)", text)
    if len(found) != 1:
        raise SystemExit(f"{name} printed {len(found)} times")
    return float(found[0])


def pair(ctl_s, ctl_f, vdd=None, temp=None, tag=""):
    conditions = ""
    if vdd is not None:
        conditions = f".temp {temp}\n.param vdd={vdd}\n.param vddd={vdd}"
    setup, folder = signoff_setup()
    text = simulate(f"pair{tag}_{ctl_s}_{ctl_f}", PAIR.format(
        setup=setup, core=fixture("core.inc"), conditions=conditions, ctl_s=ctl_s, ctl_f=ctl_f, stop=75), folder)
    return tuple(printed(text, name) * 1e-9 for name in ("ts_ns", "tf_ns", "th_ns"))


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
    starts, time = [], 10e-9
    for interval in intervals:
        starts.append(time)
        fine = max(fine_count(interval + shift, ts, tf, th) for shift in (-spread, 0.0, spread))
        time += interval + (fine + 3) * tf + 20e-9
    arm = ["0 0 4n 0 4.1n {vddd}"]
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
