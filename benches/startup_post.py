#!/usr/bin/env python3
"""Start-up figure of the PTAT/R bias from the points that benches/startup.sp writes."""

import math
import os
import sys
from pathlib import Path

POINTS = "startup_points.txt"
NAMES = ("i_ref", "dvbe", "v_rbeta", "rb", "i_500us", "i_600us")
REFERENCE_TOLERANCE = 0.05
FAILED = 100.0


class BadInput(Exception):
    pass


def read_points(path):
    """The named values of the points file, as floats."""
    try:
        text = path.read_text()
    except OSError as error:
        raise BadInput(f"cannot read {path}: {error.strerror}") from None
    values = {}
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words or words[0].startswith("#"):
            continue
        if len(words) != 2:
            raise BadInput(f"{path}:{number}: expected 'name value', got {line!r}")
        try:
            value = float(words[1])
        except ValueError:
            raise BadInput(f"{path}:{number}: {words[1]!r} is not a number") from None
        if not math.isfinite(value):
            raise BadInput(f"{path}:{number}: {words[0]} is {words[1]}")
        values[words[0]] = value
    missing = [name for name in NAMES if name not in values]
    if missing:
        raise BadInput(f"{path} lacks {', '.join(missing)}")
    if values["rb"] <= 0:
        raise BadInput(f"{path}: rb must be positive")
    return values


def expected_current(points):
    """Emitter current that the loop sets: dVBE/Rb for the collector, plus the base current.

    R_beta = Rb/5 carries the base current of Q_b5 at five units, so V(R_beta)/Rb is the base
    current of Q_b1 at one unit.
    """
    return (points["dvbe"] + points["v_rbeta"]) / points["rb"]


def settle_error_pct(points):
    reference, expected = points["i_ref"], expected_current(points)
    if reference <= 0 or expected <= 0 or abs(reference / expected - 1) > REFERENCE_TOLERANCE:
        return FAILED
    if points["i_500us"] < 0.5 * reference:
        return FAILED
    return 100 * abs(points["i_500us"] - reference) / reference


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        points = read_points(folder / POINTS)
    except BadInput as error:
        print(f"startup_post: {error}", file=sys.stderr)
        return 1
    print(f"reference {points['i_ref'] * 1e9:.4g} nA, from dVBE and Rb {expected_current(points) * 1e9:.4g} nA, "
          f"at 500 us {points['i_500us'] * 1e9:.4g} nA", file=sys.stderr)
    print(f"settle_error_pct = {settle_error_pct(points):.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
