"""Logic bench of the controller around the model: its figures, its planted fault and its parser."""

import subprocess

import pytest

from alstherm import logic_bench

ROOT = logic_bench.ROOT


def patched_controller(tmp_path, patch=None, old=None, new=None):
    copy = tmp_path / "rtl" / "alstherm_ctrl.sv"
    copy.parent.mkdir()
    text = (ROOT / "rtl" / "alstherm_ctrl.sv").read_text()
    if old is not None:
        assert old in text
        text = text.replace(old, new)
    copy.write_text(text)
    if patch is not None:
        done = subprocess.run(["patch", "-p1", "-i", str(patch)], cwd=tmp_path, capture_output=True, text=True)
        assert done.returncode == 0, done.stdout + done.stderr
    return [logic_bench.SOURCES[0], copy, logic_bench.SOURCES[2]]


def bench_figures(tmp_path, sources, variant="shuffled"):
    image = tmp_path / "bench.vvp"
    logic_bench.compile_bench(image, logic_bench.VARIANTS[variant], sources)
    return logic_bench.parse(logic_bench.simulate(image, tmp_path / "bench.log"))


def test_design_passes_in_both_orders(tmp_path):
    totals = logic_bench.run(tmp_path)
    assert totals["failures"] == 0
    assert totals["unknown_outputs"] == 0
    assert totals["checks"] > 100000
    assert {path.name for path in tmp_path.glob("*.log")} == {"logic_shuffled.log", "logic_barrel.log"}


def test_pointer_skip_is_caught(tmp_path):
    sources = patched_controller(tmp_path, patch=ROOT / "tests" / "faults" / "fault_pointer_skip.patch")
    figures = bench_figures(tmp_path, sources)
    assert figures["failures"] > 100
    assert figures["unknown_outputs"] == 0


def test_barrel_order_that_skips_is_caught(tmp_path):
    # a deliberate bug made here: the extra step between rotations is lost
    sources = patched_controller(tmp_path, old="(phase == 3'd5) ? up_2 : up", new="up")
    assert bench_figures(tmp_path, sources, "barrel")["failures"] > 0


def test_count_off_by_one_is_caught(tmp_path):
    # a deliberate bug made here: the count takes dVBE transfers
    sources = patched_controller(tmp_path, old="if (!dv)\n                        count", new="if (dv)\n                        count")
    assert bench_figures(tmp_path, sources)["failures"] > 0


def test_unknown_output_is_counted(tmp_path):
    # a deliberate bug made here: rst_n leaves the count alone, so it is unknown from power-up
    sources = patched_controller(tmp_path, old="            count         <= 12'd0;\n", new="")
    figures = bench_figures(tmp_path, sources)
    assert figures["unknown_outputs"] > 0
    assert figures["failures"] > 0


def test_level_start_is_caught(tmp_path):
    # a deliberate bug made here: start taken as a level, so held high it converts again after done
    sources = patched_controller(tmp_path, old="assign start_request = start && !start_last;",
                                 new="assign start_request = start;")
    assert bench_figures(tmp_path, sources)["failures"] > 0


def test_parse_reads_the_figures():
    log = "FAIL 10: count is 3, expected 4\nFAIL 20: unknown output\nchecks = 75\nunknown_outputs = 1\nfailures = 2\n"
    assert logic_bench.parse(log) == {"checks": 75, "unknown_outputs": 1, "failures": 2}
    clean = "checks = 9\nunknown_outputs = 0\nfailures = 0\n"
    assert logic_bench.parse(clean)["failures"] == 0


@pytest.mark.parametrize("log", [
    "",
    "checks = 75\nunknown_outputs = 0\n",
    "checks = 75\nunknown_outputs = 0\nfailures = none\n",
    "checks = 75\nunknown_outputs = 0\nfailures = 0\nfailures = 0\n",
    "FAIL 10: count\nchecks = 75\nunknown_outputs = 0\nfailures = 0\n",
    "checks = 75\nunknown_outputs = 0\nfailures = 1\n",
    "checks = 0\nunknown_outputs = 0\nfailures = 0\n",
    "FAIL 1: x\nchecks = 5\nunknown_outputs = 2\nfailures = 1\n",
])
def test_garbled_output_fails(log):
    with pytest.raises(logic_bench.BenchError):
        logic_bench.parse(log)


def test_missing_source_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(logic_bench, "SOURCES", [*logic_bench.SOURCES[:2], tmp_path / "no_model.sv"])
    with pytest.raises(logic_bench.BenchError, match="missing"):
        logic_bench.compile_bench(tmp_path / "bench.vvp", [])
    assert logic_bench.main(["--out", str(tmp_path)]) != 0


def test_source_that_does_not_compile_fails(tmp_path):
    broken = tmp_path / "broken.sv"
    broken.write_text("module logic_tb; initial begin x = ; end endmodule\n")
    with pytest.raises(logic_bench.BenchError, match="iverilog"):
        logic_bench.compile_bench(tmp_path / "bench.vvp", [], [broken])


def test_run_that_stops_fails(tmp_path):
    with pytest.raises(logic_bench.BenchError, match="vvp"):
        logic_bench.simulate(tmp_path / "no_image.vvp", tmp_path / "bench.log")
