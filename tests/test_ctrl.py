"""Icarus testbench of the conversion controller."""

import re
import subprocess
from pathlib import Path

import pytest

from icarus import compile_bench, tool

ROOT = Path(__file__).resolve().parents[1]
BUILD = ROOT / "build" / "rtl"
SOURCES = [ROOT / "tests" / "ctrl_tb.sv", ROOT / "rtl" / "alstherm_ctrl.sv"]
GROUPS = ["lengths", "counting", "barrel", "dem_mode", "start_while_busy", "reset"]


@pytest.fixture(scope="module")
def testbench():
    return compile_bench(BUILD / "ctrl_tb.vvp", SOURCES)


def simulate(image, *plusargs):
    result = subprocess.run(
        [tool("vvp"), "-n", str(image), *plusargs],
        capture_output=True, text=True, timeout=300,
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


def test_skipped_unit_is_caught(testbench, tmp_path):
    source = (ROOT / "rtl" / "alstherm_ctrl.sv").read_text()
    broken = source.replace("{sel_in[3:0], sel_in[5:4]}", "{sel_in[4:0], sel_in[5]}")
    assert broken != source
    broken = "// Deliberate test bug: the pointer takes one step between rotations, not two.\n" + broken
    (tmp_path / "alstherm_ctrl.sv").write_text(broken)
    image = tmp_path / "broken.vvp"
    result = subprocess.run(
        [tool("iverilog"), "-g2012", "-o", str(image), str(SOURCES[0]), str(tmp_path / "alstherm_ctrl.sv")],
        capture_output=True, text=True,
    )
    assert result.returncode == 0, result.stderr
    _, failures, _ = simulate(image, "+group=barrel")
    assert failures > 0
