"""Reading the netlist, the block runs' outputs and the noise spectra into the model's parameters."""

import math

import numpy as np
import pytest

from alstherm import model_params
from alstherm.model_params import BlockRunError

CASES = model_params.ROOT / "tests" / "cases"


def test_spice_numbers():
    assert model_params.spice_number("100f") == pytest.approx(1e-13)
    assert model_params.spice_number("100a") == pytest.approx(1e-16)
    assert model_params.spice_number("1.5meg") == pytest.approx(1.5e6)
    assert model_params.spice_number("2M") == pytest.approx(2e-3)
    assert model_params.spice_number("10fF") == pytest.approx(1e-14)
    assert model_params.spice_number("1e-12") == pytest.approx(1e-12)
    with pytest.raises(ValueError):
        model_params.spice_number("{cu}")


def test_capacitor_reader_sorts_the_integrator():
    groups = model_params.read_capacitors((CASES / "sc_integrator_caps.sp").read_text())
    assert [capacitor.name for capacitor in groups["cdv"]] == ["xcdv0", "xcdv1"]
    assert [capacitor.name for capacitor in groups["cbe"]] == ["xcbe"]
    assert [capacitor.name for capacitor in groups["cint"]] == ["xcint0", "cint1"]
    assert [capacitor.name for capacitor in groups["csn"]] == ["cwire_sn"]
    assert groups["cdv"][0].path("xint_p1") == "c.xint_p1.xcdv0.c1"
    assert groups["cdv"][0].value is None
    assert groups["cint"][1].path("xint_p1") == "c.xint_p1.cint1"
    assert groups["cint"][1].value == pytest.approx(1e-16)
    assert groups["csn"][0].value == pytest.approx(1e-14)


def test_capacitor_reader_refuses_a_missing_role():
    text = (CASES / "sc_integrator_caps.sp").read_text().replace("xcbe sn bbe", "xcbe sn bbx")
    with pytest.raises(ValueError, match="bbe"):
        model_params.read_capacitors(text)
    with pytest.raises(ValueError, match="no complete subcircuit"):
        model_params.read_capacitors(text.replace(".ends sc_integrator", ""))


def test_project_integrator_has_sixteen_to_one():
    groups = model_params.read_capacitors(model_params.compose_parents())
    assert (len(groups["cdv"]), len(groups["cbe"]), len(groups["cint"])) == (16, 1, 6)


def test_composed_parents_leave_children_to_the_netlist():
    parents = model_params.compose_parents()
    assert ".include" not in parents.lower()
    assert ".subckt ptat_bias" in parents and ".subckt sc_integrator" in parents


def test_printed_values_drop_plot_names():
    output = "tran18.inp_wins_low = 0.0\nconst.low = -2.5e-03\n@c.xint_p1.xcbe.c1[capacitance] = 9.99e-14\nx = y\n"
    values = model_params.printed_values(output)
    assert values == {"inp_wins_low": 0.0, "low": -2.5e-3, "@c.xint_p1.xcbe.c1[capacitance]": 9.99e-14}
    with pytest.raises(BlockRunError, match="printed no high"):
        model_params.need(values, "high", "comparator.sp")


def test_failed_analyses_are_errors():
    assert model_params.ngspice_errors("Doing analysis at TEMP = 25\nNo. of Data Rows : 1\ne1_p0 = 0.65\n") == []
    assert model_params.ngspice_errors("Warning: Dynamic gmin stepping failed\nNote: True gmin stepping completed\n") == []
    for line in ("Error: no such vector v(e1)", "op simulation(s) aborted", "doAnalyses: TRAN:  Timestep too small",
                 "doAnalyses: iteration limit reached"):
        assert model_params.ngspice_errors(f"Doing analysis\n{line}\n") == [line]


def test_environment_must_name_the_corner(tmp_path):
    header, netlist = tmp_path / "header.spice", tmp_path / "cells.spice"
    header.write_text("* tt\n")
    netlist.write_text("* cells\n")
    environ = {"SIGNOFF_CORNER": "tt", "SIGNOFF_VDD": "1.8", "SIGNOFF_TEMP": "25", "SIGNOFF_HEADER": str(header),
               "SIGNOFF_NETLIST": str(netlist)}
    assert model_params.corner_from_environment(environ).vdd == 1.8
    with pytest.raises(BlockRunError, match="SIGNOFF_HEADER"):
        model_params.corner_from_environment({**environ, "SIGNOFF_HEADER": ""})
    with pytest.raises(BlockRunError, match="missing"):
        model_params.corner_from_environment({**environ, "SIGNOFF_NETLIST": str(tmp_path / "none.spice")})
    with pytest.raises(BlockRunError, match="not a number"):
        model_params.corner_from_environment({**environ, "SIGNOFF_TEMP": "warm"})


def test_parameters_bench_fails_outside_signoff(tmp_path, monkeypatch, capsys):
    for key in ("SIGNOFF_DIR", "SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_TEMP", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(key, raising=False)
    assert model_params.main() == 1
    assert "SIGNOFF_DIR" in capsys.readouterr().err
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert model_params.main() == 1
    assert "SIGNOFF_CORNER" in capsys.readouterr().err
    assert not (tmp_path / "afe_params.txt").exists()


def test_comparator_offset_sign():
    # inp had to sit 2.5 mV below inn to win, so the offset adds +2.5 mV to inp - inn
    values = {"inp_wins_low": 0.0, "inp_wins_high": 1.0, "low": -2.6e-3, "high": -2.4e-3}
    assert model_params.comparator_offset(values) == pytest.approx(2.5e-3)
    with pytest.raises(BlockRunError, match="does not tip"):
        model_params.comparator_offset({**values, "inp_wins_high": 0.0})


# noise spectra

def flat(level, low, high, points=200):
    frequency = np.geomspace(low, high, points)
    return frequency, np.full(points, level)


def test_white_noise_stays_white_over_a_reading():
    # 1e-12 V2/Hz up to 100 MHz is 10 mV rms, sampled afresh each cycle
    frequency, density = flat(1e-12, 1.0, 1e8)
    assert model_params.reading_noise(frequency, density) == pytest.approx(1e-2, rel=0.05)


def test_slow_noise_counts_in_full_over_a_reading():
    # 1 mV rms between 1 and 2 Hz moves a whole reading, worth sqrt(N) mV as white per-cycle noise
    frequency = np.geomspace(1.0, 1e8, 2000)
    density = np.where(frequency < 2.0, 1e-6, 1e-30)
    expected = math.sqrt(model_params.READING_CYCLES) * 1e-3
    assert model_params.reading_noise(frequency, density) == pytest.approx(expected, rel=0.1)


def test_cds_takes_out_slow_noise_only():
    slow_frequency = np.geomspace(1.0, 1e8, 2000)
    slow = np.where(slow_frequency < 100.0, 1e-8, 1e-30)
    # 1 mV below 100 Hz, and 10 us apart: sqrt(1e-8 * (2 pi 10 us)^2 * 100^3 / 3), 3.6 uV
    assert model_params.cds_noise(slow_frequency, slow, slow) == pytest.approx(3.63e-6, rel=0.05)
    fast = np.where(slow_frequency > 1e7, 1e-14, 1e-30)
    total = 1e-14 * (1e8 - 1e7)
    assert model_params.cds_noise(slow_frequency, fast, fast) == pytest.approx(math.sqrt(2 * total), rel=0.05)


def test_garbled_spectrum_is_refused(tmp_path):
    path = tmp_path / "noise.txt"
    path.write_text("1 1e-6\n1 2e-6\n")
    with pytest.raises(BlockRunError):
        model_params.read_spectrum(path)
    path.write_text("1 1e-6 3\n2 2e-6 4\n")
    with pytest.raises(BlockRunError):
        model_params.read_spectrum(path)
    path.write_text("1 1e-6\n10 1e-7\n")
    frequency, density = model_params.read_spectrum(path)
    assert density[0] == pytest.approx(1e-12)


# the core's fit

def six_phases(temp=25.0, unit=160e-9, saturation=1e-17, beta=(12.0, 13.0)):
    thermal = model_params.thermal_voltage(temp)
    units = unit * (1 + np.array([1e-3, -2e-3, 0.5e-3, 0.0, 1.5e-3, -1e-3]))
    phases = []
    for current in units:
        collector1 = current * beta[0] / (beta[0] + 1)
        collector5 = (units.sum() - current) * beta[1] / (beta[1] + 1)
        phases.append({"e1": thermal * math.log(collector1 / saturation), "e5": thermal * math.log(collector5 / saturation),
                       "i1": current})
    replicas = {"beta_q1": beta[0], "beta_q5": beta[1], "rep1_v": 0.6, "rep5_v": 0.6 + thermal * math.log(5.0),
                "rep1_ic": 1e-7, "rep5_ic": 5e-7}
    return phases, replicas, units


def test_core_fit_recovers_the_devices():
    phases, replicas, units = six_phases()
    fitted, error = model_params.fit_core(phases, 170e-9, replicas, 25.0)
    assert error < 1e-9
    assert fitted["emission"] == pytest.approx(1.0, abs=1e-9)
    assert fitted["is_q1_a"] == pytest.approx(1e-17, rel=1e-6)
    assert fitted["mirror_ratio"] == pytest.approx(units.mean() / 170e-9)
    assert fitted["unit_error1"] == pytest.approx(units[1] / units.mean() - 1)


@pytest.mark.parametrize("phase, shift", [(0, 4e-6), (5, -7e-6), (2, 7e-6), (0, -4e-6)])
def test_core_fit_reports_its_worst_emitter(phase, shift):
    phases, replicas, _ = six_phases()
    phases[phase]["e5"] += shift
    other = 5 - phase
    phases[other]["e5"] -= shift / 2
    _, error = model_params.fit_core(phases, 170e-9, replicas, 25.0)
    # the log-mean fit moves every phase by the shifts' mean, and the largest miss is the shifted phase's
    mean = (shift - shift / 2) / 6
    assert error == pytest.approx(abs(shift - mean), rel=1e-3)
