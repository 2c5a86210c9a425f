"""The alstherm_afe model with the controller in Icarus: a known answer and its parameters file."""

import math

import pytest

from alstherm import model_conversion, model_params, reading

from icarus import tool

CASES = model_params.ROOT / "tests" / "cases"
IDEAL = CASES / "afe_params_ideal.txt"


@pytest.fixture(scope="module")
def image(tmp_path_factory):
    tool("iverilog")
    tool("vvp")
    return model_conversion.compile_bench(tmp_path_factory.mktemp("model"))


def ideal_answer(parameters):
    """VBE, dVBE and mu of the ideal parameters, worked out here from the device equations."""
    thermal = model_params.thermal_voltage(parameters["temperature_c"])
    unit = parameters["bias_dvbe_v"] / parameters["rb_ohm"]
    vbe = thermal * math.log(5 * unit / parameters["is_q5_a"])
    dvbe = vbe - thermal * math.log(unit / parameters["is_q1_a"])
    alpha = parameters["cdv_f"] / parameters["cbe_f"]
    return vbe, dvbe, alpha * dvbe / (vbe + alpha * dvbe)


@pytest.mark.parametrize("rotations", [16, 101])
def test_count_and_residue_give_mu(image, rotations):
    parameters = model_params.read_parameters(IDEAL)
    vbe, dvbe, mu = ideal_answer(parameters)
    result = model_conversion.run(image, IDEAL, rotations)
    cycles = 6 * rotations
    assert result["cycles"] == cycles
    assert abs(result["count"] / cycles - mu) <= 1 / cycles

    # count and residue from the expected emitters, so a wrong emitter, alpha or residue sign shows
    residue = result["vint_end"] - result["vint_start"]
    mu_residue = reading.mu_from_count(result["count"], cycles, residue, vbe, dvbe, alpha=16.0, cint_over_cu=6.0)
    assert mu_residue == pytest.approx(mu, abs=1e-7)
    assert abs(result["count"] / cycles - mu) > 1e-5
    assert result["vbe"] == pytest.approx(vbe, abs=1e-9)
    assert result["dvbe"] == pytest.approx(dvbe, abs=1e-9)


def test_dem_mode_gives_the_same_mu(image):
    parameters = model_params.read_parameters(IDEAL)
    result = model_conversion.run(image, IDEAL, 16, dem_mode=True)
    assert model_conversion.mu_from_conversion(result, parameters) == pytest.approx(ideal_answer(parameters)[2], abs=1e-7)


def test_noise_moves_the_count_by_seed(image, tmp_path):
    noisy = tmp_path / "noisy.txt"
    noisy.write_text(IDEAL.read_text().replace("noise_dvbe_v 0", "noise_dvbe_v 0.05"))
    counts = {model_conversion.run(image, noisy, 16, seed=seed)["count"] for seed in range(1, 6)}
    again = model_conversion.run(image, noisy, 16, seed=1)["count"]
    assert len(counts) > 1
    assert again == model_conversion.run(image, noisy, 16, seed=1)["count"]


@pytest.mark.parametrize("change", [
    ("temperature_c 25", "temperature_c 25\nbogus_v 1"),
    ("vcm_v 0.8\n", ""),
    ("ota_gain 1e12", "ota_gain 1e12x"),
    ("ota_gain 1e12", "ota_gain"),
])
def test_garbled_parameters_stop_the_model(image, tmp_path, change):
    garbled = tmp_path / "garbled.txt"
    garbled.write_text(IDEAL.read_text().replace(*change))
    with pytest.raises(model_conversion.ConversionError, match="FATAL"):
        model_conversion.run(image, garbled, 1)
    with pytest.raises(ValueError):
        model_params.read_parameters(garbled)


def test_missing_parameters_file_stops_the_model(image, tmp_path):
    with pytest.raises(model_conversion.ConversionError, match="cannot open"):
        model_conversion.run(image, tmp_path / "none.txt", 1)
    with pytest.raises(FileNotFoundError):
        model_params.read_parameters(tmp_path / "none.txt")


def test_conversion_96_returns_the_agreement_figures(tmp_path):
    result = model_conversion.conversion_96(IDEAL, tmp_path)
    assert result["cycles"] == 96
    assert result["mu"] == pytest.approx(ideal_answer(model_params.read_parameters(IDEAL))[2], abs=1e-7)
    assert result["vint_start"] == pytest.approx(0.8, abs=1e-9)


def test_testbench_output_must_be_complete():
    good = "count = 49\ncycles = 96\nvint_start = 0.8\nvint_end = 0.81\nvbe = 0.64\ndvbe = 0.04\n"
    assert model_conversion.parse_conversion(good)["count"] == 49
    with pytest.raises(model_conversion.ConversionError, match="vint_end"):
        model_conversion.parse_conversion(good.replace("vint_end = 0.81\n", ""))
    with pytest.raises(model_conversion.ConversionError):
        model_conversion.parse_conversion(good.replace("count = 49", "count = 97"))
    with pytest.raises(model_conversion.ConversionError):
        model_conversion.parse_conversion(good + "count = 50\n")


def test_written_parameters_read_back(tmp_path):
    parameters = model_params.read_parameters(IDEAL)
    path = tmp_path / "again.txt"
    model_params.write_parameters(path, parameters, "a test")
    assert model_params.read_parameters(path) == parameters
    del parameters["noise_sn_v"]
    with pytest.raises(ValueError, match="noise_sn_v"):
        model_params.write_parameters(path, parameters, "a test")


def with_charges(tmp_path, after_dvbe=0.0, after_vbe=0.0, first=0.0):
    path = tmp_path / "charges.txt"
    text = IDEAL.read_text()
    for name, value in (("charge_after_dvbe_coulomb", after_dvbe), ("charge_after_vbe_coulomb", after_vbe),
                        ("charge_first_coulomb", first)):
        text = text.replace(f"{name} 0\n", f"{name} {value!r}\n")
    path.write_text(text)
    return path


def mu_shift(image, path, parameters):
    """mu from count and residue less the ideal mu, in units of one cycle's charge over Cbe (VBE + alpha dVBE)."""
    vbe, dvbe, mu = ideal_answer(parameters)
    result = model_conversion.run(image, path, 16)
    residue = result["vint_end"] - result["vint_start"]
    shift = reading.mu_from_count(result["count"], 96, residue, vbe, dvbe, alpha=16.0, cint_over_cu=6.0) - mu
    return result, shift * 96 * parameters["cbe_f"] * (vbe + 16 * dvbe)


def test_leftover_charge_of_every_cycle(image, tmp_path):
    # the same charge after either kind, and in the first cycle, lowers mu by 96 cycles of it
    parameters = model_params.read_parameters(IDEAL)
    _, moved = mu_shift(image, with_charges(tmp_path, 3e-17, 3e-17, 3e-17), parameters)
    assert moved == pytest.approx(-96 * 3e-17, rel=1e-4)
    _, moved = mu_shift(image, with_charges(tmp_path, 3e-17, 3e-17, 0.0), parameters)
    assert moved == pytest.approx(-95 * 3e-17, rel=1e-4)
    _, moved = mu_shift(image, with_charges(tmp_path, first=-1.5e-16), parameters)
    assert moved == pytest.approx(1.5e-16, rel=1e-4)


@pytest.mark.parametrize("after_dvbe, after_vbe", [(5e-17, 0.0), (0.0, 5e-17)])
def test_leftover_charge_follows_the_transfer_before(image, tmp_path, after_dvbe, after_vbe):
    # cycles 2 to 96 follow a dVBE transfer 95 - count times, or one fewer when the last is dVBE
    parameters = model_params.read_parameters(IDEAL)
    result, moved = mu_shift(image, with_charges(tmp_path, after_dvbe, after_vbe), parameters)
    after_dvbe_cycles = -moved / 5e-17 if after_dvbe else 95 - (-moved / 5e-17)
    assert min(abs(after_dvbe_cycles - (96 - result["count"] - last)) for last in (0, 1)) < 0.01
