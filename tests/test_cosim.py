import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "tests" / "cases" / "cosim_smoke.sp"
LIBRARY = ROOT / "build" / "cosim" / "hestoa_cosim.so"

FIGURE = re.compile(r"^\s*(\w+)\s*=\s*([-+]?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?)\s*$")

# flags are 0 or 1, a saturated word reads EDGE 1, NC 31, NF 127, and a
# valid count sets bit 15 of COUNT_STATUS
EXPECTED = {
    "reset_run": 0,
    "reset_done": 0,
    "reset_ovf": 1,
    "reset_ctl_s": 7,
    "reset_ctl_f": 3,
    "reset_read": 0x37,
    "first_busy_run": 1,
    "first_run": 0,
    "first_done": 1,
    "first_ovf": 0,
    "first_edge": 0,
    "first_nc": 3,
    "first_nf": 4,
    "second_armed_run": 1,
    "second_armed_done": 0,
    "second_armed_nc": 3,
    "second_run": 0,
    "second_done": 1,
    "second_ovf": 0,
    "second_edge": 1,
    "second_nc": 2,
    "second_nf": 1,
    "coarse_busy_run": 1,
    "coarse_run": 0,
    "coarse_done": 1,
    "coarse_ovf": 1,
    "coarse_edge": 1,
    "coarse_nc": 31,
    "coarse_nf": 127,
    "abort_busy_run": 1,
    "abort_run": 0,
    "abort_done": 1,
    "abort_ovf": 1,
    "abort_nc": 31,
    "abort_ctl_s": 7,
    "abort_ctl_f": 3,
    "count_mode_read": 0x0E,
    "count_busy_run": 1,
    "count_run": 0,
    "count_done": 1,
    "count_ovf": 0,
    "count_edge": 1,
    "count_nc": 31,
    "count_nf": 127,
    "count_low": 8,
    "count_status": 0x8000,
}


def parse_figures(text):
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    return figures


@pytest.fixture(scope="module")
def figures(tmp_path_factory):
    for tool in ("make", "ngspice"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not on PATH")

    build = subprocess.run(
        ["make", "-f", "mk/cosim.mk", "cosim", "BUILD=build"],
        cwd=ROOT,
        capture_output=True,
        text=True,
    )
    if build.returncode != 0 or not LIBRARY.is_file():
        pytest.fail(f"cosim build failed\n{build.stdout[-3000:]}\n{build.stderr[-3000:]}")

    deck = DECK.read_text()
    if "$ROOT" not in deck:
        pytest.fail("smoke deck does not load the library from $ROOT")
    run_dir = tmp_path_factory.mktemp("cosim_smoke")
    (run_dir / "cosim_smoke.sp").write_text(deck.replace("$ROOT", str(ROOT)))

    result = subprocess.run(
        ["ngspice", "-b", "cosim_smoke.sp"],
        cwd=run_dir,
        capture_output=True,
        text=True,
    )
    log = result.stdout + result.stderr
    (run_dir / "cosim_smoke.log").write_text(log)
    if result.returncode != 0:
        pytest.fail(f"ngspice exited with {result.returncode}\n{log[-3000:]}")
    if "d_cosim failed to load" in log:
        pytest.fail(f"d_cosim could not load {LIBRARY}\n{log[-3000:]}")
    return parse_figures(log)


def test_parse_figures():
    text = "first_nc            =  3.000000e+00\nfirst_nf = 4\nNo. of Data Rows : 10\nbad = x\n"
    assert parse_figures(text) == {"first_nc": 3.0, "first_nf": 4.0}


def test_no_extra_figures(figures):
    assert set(figures) == set(EXPECTED)


@pytest.mark.parametrize("name", sorted(EXPECTED))
def test_known_answer(figures, name):
    assert name in figures, f"{name} was not printed"
    assert figures[name] == EXPECTED[name]
