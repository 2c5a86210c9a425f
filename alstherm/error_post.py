"""Trimmed and untrimmed temperature errors of the error bench, from phase-averaged emitter voltages."""

import os
import sys
from pathlib import Path

from . import nodes, reading


def errors(sweep, result):
    """[(T, trimmed error, untrimmed error)] with the trim taken at this run's own 25 C."""
    if 25.0 not in sweep:
        raise ValueError("the sweep has no 25 C point, so the trim can't be taken")
    x = {temp: vbe / dvbe for temp, (vbe, dvbe) in sweep.items()}
    trim = result.trim(x[25.0])
    return [(temp, float(result.reading(x[temp], trim)) - temp, float(result.reading(x[temp])) - temp) for temp in sorted(x)]


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        rows = errors(nodes.read_error_nodes(folder / "error_nodes.txt"), reading.load_fit())
        beta = nodes.read_error_beta(folder / "error_beta.txt")
        if sorted(beta) != [row[0] for row in rows]:
            raise ValueError("error_beta.txt and error_nodes.txt hold different temperatures")
    except (OSError, ValueError) as error:
        print(f"error_post: {error}", file=sys.stderr)
        return 1
    for temp, trimmed, untrimmed in rows:
        core, bias = beta[temp]
        print(f"* {temp:g} C")
        print(f"trimmed_error_c = {trimmed:.4f}")
        print(f"untrimmed_error_c = {untrimmed:.4f}")
        print(f"beta_core = {core:.4f}")
        print(f"beta_bias = {bias:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
