import math
import os
import subprocess
import sys
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parents[1] / "benches" / "startup_post.py"

# a started bias: (dvbe + v_rbeta)/rb = 170 nA
STARTED = {"i_ref": 170e-9, "dvbe": 0.040, "v_rbeta": 0.0025, "rb": 250e3}


def write(folder, values):
    lines = [f"{name} {value!r}" if isinstance(value, float) else f"{name} {value}" for name, value in values.items()]
    (folder / "startup_points.txt").write_text("\n".join(lines) + "\n")


def run(folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, str(SCRIPT)], env=environment, capture_output=True, text=True)


def figure(folder):
    done = run(folder)
    assert done.returncode == 0, done.stderr
    lines = [line for line in done.stdout.splitlines() if line.startswith("settle_error_pct = ")]
    assert len(lines) == 1, done.stdout
    return float(lines[0].split("=")[1])


def test_known_answer_both_signs(tmp_path):
    write(tmp_path, STARTED | {"i_500us": 171.7e-9, "i_600us": 171.0e-9})
    assert figure(tmp_path) == pytest.approx(1.0, abs=0.01)
    write(tmp_path, STARTED | {"i_500us": 168.3e-9, "i_600us": 169.0e-9})
    assert figure(tmp_path) == pytest.approx(1.0, abs=0.01)


def test_settled_bias_scores_zero(tmp_path):
    write(tmp_path, STARTED | {"i_500us": 170e-9, "i_600us": 170e-9})
    assert figure(tmp_path) == pytest.approx(0.0, abs=1e-6)


def test_dead_bias_scores_100(tmp_path):
    write(tmp_path, STARTED | {"i_500us": 2e-12, "i_600us": 2e-12})
    assert figure(tmp_path) == 100


def test_slow_tail_scores_its_true_error(tmp_path):
    # 5 % short at power-up, recovering with a 5 ms time constant
    def current(time):
        return STARTED["i_ref"] * (1 - 0.05 * math.exp(-time / 5e-3))

    write(tmp_path, STARTED | {"i_500us": current(500e-6), "i_600us": current(600e-6)})
    assert figure(tmp_path) == pytest.approx(4.524, abs=0.01)


def test_reference_off_dvbe_over_rb_scores_100(tmp_path):
    # reference 12 % above the current that dVBE and Rb allow, as from a false operating point
    write(tmp_path, STARTED | {"i_ref": 190e-9, "i_500us": 190e-9, "i_600us": 190e-9})
    assert figure(tmp_path) == 100


def test_dead_reference_scores_100(tmp_path):
    # operating point of a bias that never started
    write(tmp_path, {"i_ref": -5.8e-16, "dvbe": 0.00023, "v_rbeta": -1.9e-11, "rb": 258.7e3,
                     "i_500us": 8.3e-13, "i_600us": 8.2e-13})
    assert figure(tmp_path) == 100


def test_reference_within_tolerance_is_kept(tmp_path):
    write(tmp_path, STARTED | {"i_ref": 177e-9, "i_500us": 177e-9, "i_600us": 177e-9})
    assert figure(tmp_path) == pytest.approx(0.0, abs=1e-6)


def test_missing_file_fails(tmp_path):
    done = run(tmp_path)
    assert done.returncode != 0
    assert "startup_points.txt" in done.stderr


@pytest.mark.parametrize("text", [
    "",
    "i_ref 1.7e-07\n",
    "i_ref 1.7e-07\ndvbe 0.04\nv_rbeta 0.0025\nrb 250000\ni_500us\ni_600us 1.7e-07\n",
    "i_ref 1.7e-07\ndvbe 0.04\nv_rbeta 0.0025\nrb 250000\ni_500us 1.7e-07x\ni_600us 1.7e-07\n",
    "i_ref 1.7e-07\ndvbe 0.04\nv_rbeta 0.0025\nrb 250000\ni_500us nan\ni_600us 1.7e-07\n",
    "i_ref 1.7e-07\ndvbe 0.04\nv_rbeta 0.0025\nrb 0\ni_500us 1.7e-07\ni_600us 1.7e-07\n",
    "i_ref 1.7e-07 2\ndvbe 0.04\nv_rbeta 0.0025\nrb 250000\ni_500us 1.7e-07\ni_600us 1.7e-07\n",
    "\x00\x01garbage\n",
])
def test_garbled_file_fails(tmp_path, text):
    (tmp_path / "startup_points.txt").write_text(text)
    done = run(tmp_path)
    assert done.returncode != 0
    assert "startup_post" in done.stderr
