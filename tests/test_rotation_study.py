"""Unit currents from the ratio bench's logs, parameters between temperatures, and the mirror of the model."""

import math
import shutil

import numpy as np
import pytest

from alstherm import model_params, rotation_study

from icarus import tool

CASES = model_params.ROOT / "tests" / "cases"
RATIO_RUNS = CASES / "ratio_runs"
IDEAL = CASES / "afe_params_ideal.txt"

# the unit currents that the two ratio logs were worked out from, each with a mean of 1
SAMPLE_CURRENTS = {1: [1.004, 0.997, 1.001, 0.995, 1.002, 1.001], 2: [0.998, 1.0, 1.003, 0.999, 1.0, 1.0]}


def copy_runs(tmp_path):
    folder = tmp_path / "ratio"
    shutil.copytree(RATIO_RUNS, folder)
    return folder


def test_ratio_log_gives_the_unit_errors():
    ratios = rotation_study.read_ratio_log(RATIO_RUNS / "tt_temp_25_sample_1" / "run.log")
    assert ratios[0] == pytest.approx(4.9761)
    assert ratios[5] == pytest.approx(4.99401)
    errors = rotation_study.unit_errors(ratios)
    assert errors == pytest.approx(np.array(SAMPLE_CURRENTS[1]) - 1, abs=2e-6)


def test_swapped_phases_swap_the_errors():
    ratios = rotation_study.read_ratio_log(RATIO_RUNS / "tt_temp_25_sample_1" / "run.log")
    swapped = ratios[[3, 1, 2, 0, 4, 5]]
    assert rotation_study.unit_errors(swapped)[0] == pytest.approx(-0.005, abs=2e-6)
    assert rotation_study.unit_errors(swapped)[3] == pytest.approx(0.004, abs=2e-6)


def test_samples_are_read_by_their_folders(tmp_path):
    samples = rotation_study.read_samples(RATIO_RUNS, 2)
    assert list(samples) == [1, 2]
    assert samples[2] == pytest.approx(np.array(SAMPLE_CURRENTS[2]) - 1, abs=2e-6)
    with pytest.raises(rotation_study.StudyError, match="not 1 to 3"):
        rotation_study.read_samples(RATIO_RUNS, 3)
    folder = copy_runs(tmp_path)
    (folder / "tt_temp_25_sample_2" / "run.log").unlink()
    with pytest.raises(rotation_study.StudyError, match="not 1 to 2"):
        rotation_study.read_samples(folder, 2)


@pytest.mark.parametrize("change", [
    ("phase 3 ratio 5.03015\n", ""),
    ("phase 3 ratio 5.03015", "phase 3 ratio 5.03015x"),
    ("phase 3 ratio 5.03015", "phase 3 ratio nan"),
    ("phase 3 ratio 5.03015", "phase 3 ratio"),
    ("phase 3 ratio 5.03015", "phase 3 ratio 5.03015\nphase 3 ratio 5.03015"),
    ("phase 3 ratio 5.03015", "phase 3 ratio -5.03015"),
    ("phase 3 ratio 5.03015", "phase 3 ratio 4.03015"),
])
def test_garbled_ratio_log_fails(tmp_path, change):
    folder = copy_runs(tmp_path)
    log = folder / "tt_temp_25_sample_1" / "run.log"
    log.write_text(log.read_text().replace(*change))
    with pytest.raises(rotation_study.StudyError):
        rotation_study.read_samples(folder, 2)


def test_missing_ratio_log_fails(tmp_path):
    with pytest.raises(rotation_study.StudyError, match="missing"):
        rotation_study.read_ratio_log(tmp_path / "run.log")
    with pytest.raises(rotation_study.StudyError):
        rotation_study.read_samples(tmp_path, 1)


def write_grid(folder, temperatures=(20.0, 30.0)):
    """The ideal parameters at two temperatures, with saturation currents a decade apart and vcm moving."""
    text = IDEAL.read_text()
    for index, temperature in enumerate(temperatures):
        run = folder / f"tt_temp_{temperature:.1f}"
        run.mkdir(parents=True)
        changed = text.replace("temperature_c 25", f"temperature_c {temperature:g}")
        changed = changed.replace("vcm_v 0.8", f"vcm_v {0.8 + 0.01 * index}")
        changed = changed.replace("is_q1_a 1e-17", f"is_q1_a {10.0 ** (index - 17)}")
        changed = changed.replace("ota_gain 1e12", "ota_gain 3000")
        changed = changed.replace("comparator_offset_v 1e-6", f"comparator_offset_v {2e-3 * (-1) ** index}")
        (run / "afe_params.txt").write_text(changed)
    return rotation_study.read_grid(folder)


def test_parameters_between_temperatures(tmp_path):
    grid = write_grid(tmp_path / "grid")
    values = rotation_study.parameters_at(grid, [20.0, 25.0, 27.5], [0.001, -0.001, 0, 0, 0, 0.002])
    assert values["temperature_c"] == pytest.approx([20.0, 25.0, 27.5])
    assert values["vcm_v"] == pytest.approx([0.8, 0.805, 0.8075])
    assert values["is_q1_a"] == pytest.approx([1e-17, math.sqrt(10) * 1e-17, 10 ** 0.75 * 1e-17])
    assert values["unit_error5"] == pytest.approx([0.002] * 3)
    assert values["unit_error1"] == pytest.approx([-0.001] * 3)
    with pytest.raises(rotation_study.StudyError, match="outside"):
        rotation_study.parameters_at(grid, [19.0])


def test_grid_must_match_its_folders(tmp_path):
    folder = tmp_path / "grid"
    write_grid(folder)
    (folder / "tt_temp_30.0").rename(folder / "tt_temp_40.0")
    with pytest.raises(rotation_study.StudyError, match="not 40.0"):
        rotation_study.read_grid(folder)
    (folder / "tt_temp_40.0" / "afe_params.txt").unlink()
    with pytest.raises(FileNotFoundError):
        rotation_study.read_grid(folder)


def test_mirror_gives_mu_of_equal_units(tmp_path):
    parameters = model_params.read_parameters(IDEAL)
    thermal = model_params.thermal_voltage(parameters["temperature_c"])
    unit = parameters["bias_dvbe_v"] / parameters["rb_ohm"]
    vbe = thermal * math.log(5 * unit / parameters["is_q5_a"])
    dvbe = vbe - thermal * math.log(unit / parameters["is_q1_a"])
    expected = 16 * dvbe / (vbe + 16 * dvbe)
    arrays = {name: np.array([value]) for name, value in parameters.items()}
    for order in rotation_study.ORDERS:
        result = rotation_study.mirror(arrays, order, rotations=16)
        assert rotation_study.mu_of(result, arrays)[0] == pytest.approx(expected, abs=1e-7)
        assert abs(result["count"][0] / 96 - expected) > 1e-5


def test_mirror_matches_the_model(tmp_path):
    tool("iverilog")
    tool("vvp")
    grid = write_grid(tmp_path / "grid")
    samples = rotation_study.read_samples(RATIO_RUNS, 2)
    checks = [(order, temperature, sample) for order in rotation_study.ORDERS
              for temperature, sample in ((21.3, 1), (28.0, 2))]
    residue, reading = rotation_study.check_mirror(grid, samples, checks, tmp_path / "check")
    assert residue < 1e-9
    assert reading < 1e-6


def test_mirror_off_by_one_count_fails(tmp_path, monkeypatch):
    tool("iverilog")
    tool("vvp")
    grid = write_grid(tmp_path / "grid")
    samples = rotation_study.read_samples(RATIO_RUNS, 2)
    original = rotation_study.mirror

    def miscounted(parameters, order, rotations=rotation_study.ROTATIONS):
        result = original(parameters, order, rotations)
        return result | {"count": result["count"] + 1}

    monkeypatch.setattr(rotation_study, "mirror", miscounted)
    with pytest.raises(rotation_study.StudyError, match="the model counts"):
        rotation_study.check_mirror(grid, samples, [("barrel", 25.0, 1)], tmp_path / "check")


def test_sweep_rows(tmp_path):
    grid = write_grid(tmp_path / "grid")
    samples = rotation_study.read_samples(RATIO_RUNS, 2) | {3: np.zeros(6)}
    temperatures = np.linspace(20.0, 30.0, 11)
    errors = {order: rotation_study.sweep_task((grid, samples, temperatures, order)) for order in rotation_study.ORDERS}
    for order, rows in errors.items():
        assert rows.shape == (7, 11)
        # a sample with equal units is the reference, and shares its error against the node voltages
        assert np.all(rows[2] == 0.0)
        assert np.array_equal(rows[5], rows[6])
        assert np.max(np.abs(rows[:2])) > 1e-4
        assert np.max(np.abs(rows[3:5] - rows[6] - rows[:2])) < 1e-3
    assert not np.allclose(errors["shuffled"][:2], errors["barrel"][:2])


@pytest.mark.parametrize("flip", [False, True])
def test_worst_error_and_its_place(flip):
    temperatures = np.array([0.0, 35.0, 70.0, 75.0])
    errors = np.array([[0.01, -0.05, 0.02, 0.3], [0.02, 0.03, -0.04, -0.1]])
    names = [7, 9]
    if flip:
        errors, names = errors[::-1], names[::-1]
    worst = rotation_study.worst_in(temperatures, errors, names, 0.0, 70.0)
    assert worst["error"] == pytest.approx(-0.05)
    assert worst["temperature"] == 35.0
    assert worst["sample"] == 7
    assert worst["rms"] == pytest.approx(math.sqrt((0.05 ** 2 + 0.03 ** 2) / 2))
    wide = rotation_study.worst_in(temperatures, errors, names, 0.0, 80.0)
    assert (wide["error"], wide["temperature"], wide["sample"]) == (pytest.approx(0.3), 75.0, 7)
    with pytest.raises(rotation_study.StudyError):
        rotation_study.worst_in(temperatures, errors, names, 80.0, 90.0)


def test_peaks_are_apart():
    temperatures = np.arange(10) * 1.0
    errors = np.array([[0, 5, 4.9, 0, 0, 3, 0, 0, 2, 0]])
    assert rotation_study.peaks(temperatures, errors, 3, 1.5) == [1.0, 5.0, 8.0]
