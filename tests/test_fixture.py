import pathlib
import re
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import runs  # noqa: E402


def test_converter_fixture_is_one_text_with_absolute_paths():
    text = runs.fixture("converter.inc")
    assert not re.search(r"(?m)^\.include \w+\.inc$", text)
    assert "$ROOT" not in text
    assert f".include {ROOT}/circuits/hestoa_core.spice" in text
    assert text.count("xcore ") == 1
    assert f'simulation="{ROOT}/build/cosim/hestoa_cosim.so"' in text


def test_default_codes_come_from_the_core_fixture():
    found = re.search(r"(?m)^\.param ctl_s=(\d+) ctl_f=(\d+)$", (ROOT / "benches" / "core.inc").read_text())
    assert runs.DEFAULT_CODES == (int(found.group(1)), int(found.group(2)))
    assert all(0 <= code <= 15 for code in runs.DEFAULT_CODES)


def test_missing_fixture_fails():
    with pytest.raises(FileNotFoundError):
        runs.fixture("nothing.inc")


def test_a_schematic_that_the_netlist_defines_is_left_out(tmp_path, monkeypatch):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* extracted\n.subckt hestoa_core A B\n.ends hestoa_core\n")
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    text = runs.fixture("core.inc")
    assert "circuits/hestoa_core.spice" not in text
    assert "hestoa_core from the sign-off netlist" in text

    netlist.write_text("* extracted\n.subckt vernier_core A B\n.ends vernier_core\n")
    assert f".include {runs.ROOT}/circuits/hestoa_core.spice" in runs.fixture("core.inc")


def test_without_a_netlist_every_schematic_is_included(monkeypatch):
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    assert f".include {runs.ROOT}/circuits/hestoa_core.spice" in runs.fixture("core.inc")


def test_a_recovered_gmin_step_is_not_a_failed_run():
    recovered = ("Note: Starting dynamic gmin stepping\nWarning: Dynamic gmin stepping failed\n"
                 "Note: Starting true gmin stepping\nNote: True gmin stepping completed\n")
    assert not runs.failed(recovered + "Circuit: hestoa dco pair\n")
    # the same warning without the recovery, or any other failure, still fails
    assert runs.failed("Warning: Dynamic gmin stepping failed\nNote: Starting true gmin stepping\n"
                       "Warning: True gmin stepping failed\n")
    assert runs.failed(recovered + "Error: measure  t1  when(WHEN) : failed\n")
