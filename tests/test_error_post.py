import subprocess
import sys
from pathlib import Path

import pytest

from alstherm import error_post, nodes, reading
from synthetic import emitter_voltages
from test_reading import TEMPS, typical_fit, write_nodes

ROOT = Path(__file__).parent.parent


def test_typical_part_reads_its_temperature(tmp_path):
    path = tmp_path / "error_nodes.txt"
    write_nodes(path, TEMPS)
    rows = error_post.errors(nodes.read_error_nodes(path), typical_fit())
    assert [row[0] for row in rows] == TEMPS
    assert max(abs(row[1]) for row in rows) < 0.1
    assert max(abs(row[2]) for row in rows) < 0.1


def test_shifted_part_is_trimmed(tmp_path):
    path = tmp_path / "error_nodes.txt"
    write_nodes(path, TEMPS, vbe_shift=-0.003)
    rows = error_post.errors(nodes.read_error_nodes(path), typical_fit())
    # a lower VBE reads warmer before the trim, by about 0.7 C
    assert all(0.5 < row[2] < 1.0 for row in rows)
    assert max(abs(row[1]) for row in rows) < 0.2


def test_sweep_without_25_c_fails(tmp_path):
    path = tmp_path / "error_nodes.txt"
    write_nodes(path, [0, 30, 70])
    with pytest.raises(ValueError):
        error_post.errors(nodes.read_error_nodes(path), typical_fit())


def write_beta(path, temps, core=13.0, bias=14.0):
    lines = [f" {temp:.10e}  {core + 0.1 * temp:.10e}  {bias + 0.1 * temp:.10e}" for temp in temps]
    path.write_text("\n".join(lines) + "\n")


def figures(text):
    found = {}
    for line in text.splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            found.setdefault(name, []).append(float(value))
    return found


def test_script_prints_figures_and_fails_without_table(tmp_path, monkeypatch, capsys):
    fit_path = tmp_path / "fit.json"
    reading.save_fit(typical_fit(), "test", fit_path)
    write_nodes(tmp_path / "error_nodes.txt", TEMPS)
    write_beta(tmp_path / "error_beta.txt", TEMPS)
    monkeypatch.setattr(reading, "FIT_FILE", fit_path)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert error_post.main() == 0
    found = figures(capsys.readouterr().out)
    assert len(found["trimmed_error_c"]) == len(TEMPS)
    assert found["beta_core"] == pytest.approx([13.0 + 0.1 * temp for temp in TEMPS])
    assert found["beta_bias"] == pytest.approx([14.0 + 0.1 * temp for temp in TEMPS])
    (tmp_path / "error_beta.txt").unlink()
    assert error_post.main() == 1
    write_beta(tmp_path / "error_beta.txt", TEMPS)
    (tmp_path / "error_nodes.txt").unlink()
    assert error_post.main() == 1


def test_beta_table_keeps_core_and_bias_apart(tmp_path):
    path = tmp_path / "error_beta.txt"
    write_beta(path, [0, 25, 70], core=12.0, bias=15.0)
    table = nodes.read_error_beta(path)
    assert table[25.0] == pytest.approx((14.5, 17.5))
    write_beta(path, [0, 25, 70], core=15.0, bias=12.0)
    assert nodes.read_error_beta(path)[70.0] == pytest.approx((22.0, 19.0))


@pytest.mark.parametrize("text", [
    "",
    "25 13.5\n",
    "25 13.5 14.0x\n",
    "25 nan 14.0\n",
    "25 0.5 14.0\n",
    "25 13.5 1e6\n",
    "25 13.5 14.0\n25 13.6 14.1\n",
])
def test_garbled_beta_table_fails(tmp_path, text):
    path = tmp_path / "error_beta.txt"
    path.write_text(text)
    with pytest.raises(ValueError):
        nodes.read_error_beta(path)


def test_beta_at_other_temperatures_fails(tmp_path, monkeypatch):
    fit_path = tmp_path / "fit.json"
    reading.save_fit(typical_fit(), "test", fit_path)
    write_nodes(tmp_path / "error_nodes.txt", TEMPS)
    write_beta(tmp_path / "error_beta.txt", TEMPS[:-1])
    monkeypatch.setattr(reading, "FIT_FILE", fit_path)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert error_post.main() == 1


def test_script_fails_on_garbage(tmp_path):
    (tmp_path / "error_nodes.txt").write_text("25 0 nonsense\n")
    done = subprocess.run([sys.executable, "-m", "alstherm.error_post"], cwd=ROOT, env={"SIGNOFF_DIR": str(tmp_path)},
                          capture_output=True, text=True)
    assert done.returncode != 0
    assert "error_post" in done.stderr
