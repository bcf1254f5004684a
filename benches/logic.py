"""The logic's self-checking bench and its reset test, in Icarus."""

import os
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
SOURCES = [ROOT / "rtl" / "controller.sv", ROOT / "rtl" / "hestoa_logic.sv"]
FIGURE = re.compile(r"^(\w+) = (\d+)$", re.MULTILINE)


def simulate(bench, folder):
    """Compile and run one bench, and return the figures that it printed."""
    image = folder / f"{bench}.vvp"
    subprocess.run(["iverilog", "-g2012", "-I", str(ROOT / "benches"), "-o", str(image), *map(str, SOURCES),
                    str(ROOT / "benches" / f"{bench}.sv")], check=True)
    finished = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, check=True)
    (folder / f"{bench}.log").write_text(finished.stdout)
    for line in finished.stdout.splitlines():
        if line.startswith(("fail ", "unknown ")):
            print(line)
    if "$finish called" not in finished.stdout:
        raise SystemExit(f"{bench}: the bench did not reach its end")
    return {name: int(value) for name, value in FIGURE.findall(finished.stdout)}


def main():
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    bench = simulate("logic_bench", folder)
    reset = simulate("logic_reset", folder)
    figures = {"checks": bench.get("checks"), "failures": bench.get("failures"),
               "unknown_outputs": reset.get("unknown_outputs")}
    missing = [name for name, value in figures.items() if value is None]
    if missing:
        raise SystemExit(f"not printed: {', '.join(missing)}")
    if figures["checks"] == 0:
        raise SystemExit("the bench made no check")
    for name, value in figures.items():
        print(f"{name} = {value}")


if __name__ == "__main__":
    sys.exit(main())
