"""ngspice runs of the DCO pair and of the whole converter, for the command benches."""

import os
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from hestoa import conversion  # noqa: E402

PARENTS = f"""
.include "{ROOT}/circuits/align_detector.spice"
.include "{ROOT}/circuits/hestoa_core.spice"
"""


def signoff_setup():
    """Models, corner and cells as the sign-off tool gives them to a command bench."""
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    return f'.include "{header}"\n.include "{netlist}"', pathlib.Path(os.environ["SIGNOFF_DIR"])

PAIR = """hestoa dco pair from a common enable
{setup}
{parents}
{conditions}
.param ctl_s={ctl_s} ctl_f={ctl_f}
vdda vdda 0 {{vdd}}
vddd vddd 0 {{vddd}}
iref vdda iref 10u
vtune_src vtune_in 0 {{vdd/2}}
rtune_s vtune_in vtune_s 10k
rtune_f vtune_in vtune_f 10k
vctl_s0 ctl_s0 0 {{vddd*(floor(ctl_s/1)-2*floor(ctl_s/2))}}
vctl_s1 ctl_s1 0 {{vddd*(floor(ctl_s/2)-2*floor(ctl_s/4))}}
vctl_s2 ctl_s2 0 {{vddd*(floor(ctl_s/4)-2*floor(ctl_s/8))}}
vctl_s3 ctl_s3 0 {{vddd*(floor(ctl_s/8)-2*floor(ctl_s/16))}}
vctl_f0 ctl_f0 0 {{vddd*(floor(ctl_f/1)-2*floor(ctl_f/2))}}
vctl_f1 ctl_f1 0 {{vddd*(floor(ctl_f/2)-2*floor(ctl_f/4))}}
vctl_f2 ctl_f2 0 {{vddd*(floor(ctl_f/4)-2*floor(ctl_f/8))}}
vctl_f3 ctl_f3 0 {{vddd*(floor(ctl_f/8)-2*floor(ctl_f/16))}}
vstart start_src 0 pwl(0 0 5n 0 5.1n {{vdd}})
rstart start_src start 200
vstop stop_src 0 pwl(0 0 5n 0 5.1n {{vdd}})
rstop stop_src stop 200
vrun run_src 0 pwl(0 0 1n 0 1.1n {{vddd}})
xrunbuf run_src 0 0 vddd vddd run sky130_fd_sc_hd__buf_2
xcore start stop run iref vtune_s vtune_f ctl_s0 ctl_s1 ctl_s2 ctl_s3
+ ctl_f0 ctl_f1 ctl_f2 ctl_f3 cnc cnf detect vdda 0 hestoa_core
xcncbuf cnc 0 0 vddd vddd cnc_d sky130_fd_sc_hd__buf_2
xcnfbuf cnf 0 0 vddd vddd cnf_d sky130_fd_sc_hd__buf_2
xdetbuf detect 0 0 vddd vddd det_d sky130_fd_sc_hd__buf_2
.tran 20p {stop}n
.save v(vdda) v(xcore.oscs) v(xcore.oscf)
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
.tran 20p {end}n
.save v(vdda) v(run) v(start) v(stop) v(xcore.oscs) v(xcore.oscf) v(done) v(ovf)
+ v(dout12) v(dout11) v(dout10) v(dout9) v(dout8) v(dout7) v(dout6) v(dout5) v(dout4) v(dout3) v(dout2) v(dout1) v(dout0)
.control
set num_threads=1
set numdgt=12
run
wrdata {waves} v(vdda) v(run) v(start) v(stop) v(xcore.oscs) v(xcore.oscf) v(done) v(ovf) v(dout12) v(dout11) v(dout10) v(dout9) v(dout8) v(dout7) v(dout6) v(dout5) v(dout4) v(dout3) v(dout2) v(dout1) v(dout0)
.endc
.end
"""


def converter():
    """The converter fixture with the paths that a deck in its run folder needs."""
    text = (ROOT / "benches" / "converter.inc").read_text()
    return text.replace("$ROOT", str(ROOT)).replace(".include ../", f".include {ROOT}/")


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
        setup=setup, parents=PARENTS, conditions=conditions, ctl_s=ctl_s, ctl_f=ctl_f, stop=75), folder)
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


def convert(name, intervals, ctl_s, ctl_f, ts, tf, th, setup=None, folder=None):
    """Convert each interval in one transient, re-armed by ARM, with room for its fine step.

    Ts, Tf and Th only size the room; the codes are read from the run.
    """
    if setup is None:
        setup, folder = signoff_setup()
    starts, time = [], 10e-9
    for interval in intervals:
        starts.append(time)
        time += interval + (fine_count(interval, ts, tf, th) + 3) * tf + 20e-9
    arm = ["0 0 4n 0 4.1n {vddd}"]
    for begin in starts[1:]:
        arm.append(f"{begin * 1e9 - 10:.4f}n {{vddd}} {begin * 1e9 - 9.9:.4f}n 0 "
                   f"{begin * 1e9 - 6:.4f}n 0 {begin * 1e9 - 5.9:.4f}n {{vddd}}")
    waves = folder / f"{name}.txt"
    simulate(name, CONVERSIONS.format(
        setup=setup, converter=converter(), ctl_s=ctl_s, ctl_f=ctl_f, arm=" ".join(arm),
        start=pulses(starts, "{vdd}"), stop=pulses([a + b for a, b in zip(starts, intervals)], "{vdd}"),
        end=f"{time * 1e9:.1f}", waves=waves), folder)
    found = conversion.conversions(conversion.read(waves))
    if len(found) != len(intervals):
        raise SystemExit(f"{len(found)} conversions for {len(intervals)} intervals")
    return found


def show(name, value):
    print(f"{name} = {value:.6g}")
