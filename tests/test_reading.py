import json

import numpy as np
import pytest

from alstherm import nodes, reading
from synthetic import emitter_voltages

TEMPS = [0, 10, 20, 25, 30, 40, 50, 60, 70]


def typical_fit():
    vbe, dvbe = emitter_voltages(TEMPS)
    return reading.fit(TEMPS, vbe, dvbe)


def test_fit_recovers_known_temperatures():
    result = typical_fit()
    vbe, dvbe = emitter_voltages(TEMPS)
    error = result.reading(vbe / dvbe) - np.array(TEMPS)
    assert np.max(np.abs(error)) < 0.1
    assert 8 < result.alpha < 30
    assert 400 < result.a < 800


def test_trim_removes_a_vbe_shift():
    result = typical_fit()
    vbe, dvbe = emitter_voltages(TEMPS, vbe_shift=0.004)
    x = vbe / dvbe
    untrimmed = result.reading(x) - np.array(TEMPS)
    trimmed = result.reading(x, result.trim(x[TEMPS.index(25)])) - np.array(TEMPS)
    # 4 mV of VBE is about 1 C before the trim
    assert np.min(np.abs(untrimmed)) > 0.8
    assert np.max(np.abs(trimmed)) < 0.25
    assert abs(trimmed[TEMPS.index(25)]) < 0.01


def test_shift_sign_moves_reading_the_right_way():
    result = typical_fit()
    vbe, dvbe = emitter_voltages([25])
    higher = result.reading((vbe + 0.002) / dvbe)[0]
    lower = result.reading((vbe - 0.002) / dvbe)[0]
    # a higher VBE reads colder
    assert higher < 25 < lower


def test_mu_from_count_is_charge_balance():
    vbe, dvbe = 0.64, 0.0414
    mu = reading.mu_from_nodes(vbe, dvbe)
    cycles = 96
    count = int(np.floor(mu * cycles))
    # residue left over by the ideal loop after those transfers
    residue = (count * vbe - (cycles - count) * reading.ALPHA_CAP * dvbe) / reading.CINT_OVER_CU
    assert reading.mu_from_count(count, cycles, residue, vbe, dvbe) == pytest.approx(mu, abs=1e-12)
    # a residue of the wrong sign or twice the size is caught
    assert reading.mu_from_count(count, cycles, -residue, vbe, dvbe) != pytest.approx(mu, abs=1e-4)
    assert reading.mu_from_count(count, cycles, 2 * residue, vbe, dvbe) != pytest.approx(mu, abs=1e-4)


def test_x_from_mu_inverts_mu_from_nodes():
    vbe, dvbe = 0.64, 0.0414
    assert reading.x_from_mu(reading.mu_from_nodes(vbe, dvbe)) == pytest.approx(vbe / dvbe)
    with pytest.raises(ValueError):
        reading.x_from_mu(1.0)


def test_fit_needs_points():
    with pytest.raises(ValueError):
        reading.fit([25, 30], [0.64, 0.63], [0.041, 0.042])


def test_fit_file_round_trip_and_garbage(tmp_path):
    result = typical_fit()
    path = tmp_path / "fit.json"
    reading.save_fit(result, "test", path)
    assert reading.load_fit(path) == result
    path.write_text(json.dumps({"a": 1}))
    with pytest.raises(ValueError):
        reading.load_fit(path)
    with pytest.raises(FileNotFoundError):
        reading.load_fit(tmp_path / "absent.json")


def write_nodes(path, temps, vbe_shift=0.0):
    vbe, dvbe = emitter_voltages(temps, vbe_shift)
    lines = ["# temp_c phase e1_v e5_v"]
    for temp, e5, delta in zip(temps, vbe, dvbe):
        for phase in range(6):
            # unit errors that cancel over the rotation
            wobble = 1e-4 * (phase - 2.5)
            lines.append(f"{temp} {phase} {e5 - delta + wobble:.7f} {e5:.7f}")
    path.write_text("\n".join(lines) + "\n")


def test_error_nodes_average_the_phases(tmp_path):
    path = tmp_path / "error_nodes.txt"
    write_nodes(path, TEMPS)
    sweep = nodes.read_error_nodes(path)
    vbe, dvbe = emitter_voltages(TEMPS)
    assert sorted(sweep) == TEMPS
    assert sweep[25][1] == pytest.approx(dvbe[TEMPS.index(25)], rel=1e-5)
    assert sweep[70][0] == pytest.approx(vbe[-1], abs=1e-6)


@pytest.mark.parametrize("text", ["", "25 0 0.6\n", "25 7 0.6 0.64\n", "25 0 abc 0.64\n", "25 0 150 0.64\n"])
def test_error_nodes_refuse_garbage(tmp_path, text):
    path = tmp_path / "error_nodes.txt"
    path.write_text(text)
    with pytest.raises(ValueError):
        nodes.read_error_nodes(path)


def test_error_nodes_need_every_phase(tmp_path):
    path = tmp_path / "error_nodes.txt"
    write_nodes(path, [25])
    path.write_text("\n".join(path.read_text().splitlines()[:-1]) + "\n")
    with pytest.raises(ValueError):
        nodes.read_error_nodes(path)
