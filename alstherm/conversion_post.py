"""Figures of a whole-circuit conversion from the conversion or supply bench's waveforms."""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

from . import reading
from .waveform import Waveforms, after, before

SELECTS = [f"sel{k}" for k in range(6)]
COUNT_BITS = [f"count{k}" for k in range(12)]
NEEDED = ["clk", "run", "dv", "e1", "e5", "vint", "strobe", "p1e", "p2e", "p2dv", "p2be", "idd", *SELECTS, *COUNT_BITS]
# vint is read this long after the last edge, once the final strobe's kickback has settled
HOLD_DELAY = 4e-6
# Nodes are read this long before a phase's edge crosses half supply. u opens a few ns before its gate
# crosses, and the same edge closes the sel latches, whose kick reaches e1 by 0.6 mV at the crossing.
SETTLED_LEAD = 20e-9


def conversions(waves, threshold):
    """(E0, E1, ..., E(N+1)) clock edges of each conversion, from the windows where run is high."""
    clock = waves.edges("clk", threshold)
    rises, falls = waves.edges("run", threshold), waves.edges("run", threshold, rising=False)
    found = []
    for start in rises:
        stop = after(falls, start)
        edges = clock[(clock >= before(clock, start)) & (clock <= before(clock, stop))]
        if len(edges) < 3:
            raise ValueError(f"the conversion at {start * 1e6:.1f} us has fewer than one counted cycle")
        found.append(edges)
    if not found:
        raise ValueError("run never rises, so there is no conversion")
    return found


def analyse(waves, edges, threshold, fit):
    cycles = len(edges) - 2
    count_time = edges[-1] + HOLD_DELAY
    count = sum(int(waves.at(bit, count_time) > threshold) << k for k, bit in enumerate(COUNT_BITS))
    decisions = np.array([waves.at("dv", edge - 50e-9) > threshold for edge in edges[2:]])

    # phase edges of each counted cycle c, between E(c+1) and E(c+2)
    # phi2's transfer is complete at the rising edge that ends it, and the last one never reopens
    p1e_falls, p2e_falls = waves.edges("p1e", threshold, rising=False), waves.edges("p2e", threshold, rising=False)
    phi1_end = np.array([after(p1e_falls, edge) for edge in edges[1:-1]])
    phi2_end = edges[2:] - SETTLED_LEAD
    if np.any(phi1_end > edges[2:]):
        raise ValueError("phi1 does not end inside every counted cycle")
    e1, e5 = waves.at("e1", phi1_end - SETTLED_LEAD), waves.at("e5", phi1_end - SETTLED_LEAD)
    vbe = float(np.mean(e5))
    dvbe = float(np.mean(waves.at("e5", phi2_end) - e1))

    vint_start = float(waves.at("vint", after(p2e_falls, edges[1]) - SETTLED_LEAD))
    vint_end = waves.mean("vint", edges[-1] + HOLD_DELAY, edges[-1] + HOLD_DELAY + 1e-6)
    residue = vint_end - vint_start
    mu_count = reading.mu_from_count(count, cycles, residue, vbe, dvbe)
    mu_nodes = reading.mu_from_nodes(vbe, dvbe)
    result = {
        "count": count, "count_from_dv": int(np.sum(~decisions)), "cycles": cycles, "residue_v": residue,
        "vbe_v": vbe, "dvbe_v": dvbe, "mu_count": mu_count, "mu_nodes": mu_nodes,
        "reading_c": float(fit.reading(reading.x_from_mu(mu_count))),
        "node_reading_c": float(fit.reading(reading.x_from_mu(mu_nodes))),
        "idd_ua": -1e6 * waves.mean("idd", edges[1], edges[-1]),
    }
    result["conv_error_c"] = result["reading_c"] - result["node_reading_c"]
    result |= timing(waves, edges, threshold, phi1_end)
    return result


def timing(waves, edges, threshold, phi1_end):
    """Margins of the strobe, the sel latches and the dv latch, each the worst over the counted cycles, in us."""
    strobe_falls = waves.edges("strobe", threshold, rising=False)
    p2e_falls = waves.edges("p2e", threshold, rising=False)
    strobe_to_p2e = [after(p2e_falls, edge) - after(strobe_falls, edge) for edge in edges[1:-1]]

    changes = np.sort(np.concatenate([np.concatenate([waves.edges(name, threshold), waves.edges(name, threshold, False)])
                                      for name in SELECTS]))
    sel_margin = [end - (changes[(changes > edge) & (changes < end)].max(initial=edge)) for edge, end in zip(edges[1:-1], phi1_end)]

    dv_changes = np.concatenate([waves.edges("dv", threshold), waves.edges("dv", threshold, False)])
    transfer_starts = np.sort(np.concatenate([waves.edges("p2dv", threshold), waves.edges("p2be", threshold)]))
    dv_margin = []
    for edge, end in zip(edges[1:-1], phi1_end):
        start = after(transfer_starts, end)
        dv_margin.append(start - dv_changes[(dv_changes > edge) & (dv_changes < start)].max(initial=edge))
    return {"strobe_to_p2e_us": 1e6 * min(strobe_to_p2e), "sel_to_phi1_end_us": 1e6 * min(sel_margin),
            "dv_to_phi2_us": 1e6 * min(dv_margin)}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--supply", action="store_true", help="two conversions, at the low and the high supply")
    parser.add_argument("--table", default=None, help="the waveform table (default: conversion.txt in $SIGNOFF_DIR)")
    arguments = parser.parse_args(argv)
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        fit = reading.load_fit()
        waves = Waveforms(arguments.table or folder / "conversion.txt", NEEDED)
        threshold = float(np.max(waves["clk"])) / 2
        results = [analyse(waves, edges, threshold, fit) for edges in conversions(waves, threshold)]
        if arguments.supply and len(results) != 2:
            raise ValueError(f"the supply bench needs two conversions, and the table holds {len(results)}")
    except (OSError, ValueError) as error:
        print(f"conversion_post: {error}", file=sys.stderr)
        return 1
    if arguments.supply:
        for label, result in zip(("low", "high"), results):
            print(f"reading_{label}_c = {result['reading_c']:.4f}")
            print(f"count_{label} = {result['count']}")
            print(f"residue_{label}_v = {result['residue_v']:.6f}")
        print(f"supply_shift_c = {abs(results[1]['reading_c'] - results[0]['reading_c']):.4f}")
        return 0
    for name, value in results[0].items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
