"""The charge per transfer from the modulator's transient, on synthetic waveforms with known charges."""

import numpy as np
import pytest

from alstherm import model_params, transfer_charge
from alstherm.waveform import Waveforms

VDD = 1.8
VCM = 0.82
CAPACITANCE = {"cdv": 1.6e-12, "cbe": 1e-13, "cint": 6e-13, "csn": 1e-14}
GAIN = 2000.0
EMITTERS = [(0.600 + 0.001 * k, 0.640 + 0.0005 * k) for k in range(6)]
DECISIONS = [1, 0, 1, 1, 0, 0, 1, 0, 1, 0, 0, 1]
AFTER_DVBE, AFTER_VBE, FIRST = 60e-18, -10e-18, -150e-18


def known_charges(decisions, after_dvbe=AFTER_DVBE, after_vbe=AFTER_VBE, first=FIRST):
    """C_int's charge at the end of each phi2 from the model's equation, and the extra charge of each cycle."""
    leak = (CAPACITANCE["cdv"] + CAPACITANCE["cbe"] + CAPACITANCE["csn"]) / (CAPACITANCE["cint"] * (1 + GAIN))
    charge, extras = [0.0], []
    for cycle, decision in enumerate(decisions):
        e1, e5 = EMITTERS[transfer_charge.ORDER[cycle]]
        moved = -CAPACITANCE["cdv"] * (e5 - e1) if decision else CAPACITANCE["cbe"] * e5
        extra = first if cycle == 0 else after_dvbe if decisions[cycle - 1] else after_vbe
        extras.append(extra)
        charge.append((charge[-1] + moved + extra) / (1 + leak))
    return np.array(charge), np.array(extras)


def write_table(path, decisions, charge, period=20e-6, start=2e-6, drop=(), sel_extra=None):
    """clk, dv, vint, ci, p1e and sel as the transient writes them, on a 10 ns grid.

    In phi1 vint sits at vcm and ci away from it, so a reading taken in the wrong phase shows.
    """
    cycles = len(decisions)
    time = np.arange(0, start + (cycles + 1) * period + 1e-6, 10e-9)
    since = time - start
    index = np.floor(since / period).astype(int)
    high = (since >= 0) & (since % period < period / 2)
    phase1 = (since >= 10e-9) & ((since - 10e-9) % period < period / 2)
    # cycle k runs from edge k; the reset cycle is 0 and counted cycle c is c + 1
    counted = np.clip(index - 1, 0, cycles - 1)
    settled = np.clip(np.where(phase1, index - 1, index), 0, cycles)
    held = charge[settled]
    ci = np.where(phase1, VCM - held / CAPACITANCE["cint"] - 0.003, VCM - 1e-5)
    vint = np.where(phase1, VCM, ci + held / CAPACITANCE["cint"])
    dv = np.where(index >= 1, np.array(decisions)[counted], 1) * VDD
    columns = {"time": time, "clk": high * VDD, "dv": dv, "vint": vint, "ci": ci,
               "p1e": (phase1 & (index >= 0)) * VDD}
    units = np.array(transfer_charge.ORDER)[counted]
    for k in range(6):
        level = (np.where(index >= 1, units, 0) == k) * VDD
        if sel_extra is not None and k == sel_extra:
            level = np.full_like(level, VDD)
        columns[f"sel{k}"] = level
    names = [name for name in columns if name not in drop]
    np.savetxt(path, np.column_stack([columns[name] for name in names]), header=" ".join(names), comments=" ")
    return path


def measure(path):
    return transfer_charge.transfers(Waveforms(path, transfer_charge.NEEDED), CAPACITANCE, GAIN, EMITTERS)


def test_known_charges_come_back(tmp_path):
    charge, extras = known_charges(DECISIONS)
    measured = measure(write_table(tmp_path / "transfers.txt", DECISIONS, charge))
    assert measured["cycles"] == len(DECISIONS)
    assert measured["decisions"].tolist() == [bool(d) for d in DECISIONS]
    assert measured["units"].tolist() == list(transfer_charge.ORDER[:len(DECISIONS)])
    assert measured["charge"] == pytest.approx(charge, abs=1e-21)
    assert measured["extra"] == pytest.approx(extras, abs=1e-21)


@pytest.mark.parametrize("after_dvbe, after_vbe", [(60e-18, -10e-18), (-10e-18, 60e-18)])
def test_fit_groups_by_the_previous_transfer(tmp_path, after_dvbe, after_vbe):
    charge, _ = known_charges(DECISIONS, after_dvbe, after_vbe)
    fitted = transfer_charge.fit_charges(measure(write_table(tmp_path / "transfers.txt", DECISIONS, charge)))
    assert fitted["charge_after_dvbe_coulomb"] == pytest.approx(after_dvbe, abs=1e-21)
    assert fitted["charge_after_vbe_coulomb"] == pytest.approx(after_vbe, abs=1e-21)
    assert fitted["charge_first_coulomb"] == pytest.approx(FIRST, abs=1e-21)


def test_a_slower_clock_reads_the_same(tmp_path):
    charge, extras = known_charges(DECISIONS)
    measured = measure(write_table(tmp_path / "transfers.txt", DECISIONS, charge, period=40e-6))
    assert measured["extra"] == pytest.approx(extras, abs=1e-21)


def test_a_rare_kind_takes_the_mean_of_all(tmp_path, capsys):
    decisions = [1, 0, 0, 0, 0, 0, 0, 1, 0, 0, 0, 0]
    charge, extras = known_charges(decisions)
    fitted = transfer_charge.fit_charges(measure(write_table(tmp_path / "transfers.txt", decisions, charge)))
    assert fitted["charge_after_dvbe_coulomb"] == pytest.approx(np.mean(extras[1:]), abs=1e-21)
    assert fitted["charge_after_vbe_coulomb"] == pytest.approx(AFTER_VBE, abs=1e-21)
    assert "2 of 11 cycles follow a dVBE transfer" in capsys.readouterr().err


def test_fit_fails_on_too_few_cycles_or_garbage():
    with pytest.raises(ValueError, match="too few"):
        transfer_charge.fit_charges({"extra": [1e-17] * 4, "decisions": [True, False] * 2})
    with pytest.raises(ValueError, match="not a number"):
        transfer_charge.fit_charges({"extra": [np.nan] * 12, "decisions": [True, False] * 6})


def test_garbled_tables_fail(tmp_path):
    charge, _ = known_charges(DECISIONS)
    with pytest.raises(ValueError, match="ci"):
        measure(write_table(tmp_path / "no_ci.txt", DECISIONS, charge, drop=("ci",)))
    with pytest.raises(ValueError, match="one-hot"):
        measure(write_table(tmp_path / "two_units.txt", DECISIONS, charge, sel_extra=3))
    with pytest.raises(FileNotFoundError):
        measure(tmp_path / "none.txt")

    good = write_table(tmp_path / "good.txt", DECISIONS, charge)
    lines = good.read_text().splitlines()
    lines[500] = lines[500].replace(lines[500].split()[3], "garbled", 1)
    (tmp_path / "garbled.txt").write_text("\n".join(lines) + "\n")
    with pytest.raises(ValueError):
        measure(tmp_path / "garbled.txt")

    flat = tmp_path / "flat.txt"
    header = " ".join(["time", *transfer_charge.NEEDED])
    flat.write_text(f" {header}\n" + "".join(f" {moment:g}" + " 1.8" * len(transfer_charge.NEEDED) + "\n"
                                            for moment in (0.0, 1e-6, 2e-6)))
    with pytest.raises(ValueError, match="three edges"):
        measure(flat)


def test_modulator_lines_leave_out_the_core():
    lines = transfer_charge.modulator_lines(transfer_charge.TOP.read_text())
    names = [line.split()[0].lower() for line in lines]
    assert "xcore" not in names
    assert {"xbias", "xint", "xcmp", "xphase"} <= set(names)
    assert not any("vss" in line.split() for line in lines)
    assert "xint vdd 0 e1 e5 vcm" in " ".join(lines)
    twice = transfer_charge.TOP.read_text().replace(".ends alstherm_afe",
                                                    "xcore2 vdd vss vbp vbpc a b c d e f g h bipolar_core\n.ends alstherm_afe")
    with pytest.raises(ValueError, match="2 bipolar_core"):
        transfer_charge.modulator_lines(twice)


def test_drives_follow_the_controller():
    assert transfer_charge.pwl([(0.0, 0), (1e-6, 1), (2e-6, 1)], 1.8) == "pwl(0 0 1e-06 0 1.001e-06 1.8)"
    lines = transfer_charge.drive_lines(1.8, 3)
    sel1 = next(line for line in lines if line.startswith("vsel_in1 "))
    # unit 1 feeds e1 in counted cycle 1, which starts at the third rising edge
    start = transfer_charge.FIRST_EDGE + 2 * transfer_charge.PERIOD + transfer_charge.DRIVE_DELAY
    assert f"{start:.9g} 0 {start + transfer_charge.DRIVE_EDGE:.9g} 1.8" in sel1
    reset = next(line for line in lines if line.startswith("vrst "))
    assert reset.startswith("vrst rst_source 0 pwl(0 1.8 ")
    with pytest.raises(ValueError):
        transfer_charge.drive_lines(1.8, len(transfer_charge.ORDER) + 1)


def test_model_emitters_follow_the_unit_current():
    parameters = model_params.read_parameters(model_params.ROOT / "tests" / "cases" / "afe_params_ideal.txt")
    emitters = transfer_charge.model_emitters(parameters)
    thermal = model_params.thermal_voltage(25.0)
    # 0.16 uA on e1 and 0.8 uA on e5, Is 1e-17 A, ideal beta
    assert emitters[0][0] == pytest.approx(thermal * np.log(0.16e-6 / 1e-17), abs=1e-9)
    assert emitters[0][1] - emitters[0][0] == pytest.approx(thermal * np.log(5), abs=1e-9)
