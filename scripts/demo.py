"""Convert a few intervals at typical on transistors and print codes and rebuilt times."""

import os
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from hestoa import conversion, rebuild  # noqa: E402

PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
INTERVALS = [7.1e-9, 55.5e-9, 99.9e-9]
REFERENCE = 5.4e-9
WINDOW = 240e-9
CELLS = ["replica_bias", "dco", "arbiter", "align_logic", "align_dummy", "edge_pulse"]
SIGNALS = " ".join(f"v({name})" for name in (
    "vdda", "run", "start", "stop", "xcore.oscs", "xcore.oscf", "done", "ovf", *(f"dout{bit}" for bit in range(12, -1, -1))))


def pulses(times):
    points = ["0 0"]
    for time in times:
        ns = time * 1e9
        points.append(f"{ns:.4f}n 0 {ns + 0.1:.4f}n {{vdd}} {ns + 30:.4f}n {{vdd}} {ns + 30.1:.4f}n 0")
    return " ".join(points)


def deck(folder):
    intervals = [*INTERVALS, REFERENCE]
    starts = [10e-9 + sum(intervals[:k]) + k * WINDOW for k in range(len(intervals))]
    arm = ["0 0 4n 0 4.1n {vddd}"] + [
        f"{begin * 1e9 - 10:.4f}n {{vddd}} {begin * 1e9 - 9.9:.4f}n 0 {begin * 1e9 - 6:.4f}n 0 {begin * 1e9 - 5.9:.4f}n {{vddd}}"
        for begin in starts[1:]]
    fixture = (ROOT / "benches" / "converter.inc").read_text()
    fixture = fixture.replace("$ROOT", str(ROOT)).replace(".include ../", f".include {ROOT}/")
    cells = "\n".join(f".include {ROOT}/circuits/{cell}.spice" for cell in CELLS)
    end = (starts[-1] + intervals[-1] + WINDOW) * 1e9
    waves = folder / "conversions.txt"
    return f"""hestoa demo at typical
.lib {PDK_ROOT}/sky130A/libs.tech/combined/sky130.lib.spice tt
.include {PDK_ROOT}/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
{cells}
.temp 27
.param vdd=1.8 vddd=1.8 ctl_s=13 ctl_f=2
{fixture}
vrst_n rst_n 0 pwl(0 0 2n 0 2.1n {{vddd}})
varm arm 0 pwl({" ".join(arm)})
vstart start_src 0 pwl({pulses(starts)})
vstop stop_src 0 pwl({pulses([a + b for a, b in zip(starts, intervals)])})
.tran 20p {end:.1f}n
.save {SIGNALS}
.control
set num_threads=1
set numdgt=12
run
wrdata {waves} {SIGNALS}
.endc
.end
""", waves


def main():
    folder = ROOT / "build" / "demo"
    folder.mkdir(parents=True, exist_ok=True)
    text, waves = deck(folder)
    path = folder / "demo.sp"
    path.write_text(text)
    log = folder / "demo.log"
    print(f"simulating {len(INTERVALS) + 1} conversions at tt, which takes several minutes; log in {log}")
    with open(log, "w") as out:
        done = subprocess.run(["ngspice", "-b", str(path)], cwd=folder, stdout=out, stderr=subprocess.STDOUT)
    if done.returncode != 0 or re.search(r"(?mi)^\s*error|failed|cannot open", log.read_text(errors="replace")):
        raise SystemExit(f"ngspice failed, see {log}")

    found = conversion.conversions(conversion.read(waves))
    periods = conversion.reference(found)
    print(f"Ts {periods.ts * 1e9:.3f} ns, Tf {periods.tf * 1e9:.3f} ns, Th {periods.th * 1e9:.3f} ns, "
          f"tau {periods.tau * 1e12:.1f} ps (from the conversion with the longest fine step)")
    print(f"{'input ns':>10} {'EDGE':>5} {'NC':>4} {'NF':>4} {'DOUT':>6} {'rebuilt ns':>11} {'error LSB':>10}")
    for one in found:
        word = rebuild.encode(one.edge, one.nc, one.nf)
        rebuilt = rebuild.rebuild(one.nc, one.edge, one.nf, periods.ts, periods.th, periods.tau)
        print(f"{one.interval * 1e9:10.3f} {one.edge:5d} {one.nc:4d} {one.nf:4d} {word:6x} "
              f"{rebuilt * 1e9:11.3f} {one.error_lsb(periods):10.2f}")


if __name__ == "__main__":
    main()
