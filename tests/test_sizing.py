import pytest

from alstherm import sizing


def test_weak_inversion_needs_a_wider_device():
    strong, vgs_strong, _ = sizing.size("nfet_01v8", 8, 160e-9, 4)
    weak, vgs_weak, _ = sizing.size("nfet_01v8", 18, 160e-9, 4)
    assert weak > 2 * strong
    assert vgs_weak < vgs_strong


def test_width_scales_with_current():
    one, _, _ = sizing.size("pfet_01v8", 6, 100e-9, 8)
    two, _, _ = sizing.size("pfet_01v8", 6, 200e-9, 8)
    assert two == pytest.approx(2 * one, rel=1e-9)


def test_pfet_needs_more_gate_drive_than_nfet():
    _, vgs_n, _ = sizing.size("nfet_01v8", 6, 100e-9, 8)
    _, vgs_p, _ = sizing.size("pfet_01v8", 6, 100e-9, 8)
    assert vgs_p > vgs_n + 0.2


def test_refuses_unknown_length_and_gm_id():
    with pytest.raises(ValueError):
        sizing.size("nfet_01v8", 10, 1e-7, 3.3)
    with pytest.raises(ValueError):
        sizing.size("nfet_01v8", 60, 1e-7, 4)
