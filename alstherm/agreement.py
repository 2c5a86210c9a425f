"""Model against transistors: one 96-cycle conversion of each at the corner and temperature, read from count and residue."""

import sys
from pathlib import Path

import numpy as np

from . import conversion_post, decks, reading
from .waveform import Waveforms

BENCH = decks.ROOT / "benches" / "conversion.sp"


def transistor_conversion(environment, fit):
    """The conversion bench's deck on signoff's netlist (extracted core included), run and read by its post script."""
    folder = Path(environment["SIGNOFF_DIR"])
    deck = folder / "whole_circuit.sp"
    deck.write_text(decks.compose(BENCH, environment["SIGNOFF_HEADER"], environment["SIGNOFF_NETLIST"],
                                  "alstherm_dem agreement: whole circuit on transistors, one 96-cycle conversion"))
    decks.run_ngspice(deck, folder)

    waves = Waveforms(folder / "conversion.txt", conversion_post.NEEDED)
    threshold = float(np.max(waves["clk"])) / 2
    found = conversion_post.conversions(waves, threshold)
    if len(found) != 1:
        raise ValueError(f"the whole-circuit run holds {len(found)} conversions, not one")
    result = conversion_post.analyse(waves, found[0], threshold, fit)
    result.pop("settling")
    return result


def main():
    try:
        environment = decks.signoff_environment()
        fit = reading.load_fit()
        transistors = transistor_conversion(environment, fit)
    except (OSError, RuntimeError, ValueError) as error:
        print(f"agreement: {error}", file=sys.stderr)
        return 1

    print(f"transistor_count = {transistors['count']}")
    print(f"transistor_residue_v = {transistors['residue_v']:.6f}")
    print(f"transistor_reading_c = {transistors['reading_c']:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
