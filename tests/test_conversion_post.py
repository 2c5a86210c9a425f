import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from alstherm import conversion_post, reading
from alstherm.waveform import Waveforms
import ideal_loop
from synthetic import emitter_voltages

ROOT = Path(__file__).parent.parent
TEMPS = [0, 10, 20, 25, 30, 40, 50, 60, 70]


@pytest.fixture
def fit():
    vbe, dvbe = emitter_voltages(TEMPS)
    return reading.fit(TEMPS, vbe, dvbe)


def run(tmp_path, fit, **options):
    path = tmp_path / "conversion.txt"
    ideal_loop.write(path, **options)
    waves = Waveforms(path, conversion_post.NEEDED)
    results = [conversion_post.analyse(waves, edges, ideal_loop.VDD / 2, fit)
               for edges in conversion_post.conversions(waves, ideal_loop.VDD / 2)]
    return results


def test_ideal_loop_agrees_with_its_nodes(tmp_path, fit):
    (result,) = run(tmp_path, fit)
    assert result["cycles"] == 96
    assert result["count"] == result["count_from_dv"]
    assert abs(result["conv_error_c"]) < 0.005
    assert result["mu_nodes"] == pytest.approx(reading.mu_from_nodes(0.640, 0.640 - 0.5986), rel=1e-9)


def test_residue_error_moves_the_reading_by_the_known_amount(tmp_path, fit):
    step = 1e-3
    (result,) = run(tmp_path, fit, residue_error=step)
    vbe, dvbe = 0.640, 0.640 - 0.5986
    mu = reading.mu_from_nodes(vbe, dvbe)
    shifted = mu - reading.CINT_OVER_CU * step / (96 * (vbe + reading.ALPHA_CAP * dvbe))
    expected = float(fit.reading(reading.x_from_mu(shifted)) - fit.reading(reading.x_from_mu(mu)))
    # a higher residue means fewer VBE transfers were needed, so a lower mu and a colder reading
    assert expected < 0
    assert result["conv_error_c"] == pytest.approx(expected, rel=0.02)


def test_idd_is_the_mean_supply_current(tmp_path, fit):
    (result,) = run(tmp_path, fit, idd=4.2e-6)
    assert result["idd_ua"] == pytest.approx(4.2, rel=1e-6)


def test_timing_margins_of_an_ideal_cycle(tmp_path, fit):
    (result,) = run(tmp_path, fit)
    assert result["strobe_to_p2e_us"] == pytest.approx(0.4, abs=0.01)
    assert result["sel_to_phi1_end_us"] == pytest.approx(10.0 - 1.2 - 0.01, abs=0.01)
    assert result["dv_to_phi2_us"] == pytest.approx(10.3 - 1.2 - 0.02, abs=0.01)


@pytest.mark.parametrize("cycle", [3, 90])
def test_sel_margin_is_the_worst_cycle_early_or_late(tmp_path, fit, cycle):
    (result,) = run(tmp_path, fit, late_sel=(cycle, 7.5e-6))
    assert result["sel_to_phi1_end_us"] == pytest.approx(10.0 - 1.2 - 7.5, abs=0.01)


def test_two_conversions_are_found(tmp_path, fit):
    path = tmp_path / "conversion.txt"
    names, first, _ = ideal_loop.simulate(e5=0.62, e1=0.62 - 0.0414)
    _, second, _ = ideal_loop.simulate(e5=0.66, e1=0.66 - 0.0414)
    second[:, 0] += first[-1, 0] + 1e-6
    with open(path, "w") as stream:
        stream.write(" ".join(names) + "\n")
        np.savetxt(stream, np.vstack([first, second]), fmt="%.9e")
    waves = Waveforms(path, conversion_post.NEEDED)
    low, high = (conversion_post.analyse(waves, edges, 0.9, fit) for edges in conversion_post.conversions(waves, 0.9))
    # a higher VBE reads colder
    assert low["node_reading_c"] > high["node_reading_c"]


def script(tmp_path, *arguments):
    return subprocess.run([sys.executable, "-m", "alstherm.conversion_post", *arguments], cwd=ROOT,
                          env={"SIGNOFF_DIR": str(tmp_path), "PATH": "/usr/bin:/bin"}, capture_output=True, text=True)


def test_missing_table_fails(tmp_path):
    done = script(tmp_path)
    assert done.returncode != 0
    assert "missing" in done.stderr or "fit" in done.stderr


def test_garbled_table_fails(tmp_path, fit):
    path = tmp_path / "conversion.txt"
    ideal_loop.write(path)
    lines = path.read_text().splitlines()
    path.write_text("\n".join([lines[0].replace(" vint", "")] + lines[1:]) + "\n")
    with pytest.raises(ValueError):
        Waveforms(path, conversion_post.NEEDED)
    path.write_text(lines[0] + "\n" + "1 2 three\n")
    with pytest.raises(ValueError):
        Waveforms(path, conversion_post.NEEDED)


def test_no_conversion_fails(tmp_path, fit):
    path = tmp_path / "conversion.txt"
    names, table, _ = ideal_loop.simulate()
    table[:, names.index("run")] = 0
    with open(path, "w") as stream:
        stream.write(" ".join(names) + "\n")
        np.savetxt(stream, table, fmt="%.9e")
    with pytest.raises(ValueError):
        conversion_post.conversions(Waveforms(path, conversion_post.NEEDED), 0.9)


def test_nodes_are_read_before_the_kick_at_the_end_of_phi1(tmp_path, fit):
    (result,) = run(tmp_path, fit, e1_kick=-0.6e-3)
    assert result["dvbe_v"] == pytest.approx(0.640 - 0.5986, abs=1e-7)
    assert abs(result["conv_error_c"]) < 0.005
