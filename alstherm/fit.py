"""Fit A, B and alpha once at typical from the error bench's emitter voltages."""

import argparse
import sys

from . import nodes, reading


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("table", help="error_nodes.txt of a typical run of the error bench")
    arguments = parser.parse_args(argv)
    sweep = nodes.read_error_nodes(arguments.table)
    temperatures = sorted(sweep)
    result = reading.fit(temperatures, [sweep[t][0] for t in temperatures], [sweep[t][1] for t in temperatures])
    reading.save_fit(result, "on the error bench at tt")
    worst = max(abs(float(result.reading(sweep[t][0] / sweep[t][1])) - t) for t in temperatures)
    print(f"A = {result.a:.4f}  B = {result.b:.4f}  alpha = {result.alpha:.4f}  X(25 C) = {result.x_25:.5f}  "
          f"worst residual = {worst:.3f} C")


if __name__ == "__main__":
    sys.exit(main())
