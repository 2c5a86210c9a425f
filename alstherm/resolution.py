"""Resolution of a 4092-cycle reading: the model with its parameters and noise from block runs at the corner."""

import sys

import numpy as np

from . import model_conversion, model_params, reading

ROTATIONS = 682
SEEDS = range(1, 61)


def temperature(fit, mu):
    return float(fit.reading(reading.x_from_mu(mu)))


def rms(values):
    values = np.asarray(values, dtype=float)
    if len(values) == 0 or not np.all(np.isfinite(values)):
        raise ValueError(f"no rms of {values}")
    return float(np.sqrt(np.mean(values ** 2)))


def resolution(fit, parameters, exact, noisy):
    """rms over the seeds of the reading from the count alone, and from count and residue, against the
    reading of the same conversion with the noise off, from its count and residue."""
    reference = temperature(fit, model_conversion.mu_from_conversion(exact, parameters))
    from_count = [temperature(fit, result["count"] / result["cycles"]) - reference for result in noisy]
    from_residue = [temperature(fit, model_conversion.mu_from_conversion(result, parameters)) - reference
                    for result in noisy]
    return reference, rms(from_count), rms(from_residue)


def main():
    try:
        folder = model_params.run_folder()
        fit = reading.load_fit()
        path, parameters, report = model_params.make_parameters_file(folder)
        image = model_conversion.compile_bench(folder)
        exact = model_conversion.run(image, path, ROTATIONS)
        noisy = [model_conversion.run(image, path, ROTATIONS, seed=seed) for seed in SEEDS]
        reference, from_count, from_residue = resolution(fit, parameters, exact, noisy)
    except (OSError, ValueError, RuntimeError) as error:
        print(f"resolution: {error}", file=sys.stderr)
        return 1

    print(f"ota_gain = {parameters['ota_gain']:.1f}")
    print(f"comparator_offset_mv = {parameters['comparator_offset_v'] * 1e3:.4f}")
    print(f"cu_ff = {parameters['cbe_f'] * 1e15:.4f}")
    print(f"noise_vbe_uv = {parameters['noise_vbe_v'] * 1e6:.2f}")
    print(f"noise_dvbe_uv = {parameters['noise_dvbe_v'] * 1e6:.2f}")
    print(f"noise_sn_uv = {parameters['noise_sn_v'] * 1e6:.2f}")
    print(f"emitter_fit_error_uv = {report['emitter_fit_error_uv']:.4f}")
    print(f"exact_reading_c = {reference:.4f}")
    print(f"exact_count = {exact['count']}")
    print(f"seeds = {len(noisy)}")
    print(f"resolution_residue_c = {from_residue:.4f}")
    print(f"resolution_c = {from_count:.4f}")
    print("The noise is an estimate from .noise (the emitters, the OTA and bias at the summing node) and kT/C, "
          "applied in the model as seeded random numbers each cycle; ngspice has no periodic noise analysis.")
    return 0


if __name__ == "__main__":
    sys.exit(main())
