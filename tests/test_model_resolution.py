"""The resolution figure from the readings of seeded conversions against the noise-free one."""

import pytest

from alstherm import reading, resolution

PARAMETERS = {"cdv_f": 1.6e-12, "cbe_f": 1e-13, "cint_f": 6e-13}
FIT = reading.Fit(a=624.0, b=291.0, alpha=15.76, x_25=15.36)


def conversion(count, residue=0.0, cycles=4092, vbe=0.64, dvbe=0.042):
    return {"count": count, "cycles": cycles, "vint_start": 0.8, "vint_end": 0.8 + residue, "vbe": vbe, "dvbe": dvbe}


def test_one_count_is_a_step_of_the_fit():
    exact = conversion(2088)
    reference, from_count, from_residue = resolution.resolution(FIT, PARAMETERS, exact, [conversion(2089)] * 3)
    mu = 2088 / 4092
    step = resolution.temperature(FIT, mu + 1 / 4092) - resolution.temperature(FIT, mu)
    assert reference == pytest.approx(resolution.temperature(FIT, mu))
    assert from_count == pytest.approx(abs(step), rel=1e-6)
    assert from_residue == pytest.approx(from_count, rel=1e-6)
    assert 0.1 < abs(step) < 0.2


def test_residue_takes_out_the_count_step():
    # a residue of one VBE step's charge over C_int, up, returns the reading to where it was
    exact = conversion(2088)
    full_scale = (PARAMETERS["cbe_f"] * 0.64 + PARAMETERS["cdv_f"] * 0.042) / PARAMETERS["cint_f"]
    noisy = [conversion(2089, residue=full_scale), conversion(2087, residue=-full_scale)]
    _, from_count, from_residue = resolution.resolution(FIT, PARAMETERS, exact, noisy)
    assert from_count > 0.1
    assert from_residue < 1e-9


def test_rms_is_not_a_mean():
    exact = conversion(2088)
    _, up_down, _ = resolution.resolution(FIT, PARAMETERS, exact, [conversion(2089), conversion(2087)])
    assert up_down > 0.1


def test_no_readings_is_an_error():
    with pytest.raises(ValueError):
        resolution.rms([])
    with pytest.raises(ValueError):
        resolution.rms([0.1, float("nan")])
