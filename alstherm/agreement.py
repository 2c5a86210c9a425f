"""Model against transistors: a 96-cycle conversion of each at the corner and temperature, read from count and residue."""

import concurrent.futures
import sys

import numpy as np

from . import conversion_post, decks, model_conversion, model_params, reading
from .waveform import Waveforms

BENCH = decks.ROOT / "benches" / "conversion.sp"
# The conversion bench integrates at reltol 1e-3, where C_int gains about 25 aC a cycle more than at 1e-5 at
# tt and 70 C, 0.12 C in the reading. The agreement bench runs the same deck at 1e-4.
CONVERSION_OPTIONS = "option method=gear reltol=1e-3 klu"
AGREEMENT_OPTIONS = "option method=gear reltol=1e-4 klu"


def tightened(deck):
    """The composed conversion deck with the agreement bench's tolerance in place of the conversion bench's."""
    lines = deck.splitlines()
    found = [index for index, line in enumerate(lines) if line.strip() == CONVERSION_OPTIONS]
    if len(found) != 1:
        raise ValueError(f"the conversion deck holds {len(found)} lines '{CONVERSION_OPTIONS}', not one")
    lines[found[0]] = AGREEMENT_OPTIONS
    return "\n".join(lines) + "\n"


def transistor_conversion(corner, folder, fit):
    """The conversion bench's deck on signoff's netlist (the drawn core extracted) at reltol 1e-4, read by its post
    script."""
    folder.mkdir(parents=True, exist_ok=True)
    deck = tightened(decks.compose(BENCH, corner.header, corner.netlist,
                                   "alstherm_dem agreement: whole circuit on transistors, one 96-cycle conversion"))
    model_params.run_ngspice(folder, "whole_circuit", deck)

    waves = Waveforms(folder / "conversion.txt", conversion_post.NEEDED)
    threshold = float(np.max(waves["clk"])) / 2
    found = conversion_post.conversions(waves, threshold)
    if len(found) != 1:
        raise ValueError(f"the whole-circuit run holds {len(found)} conversions, not one")
    result = conversion_post.analyse(waves, found[0], threshold, fit)
    result.pop("settling")
    return result


def model_conversion_reading(folder, fit):
    """Block runs at the corner and temperature, then the same conversion of controller and model, noise off."""
    folder.mkdir(parents=True, exist_ok=True)
    parameters_file, parameters, _ = model_params.make_parameters_file(folder)
    result = model_conversion.run(model_conversion.compile_bench(folder), parameters_file, 16)
    residue = result["vint_end"] - result["vint_start"]
    mu = reading.mu_from_count(result["count"], result["cycles"], residue, result["vbe"], result["dvbe"])
    charges = {name: parameters[f"charge_{name}_coulomb"] for name in ("after_dvbe", "after_vbe", "first")}
    return {**result, "residue_v": residue, "reading_c": float(fit.reading(reading.x_from_mu(mu))), "charges": charges}


def main():
    try:
        corner = model_params.corner_from_environment()
        folder = model_params.run_folder()
        fit = reading.load_fit()
        # The model's block runs (about 110 s in the clean-clone run of 30eb52c) do not wait for the whole
        # circuit: two single-threaded runs side by side, so that an item takes about as long as its whole circuit.
        with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
            transistor_run = pool.submit(transistor_conversion, corner, folder / "transistors", fit)
            model_run = pool.submit(model_conversion_reading, folder / "model", fit)
            transistors, model = transistor_run.result(), model_run.result()
    except (OSError, RuntimeError, ValueError) as error:
        print(f"agreement: {error}", file=sys.stderr)
        return 1

    # both readings with the same nominal capacitor ratios, as a user reads the macro
    for label, result in (("transistor", transistors), ("model", model)):
        print(f"{label}_count = {result['count']}")
        print(f"{label}_residue_v = {result['residue_v']:.6f}")
        print(f"{label}_reading_c = {result['reading_c']:.4f}")
    for name, charge in model["charges"].items():
        print(f"model_charge_{name}_ac = {charge * 1e18:.2f}")
    print(f"agreement_c = {model['reading_c'] - transistors['reading_c']:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
