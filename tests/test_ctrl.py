"""Icarus testbench of the conversion controller."""

import re
import subprocess
from pathlib import Path

import pytest

from icarus import compile_bench, tool

ROOT = Path(__file__).resolve().parents[1]
BUILD = ROOT / "build" / "rtl"
SOURCES = [ROOT / "tests" / "ctrl_tb.sv", ROOT / "rtl" / "alstherm_ctrl.sv"]
GROUPS = ["lengths", "counting", "orders", "dem_mode", "start_while_busy", "start_held", "reset"]


@pytest.fixture(scope="module")
def testbench():
    return compile_bench(BUILD / "ctrl_tb.vvp", SOURCES)


def simulate(image, *plusargs):
    result = subprocess.run(
        [tool("vvp"), "-n", str(image), *plusargs],
        capture_output=True, text=True,
    )
    assert result.returncode == 0, result.stdout + result.stderr
    figures = dict(re.findall(r"^(checks|failures) = (\d+)$", result.stdout, re.MULTILINE))
    assert set(figures) == {"checks", "failures"}, result.stdout
    return int(figures["checks"]), int(figures["failures"]), result.stdout


@pytest.mark.parametrize("group", GROUPS)
def test_group(testbench, group):
    checks, failures, log = simulate(testbench, f"+group={group}")
    assert checks > 20, log
    assert failures == 0, log


def test_whole_bench(testbench):
    checks, failures, log = simulate(testbench)
    assert checks > 60000, log
    assert failures == 0, log


def test_unknown_group_fails(testbench):
    _, failures, _ = simulate(testbench, "+group=no_such_group")
    assert failures > 0


def test_skipped_unit_is_caught(tmp_path):
    copy = tmp_path / "rtl" / "alstherm_ctrl.sv"
    copy.parent.mkdir()
    copy.write_text((ROOT / "rtl" / "alstherm_ctrl.sv").read_text())
    patched = subprocess.run(["patch", "-p1", "-i", str(ROOT / "tests" / "faults" / "fault_pointer_skip.patch")],
                             cwd=tmp_path, capture_output=True, text=True)
    assert patched.returncode == 0, patched.stdout + patched.stderr
    image = compile_bench(tmp_path / "broken.vvp", [SOURCES[0], copy])
    _, failures, _ = simulate(image, "+group=orders")
    assert failures > 0
