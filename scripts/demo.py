"""Convert a few intervals at typical on transistors and print codes and rebuilt times."""

import os
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

from runs import DEFAULT_CODES, convert  # noqa: E402

from hestoa import conversion, rebuild  # noqa: E402

PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
# the drawn analog part as `signoff extract` writes it
EXTRACTED = ROOT / "build" / "extracted" / "hestoa_core.spice"
# the last one is just short of Th, so its fine step gives Ts, Tf and Th
INTERVALS = [7.1e-9, 55.5e-9, 99.9e-9, 5.4e-9]
# nominal periods at tt, which only size the room left for each conversion
TS, TF, TH = 12.55e-9, 12.16e-9, 6.27e-9


def setup():
    return f""".lib {PDK_ROOT}/sky130A/libs.tech/combined/sky130.lib.spice tt
.include {PDK_ROOT}/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include {EXTRACTED}
.temp 27
.param vdd=1.8 vddd=1.8"""


def main():
    # the benches' fixtures leave out a schematic that this netlist defines
    os.environ["SIGNOFF_NETLIST"] = str(EXTRACTED)
    folder = ROOT / "build" / "demo"
    folder.mkdir(parents=True, exist_ok=True)
    print(f"simulating {len(INTERVALS)} conversions at tt, which takes several minutes; decks and logs in {folder}")
    found = convert("demo", INTERVALS, *DEFAULT_CODES, TS, TF, TH, setup(), folder)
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
