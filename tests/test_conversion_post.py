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
    assert result["fb_to_strobe_ns"] == pytest.approx(300, abs=10)
    assert result["sel_to_phi1_end_us"] == pytest.approx(10.0 - 1.2 - 0.01, abs=0.01)
    assert result["dv_to_phi2_us"] == pytest.approx(10.3 - 1.2 - 0.02, abs=0.01)


@pytest.mark.parametrize("cycle", [3, 90])
def test_strobe_before_fb_opens_is_the_worst_cycle(tmp_path, fit, cycle):
    (result,) = run(tmp_path, fit, early_strobe=(cycle, 0.5e-6))
    assert result["fb_to_strobe_ns"] == pytest.approx(-100, abs=10)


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


def test_count_that_differs_from_the_decisions_fails(tmp_path, fit):
    with pytest.raises(ValueError, match="counted"):
        run(tmp_path, fit, count_error=1)


def test_stuck_pointer_fails(tmp_path, fit):
    with pytest.raises(ValueError, match="pointer"):
        run(tmp_path, fit, stuck_from=40)


def test_two_units_on_e1_fail(tmp_path, fit):
    with pytest.raises(ValueError, match="one-hot"):
        run(tmp_path, fit, extra_sel=(7, 3))


@pytest.mark.parametrize("order", ["dem", "barrel"])
def test_other_orders_are_followed(tmp_path, fit, order):
    path = tmp_path / "conversion.txt"
    ideal_loop.write(path, order=order)
    waves = Waveforms(path, conversion_post.NEEDED)
    (edges,) = conversion_post.conversions(waves, 0.9)
    assert conversion_post.analyse(waves, edges, 0.9, fit, order=order)["count"] > 0
    # the same waveforms break the default order
    with pytest.raises(ValueError, match="shuffled order"):
        conversion_post.analyse(waves, edges, 0.9, fit)


def test_shuffled_waveforms_break_barrel_order(tmp_path, fit):
    (result,) = run(tmp_path, fit)
    assert result["count"] > 0
    waves = Waveforms(tmp_path / "conversion.txt", conversion_post.NEEDED)
    (edges,) = conversion_post.conversions(waves, 0.9)
    with pytest.raises(ValueError, match="barrel order"):
        conversion_post.analyse(waves, edges, 0.9, fit, order="barrel")


def test_expected_units_of_every_order():
    decisions = np.array([1, 0, 1, 1, 0, 0, 1, 1, 1, 1, 1, 1, 1, 0], dtype=bool)
    assert conversion_post.expected_units(decisions, "shuffled").tolist() == [0, 1, 2, 3, 4, 5, 1, 2, 3, 4, 5, 0, 1, 2]
    assert conversion_post.expected_units(decisions, "barrel").tolist() == [0, 1, 2, 3, 4, 5, 1, 2, 3, 4, 5, 0, 2, 3]
    assert conversion_post.expected_units(decisions, "dem").tolist() == [0, 1, 1, 2, 3, 3, 3, 4, 5, 0, 1, 2, 3, 4]
    with pytest.raises(ValueError, match="unknown"):
        conversion_post.expected_units(decisions, "nokit")


def test_shuffled_order_rotates_every_clock():
    # the controller's first 36 units, as its testbench writes them out
    units = conversion_post.shuffled_units(4092)
    assert "".join(map(str, units[:36])) == "012345123450123450345012450123210543"
    groups = units.reshape(-1, 6)
    assert all(sorted(group) == list(range(6)) for group in groups)
    assert np.all(np.diff(units) != 0)
    # every start, both directions and every jump are used
    steps = np.diff(units) % 6
    assert {1, 5} <= set(steps[np.arange(len(steps)) % 6 != 5])
    assert set(steps[np.arange(len(steps)) % 6 == 5]) == {1, 2, 3, 4, 5}
    assert len({tuple(group) for group in groups}) == 12
    # and the sequence of groups has no period of up to half a conversion
    assert all(np.any(groups[period:] != groups[:-period]) for period in range(1, len(groups) // 2 + 1))


@pytest.mark.parametrize("tails", [{3: 80.0, 90: 30.0}, {3: 30.0, 90: 80.0}])
def test_settling_is_the_worst_cycle_in_either_order(tmp_path, fit, tails):
    (result,) = run(tmp_path, fit, e1_tail=tails)
    assert result["e1_settle_uv"] == pytest.approx(80.0, rel=0.01)
    assert result["e5_settle_uv"] == pytest.approx(0.0, abs=0.01)
    assert result["settling"]["e1"][3] == pytest.approx(tails[3], rel=0.01)


@pytest.mark.parametrize("idle", [{"e5": 0.39}, {"e1": 0.62}, {"vint": 1.75}, {"vint": 0.0}])
def test_idle_state_off_its_running_values_fails(tmp_path, fit, idle):
    with pytest.raises(ValueError, match="before start"):
        run(tmp_path, fit, idle=idle)


def test_idle_state_is_printed(tmp_path, fit):
    (result,) = run(tmp_path, fit, idle={"e5": 0.6405})
    assert result["idle_e5_v"] == pytest.approx(0.6405, abs=1e-6)
    assert result["idle_vint_v"] == pytest.approx(0.8, abs=1e-6)
