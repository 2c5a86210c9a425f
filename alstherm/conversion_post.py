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
# settling of e1 and e5 is their change over this window before each sampling edge
SETTLE_WINDOW = 1e-6
# idle window before the start edge, and how far the idle nodes may sit from their running values
IDLE_WINDOW = (9e-6, 1e-6)
IDLE_EMITTER_TOLERANCE = 2e-3
IDLE_VINT_MARGIN = 20e-3
# the controller's shuffled order: LFSR x^11 + x^9 + 1 from this state at every start, and the jump
# between groups for each value of its bits 3 to 1
SHUFFLE_SEED = 0x5A7
SHUFFLE_JUMPS = (1, 2, 3, 4, 5, 1, 2, 3)
ORDERS = ("shuffled", "barrel", "dem")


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


def shuffled_units(cycles):
    """Unit of each counted cycle in the shuffled order: one step up or down a cycle, and between groups
    a jump and a new direction from the LFSR as it stands in the group's last cycle."""
    state, unit, step, units = SHUFFLE_SEED, 0, 1, []
    for cycle in range(cycles):
        units.append(unit)
        if cycle % 6 == 5:
            unit = (unit + SHUFFLE_JUMPS[(state >> 1) & 7]) % 6
            step = -1 if state & 1 else 1
        else:
            unit = (unit + step) % 6
        state = ((state << 1) | (((state >> 10) ^ (state >> 8)) & 1)) & 0x7FF
    return np.array(units, dtype=int)


def expected_units(decisions, order):
    """Unit on e1 in each counted cycle: the shuffled order, barrel order, or dem_mode's step after each
    dVBE transfer."""
    cycles = np.arange(len(decisions))
    if order == "shuffled":
        return shuffled_units(len(decisions))
    if order == "barrel":
        return (cycles + cycles // 6) % 6
    if order == "dem":
        return np.concatenate([[0], np.cumsum(decisions[:-1])]).astype(int) % 6
    raise ValueError(f"unknown rotation order {order!r}")


def check_pointer(waves, moments, threshold, decisions, order):
    """Fail unless exactly one sel line is high in each cycle's phi1, in the controller's order."""
    levels = np.array([waves.at(name, moments) > threshold for name in SELECTS]).T
    for cycle, (row, want) in enumerate(zip(levels, expected_units(decisions, order))):
        high = np.flatnonzero(row)
        if len(high) != 1:
            raise ValueError(f"sel is not one-hot in counted cycle {cycle}: units {high.tolist()} are high")
        if high[0] != want:
            raise ValueError(f"the pointer is on unit {high[0]} in counted cycle {cycle}, and the {order} order "
                             f"puts it on unit {want}")


def idle_state(waves, edges, sampled):
    """e1, e5 and vint before the start edge, failing where they are off their running values."""
    start, stop = edges[0] - IDLE_WINDOW[0], edges[0] - IDLE_WINDOW[1]
    if start < waves.time[0]:
        raise ValueError(f"the table has no idle window of {IDLE_WINDOW[0] * 1e6:g} us before the start edge")
    idle = {name: waves.mean(name, start, stop) for name in ("e1", "e5", "vint")}
    for name in ("e1", "e5"):
        if abs(idle[name] - np.mean(sampled[name])) > IDLE_EMITTER_TOLERANCE:
            raise ValueError(f"before start {name} is {idle[name]:.4f} V against {np.mean(sampled[name]):.4f} V "
                             "while converting")
    low, high = np.min(sampled["vint"]) - IDLE_VINT_MARGIN, np.max(sampled["vint"]) + IDLE_VINT_MARGIN
    if not low <= idle["vint"] <= high:
        raise ValueError(f"before start vint is {idle['vint']:.4f} V, outside its running range {low:.4f} to {high:.4f} V")
    return {f"idle_{name}_v": value for name, value in idle.items()}


def settling(waves, moments, name):
    """Change of a node over the window before each sampling moment, in uV."""
    return 1e6 * np.abs(waves.at(name, moments) - waves.at(name, moments - SETTLE_WINDOW))


def analyse(waves, edges, threshold, fit, order="shuffled"):
    cycles = len(edges) - 2
    count_time = edges[-1] + HOLD_DELAY
    count = sum(int(waves.at(bit, count_time) > threshold) << k for k, bit in enumerate(COUNT_BITS))
    decisions = np.array([waves.at("dv", edge - 50e-9) > threshold for edge in edges[2:]])
    if count != int(np.sum(~decisions)):
        raise ValueError(f"the controller counted {count} VBE transfers, and dv was low in {int(np.sum(~decisions))} "
                         f"of the {cycles} cycles")

    # phase edges of each counted cycle c, between E(c+1) and E(c+2)
    # phi2's transfer is complete at the rising edge that ends it, and the last one never reopens
    p1e_falls, p2e_falls = waves.edges("p1e", threshold, rising=False), waves.edges("p2e", threshold, rising=False)
    phi1_end = np.array([after(p1e_falls, edge) for edge in edges[1:-1]])
    phi2_end = edges[2:] - SETTLED_LEAD
    if np.any(phi1_end > edges[2:]):
        raise ValueError("phi1 does not end inside every counted cycle")
    sampling = phi1_end - SETTLED_LEAD
    check_pointer(waves, sampling, threshold, decisions, order)
    e1, e5 = waves.at("e1", sampling), waves.at("e5", sampling)
    vbe = float(np.mean(e5))
    dvbe = float(np.mean(waves.at("e5", phi2_end) - e1))
    settle = {"e1": settling(waves, sampling, "e1"),
              "e5": np.maximum(settling(waves, sampling, "e5"), settling(waves, phi2_end, "e5"))}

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
    result["e1_settle_uv"] = float(np.max(settle["e1"]))
    result["e5_settle_uv"] = float(np.max(settle["e5"]))
    result["settling"] = settle
    result |= idle_state(waves, edges, {"e1": e1, "e5": e5, "vint": waves.at("vint", np.concatenate([sampling, phi2_end]))})
    result |= timing(waves, edges, threshold, phi1_end)
    return result


def write_settling(path, settle):
    """Per-cycle settling of e1 and e5 before their sampling edges, one row a counted cycle."""
    with open(path, "w") as stream:
        stream.write("# cycle e1_settle_uv e5_settle_uv\n")
        for cycle, (first, fifth) in enumerate(zip(settle["e1"], settle["e5"])):
            stream.write(f"{cycle} {first:.3f} {fifth:.3f}\n")


def timing(waves, edges, threshold, phi1_end):
    """Margins of the strobe, the sel latches and the dv latch, each the worst over the counted cycles.

    The comparator reads the charge on C_int, which only holds still once fb has opened, so the strobe must
    rise after fb opens in every cycle (fb_to_strobe_ns).
    """
    strobe_rises = waves.edges("strobe", threshold)
    p2e_falls = waves.edges("p2e", threshold, rising=False)
    fb_to_strobe = [after(strobe_rises, edge) - after(p2e_falls, edge) for edge in edges[1:-1]]

    changes = np.sort(np.concatenate([np.concatenate([waves.edges(name, threshold), waves.edges(name, threshold, False)])
                                      for name in SELECTS]))
    sel_margin = [end - (changes[(changes > edge) & (changes < end)].max(initial=edge)) for edge, end in zip(edges[1:-1], phi1_end)]

    dv_changes = np.concatenate([waves.edges("dv", threshold), waves.edges("dv", threshold, False)])
    transfer_starts = np.sort(np.concatenate([waves.edges("p2dv", threshold), waves.edges("p2be", threshold)]))
    dv_margin = []
    for edge, end in zip(edges[1:-1], phi1_end):
        start = after(transfer_starts, end)
        dv_margin.append(start - dv_changes[(dv_changes > edge) & (dv_changes < start)].max(initial=edge))
    return {"fb_to_strobe_ns": 1e9 * min(fb_to_strobe), "sel_to_phi1_end_us": 1e6 * min(sel_margin),
            "dv_to_phi2_us": 1e6 * min(dv_margin)}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--supply", action="store_true", help="two conversions, at the low and the high supply")
    parser.add_argument("--table", default=None, help="the waveform table (default: conversion.txt in $SIGNOFF_DIR)")
    parser.add_argument("--order", choices=ORDERS, default="shuffled",
                        help="the controller's rotation order in the bench (barrel with BARREL_ORDER set, dem when "
                             "dem_mode is high)")
    arguments = parser.parse_args(argv)
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        fit = reading.load_fit()
        waves = Waveforms(arguments.table or folder / "conversion.txt", NEEDED)
        threshold = float(np.max(waves["clk"])) / 2
        results = [analyse(waves, edges, threshold, fit, arguments.order) for edges in conversions(waves, threshold)]
        for index, result in enumerate(results):
            write_settling(folder / f"settling{index}.txt", result.pop("settling"))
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
