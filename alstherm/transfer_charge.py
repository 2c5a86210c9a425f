"""Charge that each kind of transfer leaves on C_int beyond the model's ideal transfer, from a short transient."""

import sys
from pathlib import Path

import numpy as np

from . import model_params
from .model_params import BlockRunError
from .waveform import Waveforms, after

ROOT = Path(__file__).resolve().parents[1]
TOP = ROOT / "spice" / "alstherm_afe.sp"

PERIOD = 20e-6
FIRST_EDGE = 2e-6
CYCLES = 12
# a kind of transfer followed by fewer cycles than this takes the mean of them all
LEAST_OF_A_KIND = 3
# nodes are read this long before the edge that ends a phase, as in the conversion bench's post script
SETTLED_LEAD = 20e-9
# the first counted cycles of the controller's order (the shuffled and barrel orders agree here)
ORDER = (0, 1, 2, 3, 4, 5, 1, 2, 3, 4, 5, 0, 1, 2, 3, 4, 5, 0, 1, 2, 3, 4, 5, 0)
NEEDED = ("clk", "dv", "vint", "ci", "p1e", *(f"sel{k}" for k in range(model_params.PHASES)))
# the controller's outputs change about 6 ns after the clock's rising edge
DRIVE_DELAY = 6e-9
DRIVE_EDGE = 1e-9


def modulator_lines(text):
    """The analog top's instances and wire loads, less the core, with vss at ground.

    The core is placed by the deck as the bias_core include places it, through ammeters, so that the
    starting guesses of its inner nets apply.
    """
    body = model_params.subckt_body(text, "alstherm_afe")
    cores = [line for line in body if line.split()[-1].lower() == "bipolar_core"]
    if len(cores) != 1:
        raise ValueError(f"alstherm_afe holds {len(cores)} bipolar_core instances, not one")
    return [" ".join("0" if word.lower() == "vss" else word for word in line.split())
            for line in body if line not in cores]


def pwl(points, vdd):
    """A PWL source's points of logic levels 0 and 1, scaled to the supply, with DRIVE_EDGE edges."""
    words, level = ["0", f"{points[0][1] * vdd:.6g}"], points[0][1]
    for moment, value in points[1:]:
        if value != level:
            words += [f"{moment:.9g}", f"{level * vdd:.6g}", f"{moment + DRIVE_EDGE:.9g}", f"{value * vdd:.6g}"]
            level = value
    return "pwl(" + " ".join(words) + ")"


def drive_lines(vdd, cycles=CYCLES):
    """Clock, run, int_rst and sel_in as the controller gives them in a conversion, each through 1 kOhm.

    E0 starts the conversion, the reset cycle runs to E1, and counted cycle c runs from E(c+1) with
    unit ORDER[c] on e1.
    """
    if cycles > len(ORDER):
        raise ValueError(f"the drive holds {len(ORDER)} cycles, not {cycles}")
    edge = [FIRST_EDGE + k * PERIOD + DRIVE_DELAY for k in range(cycles + 2)]
    run = [(0.0, 0), (edge[0], 1)]
    reset = [(0.0, 1), (edge[1], 0)]
    lines = [f"vclk clk_source 0 pulse(0 {vdd:.6g} {FIRST_EDGE:.9g} 10n 10n {PERIOD / 2 - 10e-9:.9g} {PERIOD:.9g})",
             "rclk clk_source clk 1k",
             f"vrun run_source 0 {pwl(run, vdd)}", "rrun run_source run 1k",
             f"vrst rst_source 0 {pwl(reset, vdd)}", "rrst rst_source int_rst 1k"]
    for unit in range(model_params.PHASES):
        points = [(0.0, int(unit == 0))] + [(edge[c + 1], int(unit == ORDER[c])) for c in range(cycles)]
        lines += [f"vsel_in{unit} sel_source{unit} 0 {pwl(points, vdd)}", f"rsel_in{unit} sel_source{unit} sel_in{unit} 1k"]
    return lines


def held_drive_lines(ramp):
    """The drives at their levels before the conversion's first edge, held: clock and run low, int_rst and
    unit 0's sel_in high, rising with the supply over ramp. The modulator's starting guesses come from a
    power-up with these drives, so that they are the states at the block run's first time point.
    """
    lines = ["vclk clk_source 0 0", "rclk clk_source clk 1k", "vrun run_source 0 0", "rrun run_source run 1k",
             f"vrst rst_source 0 pwl(0 0 {ramp} {{vdd}})", "rrst rst_source int_rst 1k"]
    for unit in range(model_params.PHASES):
        level = f"pwl(0 0 {ramp} {{vdd}})" if unit == 0 else "0"
        lines += [f"vsel_in{unit} sel_source{unit} 0 {level}", f"rsel_in{unit} sel_source{unit} sel_in{unit} 1k"]
    return lines


def core_lines():
    """The core, placed as the bias_core include places it, through ammeters."""
    return [f"xunits vdd 0 vbp vbpc {' '.join(f'sel{k}' for k in range(model_params.PHASES))} out1 out5 unit_array",
            "vout1 out1 e1 0", "vout5 out5 e5 0", "xpnp e1 e5 0 pnp_quad"]


def first_point_checks():
    """Control lines that stop the run on a wrong supply or a false state of the bias at the transient's start."""
    return f"""let vdd_start = v(vdd)[0]
if abs(vdd_start - level) > 1e-6
  echo "Error: vdd starts at $&vdd_start V, not at the applied $&level V"
  quit 1
end
let bias_dvbe = v(xbias.qe5)[0] - v(xbias.qb5)[0] - v(xbias.qe1)[0]
let vbp_start = v(vbp)[0]
let vcm_start = v(vcm)[0]
if (bias_dvbe < {model_params.DVBE_RANGE[0]}) | (bias_dvbe > {model_params.DVBE_RANGE[1]}) | (vbp_start < 0.05) | (vcm_start < {model_params.VCM_RANGE[0]}) | (vcm_start > {model_params.VCM_RANGE[1]})
  echo "Error: false operating point of the bias at the start of the transient"
  quit 1
end
"""


def deck(corner, temp, folder, cycles=CYCLES, top=TOP):
    """The bias, core and modulator of the analog top, driven as in a conversion, cycles counted cycles."""
    stop = FIRST_EDGE + (cycles + 1) * PERIOD + 1e-6
    core = "\n".join(core_lines())
    return model_params.deck_head(f"charge per transfer at {temp} C", corner, folder) + f"""\
.include {ROOT / 'benches' / 'guesses.inc'}
.include {ROOT / 'benches' / 'modulator_guesses.inc'}
vsup vdd 0 {{vdd}}

* core through ammeters, named as in the bias_core include
{core}

* the analog top but its core
{chr(10).join(modulator_lines(Path(top).read_text()))}

* controller outputs
{chr(10).join(drive_lines(corner.vdd, cycles))}

.save v(vdd) v(vbp) v(vcm) v(xbias.qe1) v(xbias.qe5) v(xbias.qb5) v(clk) v(dv) v(vint) v(ci) v(g_u) {' '.join(f'v(sel{k})' for k in range(model_params.PHASES))}
* With the modulator's starting guesses Newton finds the operating point without gmin stepping. Without
* them ngspice's dynamic gmin stepping took res_xhigh_po out of range at tt and 25 C.
.options reltol=1e-6 vntol=1e-9 abstol=1e-15 itl1=500

.control
set num_threads=1
set numdgt=12
{model_params.guesses_block(corner, temp)}
* At the conversion bench's reltol of 1e-3 a cycle's charge swings by about 40 aC with the kind of the
* transfer before it, and at 1e-4 by about 10 aC, with the mean within 5 aC of a run at 1e-5. gmin stays
* at ngspice's 1e-12 S, as in the conversion bench.
option method=gear reltol=1e-4 vntol=1e-6 abstol=1e-12 klu
tran 1u {stop:.9g} 0 20u
{first_point_checks()}
set wr_vecnames
set wr_singlescale
let p1e = v(g_u)
wrdata transfers.txt clk dv vint ci p1e {' '.join(f'sel{k}' for k in range(model_params.PHASES))}
.endc
.end
"""


def transfers(waves, capacitance, gain, emitters):
    """Per counted cycle: the decision, the unit on e1, C_int's charge after it, and the charge beyond the model's.

    capacitance holds cdv, cbe, cint and csn in farads, gain is the OTA's, and emitters[k] is (e1, e5) with
    unit k on e1, as the model has them. The charge is C_int (vint - ci) at the end of phi2, where fb
    joins ci to the summing node, which is the model's charge for any gain. A cycle's extra charge is what
    the model's equation, Q' = (Q + moved + extra) / (1 + leak), needs to land on the next charge.
    """
    threshold = float(np.max(waves["clk"])) / 2
    if not threshold > 0.3:
        raise ValueError(f"the clock swings to {2 * threshold:.3g} V only")
    rises = waves.edges("clk", threshold)
    if len(rises) < 3:
        raise ValueError(f"the clock rises {len(rises)} times, and a counted cycle needs three edges")
    cycles = len(rises) - 2
    u_falls = waves.edges("p1e", threshold, rising=False)
    sampling = np.array([after(u_falls, edge) for edge in rises[1:-1]]) - SETTLED_LEAD
    if np.any(sampling > rises[2:]):
        raise ValueError("u does not open inside every counted cycle")

    levels = np.array([waves.at(f"sel{k}", sampling) > threshold for k in range(model_params.PHASES)]).T
    units = []
    for cycle, row in enumerate(levels):
        high = np.flatnonzero(row)
        if len(high) != 1:
            raise ValueError(f"sel is not one-hot in counted cycle {cycle}: units {high.tolist()} are high")
        units.append(int(high[0]))
    units = np.array(units)

    ends = rises[1:] - SETTLED_LEAD
    charge = capacitance["cint"] * (waves.at("vint", ends) - waves.at("ci", ends))
    decisions = waves.at("dv", rises[2:] - 50e-9) > threshold
    e1 = np.array([emitters[unit][0] for unit in units])
    e5 = np.array([emitters[unit][1] for unit in units])
    moved = np.where(decisions, -capacitance["cdv"] * (e5 - e1), capacitance["cbe"] * e5)
    leak = (capacitance["cdv"] + capacitance["cbe"] + capacitance["csn"]) / (capacitance["cint"] * (1 + gain))
    extra = charge[1:] * (1 + leak) - charge[:-1] - moved
    return {"decisions": decisions, "units": units, "charge": charge, "moved": moved, "extra": extra,
            "cycles": cycles}


def model_emitters(parameters):
    """(e1, e5) of the model with each unit on e1, from its bias and core parameters."""
    e1, e5 = model_params.model_emitters(parameters)
    return [(float(first), float(fifth)) for first, fifth in zip(e1, e5)]


def fit_charges(measured):
    """The model's leftover charges from the per-cycle extra charge of transfers().

    In the runs a cycle's extra charge follows the kind of the transfer before it more than its own, so each
    counted cycle after the first is grouped by the decision before it. A kind that too few cycles follow
    takes the mean of all of them, since the split is mostly the integration's (a modulator that makes one
    kind only, as with the planted capacitor fault, still gives the model its charge). The first counted
    cycle holds the reset switch's release and the reset cycle's transfer, and gives charge_first.
    """
    extra, decisions = np.asarray(measured["extra"], float), np.asarray(measured["decisions"], bool)
    if len(extra) != len(decisions) or len(extra) < 1 + 2 * LEAST_OF_A_KIND:
        raise ValueError(f"{len(extra)} extra charges and {len(decisions)} decisions are too few to fit")
    if not np.all(np.isfinite(extra)):
        raise ValueError("an extra charge is not a number")
    previous, later = decisions[:-1], extra[1:]
    charges = {}
    for name, kind in (("charge_after_dvbe_coulomb", True), ("charge_after_vbe_coulomb", False)):
        chosen = later[previous == kind]
        if len(chosen) < LEAST_OF_A_KIND:
            print(f"note: {len(chosen)} of {len(later)} cycles follow a {'dVBE' if kind else 'VBE'} transfer, so "
                  f"{name} is the mean of them all", file=sys.stderr)
            chosen = later
        charges[name] = float(np.mean(chosen))
    charges["charge_first_coulomb"] = float(extra[0])
    return charges


def charges(corner, temp, folder, parameters, cycles=CYCLES):
    """Run the modulator's transient in folder and return the model's leftover charges."""
    model_params.run_ngspice(folder, "transfers", deck(corner, temp, folder, cycles))
    capacitance = {role: parameters[f"{role}_f"] for role in ("cdv", "cbe", "cint", "csn")}
    try:
        measured = transfers(Waveforms(Path(folder) / "transfers.txt", NEEDED), capacitance, parameters["ota_gain"],
                             model_emitters(parameters))
        if measured["cycles"] != cycles:
            raise ValueError(f"the transient holds {measured['cycles']} counted cycles, not {cycles}")
        return fit_charges(measured)
    except ValueError as error:
        raise BlockRunError(f"transfers.txt: {error}") from None
