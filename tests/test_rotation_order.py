"""Worst reading error of four rotation orders in a behavioural loop with mismatched units.

The figures gate nothing. Only a simulation that cannot run, or fails its own checks, fails the test.
"""

import re
import subprocess
from pathlib import Path

import numpy as np

from alstherm import reading
from alstherm.conversion_post import shuffled_units
from icarus import compile_bench, tool

ROOT = Path(__file__).resolve().parents[1]
BUILD = ROOT / "build" / "rtl"
SOURCES = [ROOT / "tests" / "rotation_loop_tb.sv", ROOT / "rtl" / "alstherm_ctrl.sv"]

SEED = 1
UNIT_SIGMA = 0.005
ROTATIONS = 682
CYCLES = 6 * ROTATIONS
MU_FIRST = 0.45
MU_LAST = 0.60

# Icarus sweep, closed loop: steps of 2e-4 (0.82/N), then 41 points over one step either
# side of each order's worst point
POINTS = 751
REFINE_POINTS = 41

# The worst errors sit on narrow peaks, so the orders that do not depend on dv are swept
# again here at 2.5e-6 with the pointer sequence that the controller produced.
FINE_STEP = 2.5e-6

THERMAL_VOLTAGE = 0.025693
ALPHA = 16.0
DEGREES_PER_MU = 640.0
ORDERS = ("modulo6", "barrel", "dem_mode", "shuffled")
# orders that do not depend on dv, with their column in the point log
FIXED_ORDERS = {"modulo6": 1, "barrel": 2, "shuffled": 4}


def unit_errors_ppm():
    errors = np.random.default_rng(SEED).normal(0.0, UNIT_SIGMA, 6)
    return [round(error * 1e6) for error in errors]


def loop_errors(mu, sequence, errors_ppm):
    """Signed reading error in degrees for each mu, same loop as rotation_loop_tb.sv."""
    current = 1.0 + np.array(errors_ppm) * 1e-6
    large = current.sum() - current
    delta_vbe = THERMAL_VOLTAGE * np.log(large / current)
    vbe_offset = THERMAL_VOLTAGE * np.log(large / 5.0)
    vbe_nominal = ALPHA * THERMAL_VOLTAGE * np.log(5.0) * (1.0 - mu) / mu

    residue = np.zeros_like(mu)
    vbe_transfers = np.zeros_like(mu)
    for unit in sequence:
        high = residue > 0.0
        residue = np.where(high, residue - ALPHA * delta_vbe[unit], residue + (vbe_nominal + vbe_offset[unit]))
        vbe_transfers += ~high

    full_scale = vbe_nominal + vbe_offset.mean() + ALPHA * delta_vbe.mean()
    reference = ALPHA * delta_vbe.mean() / full_scale
    estimate = (vbe_transfers - residue / full_scale) / len(sequence)
    return DEGREES_PER_MU * (estimate - reference)


def test_rotation_orders(tmp_path):
    image = compile_bench(BUILD / "rotation_loop_tb.vvp", SOURCES)

    errors_ppm = unit_errors_ppm()
    trace = tmp_path / "pointer_trace.txt"
    point_log = tmp_path / "points.txt"
    result = subprocess.run(
        [tool("vvp"), "-n", str(image), f"+rotations={ROTATIONS}", f"+points={POINTS}",
         f"+refine_points={REFINE_POINTS}", f"+trace={trace}", f"+point_log={point_log}",
         *[f"+unit{k}_ppm={error}" for k, error in enumerate(errors_ppm)]],
        capture_output=True, text=True,
    )
    assert result.returncode == 0, result.stdout + result.stderr
    log = result.stdout
    assert re.search(r"^failures = 0$", log, re.MULTILINE), log
    assert re.search(rf"^points = {POINTS + len(ORDERS) * REFINE_POINTS}$", log, re.MULTILINE), log

    # the controller's pointers, and the shuffled one against its mirror in the conversion post script
    trace_units = np.loadtxt(trace, dtype=int)
    assert trace_units.shape == (CYCLES, 2)
    sequences = {"modulo6": np.arange(CYCLES) % 6, "barrel": trace_units[:, 0], "shuffled": trace_units[:, 1]}
    assert set(sequences["barrel"]) == set(range(6))
    assert np.array_equal(sequences["shuffled"], shuffled_units(CYCLES))

    # both loop models on the same points
    points = np.loadtxt(point_log)
    assert points.shape == (POINTS + len(ORDERS) * REFINE_POINTS, len(ORDERS) + 1)
    for order, column in FIXED_ORDERS.items():
        here = loop_errors(points[:, 0], sequences[order], errors_ppm)
        assert np.max(np.abs(here - points[:, column])) < 1e-6, order

    # the product's range, 0 to 70 C, through the committed fit
    fit = reading.load_fit()

    def in_range(mu):
        temperature = fit.reading(reading.x_from_mu(mu))
        return (temperature >= 0.0) & (temperature <= 70.0)

    worst, worst_in_range = {}, {}
    for column, order in enumerate(ORDERS, start=1):
        errors = np.abs(points[:, column])
        index = np.argmax(errors)
        worst[order] = (errors[index], points[index, 0], "Icarus")
        worst_in_range[order] = np.max(errors[in_range(points[:, 0])])

    fine_mu = MU_FIRST + FINE_STEP * np.arange(round((MU_LAST - MU_FIRST) / FINE_STEP) + 1)
    for order in FIXED_ORDERS:
        fine = np.abs(loop_errors(fine_mu, sequences[order], errors_ppm))
        index = np.argmax(fine)
        if fine[index] > worst[order][0]:
            worst[order] = (fine[index], fine_mu[index], "fine sweep")
        worst_in_range[order] = max(worst_in_range[order], np.max(fine[in_range(fine_mu)]))

    print()
    print(f"unit errors (ppm, seed {SEED}): {errors_ppm}")
    print(f"N = {CYCLES}, mu {MU_FIRST} to {MU_LAST}, Icarus steps {(MU_LAST - MU_FIRST) / (POINTS - 1):.1e}"
          f" refined around each worst point, fine sweep {FINE_STEP:.1e}")
    print("order      worst error (C)   at mu      from         worst from 0 to 70 C (C)")
    for order in ORDERS:
        error, mu, source = worst[order]
        print(f"{order:10s} {error:15.4f}   {mu:.6f}   {source:10s}   {worst_in_range[order]:.4f}")
