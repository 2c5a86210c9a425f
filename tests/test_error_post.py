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


def test_script_prints_figures_and_fails_without_table(tmp_path, monkeypatch):
    fit_path = tmp_path / "fit.json"
    reading.save_fit(typical_fit(), "test", fit_path)
    write_nodes(tmp_path / "error_nodes.txt", TEMPS)
    monkeypatch.setattr(reading, "FIT_FILE", fit_path)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert error_post.main() == 0
    (tmp_path / "error_nodes.txt").unlink()
    assert error_post.main() == 1


def test_script_fails_on_garbage(tmp_path):
    (tmp_path / "error_nodes.txt").write_text("25 0 nonsense\n")
    done = subprocess.run([sys.executable, "-m", "alstherm.error_post"], cwd=ROOT, env={"SIGNOFF_DIR": str(tmp_path)},
                          capture_output=True, text=True)
    assert done.returncode != 0
    assert "error_post" in done.stderr
