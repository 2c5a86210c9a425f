"""Starting guesses of the bias and core, and of the modulator, for each corner, from the end of power-up
transients."""

import argparse
import concurrent.futures
import os
import subprocess
import sys
import tempfile
import tomllib
from pathlib import Path

import numpy as np

from . import transfer_charge

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "alstherm_dem.limits.toml"
OUTPUT = ROOT / "benches" / "guesses.inc"
MODULATOR_OUTPUT = ROOT / "benches" / "modulator_guesses.inc"
CELLS = ("spice/ptat_bias.sp", "spice/unit_array.sp", "spice/pnp_quad.sp")
MODULATOR_CELLS = (*CELLS, "spice/sc_integrator.sp", "spice/comparator.sp", "spice/phase_gen.sp")
CIRCUIT = "benches/bias_core.inc"

TEMPERATURES = (0, 10, 20, 30, 40, 50, 60, 70)
DEGREE = 2
# a transient that has not settled shows as a poor fit
WORST_RESIDUAL = 0.02
RAMP = "10u"
SETTLE = 1e-3
KEPT = ("vbp", "vbpc", "nbias", "vcm", "e1", "e5", "out1", "out5")
KEPT_UNDER = ("xbias.", "xunits.")
# phase-dependent logic levels; Newton finds them from the sel drives
SKIPPED = ("_on", "_off")
# the modulator's inner nets, and its top nets less the drives and the bias's and core's own
MODULATOR_UNDER = ("xint.", "xcmp.", "xphase.", "xfilter.")
DRIVEN = ("vdd", "clk", "run", "int_rst", *(f"sel_in{unit}" for unit in range(6)))


class GuessError(Exception):
    pass


def corners(path=LIMITS):
    """The corners of the limits file, in its order."""
    data = tomllib.loads(Path(path).read_text())
    found = data.get("corner", [])
    if not found:
        raise GuessError(f"{path} defines no corners")
    return [{"name": corner["name"], "process": corner["process"], "vdd": float(corner["vdd"]),
             "temp": float(corner["temp"]), "res": corner.get("res"), "cap": corner.get("cap")} for corner in found]


def passives(corner):
    """The corner's resistor and capacitor corners, typical where it names none."""
    return corner.get("res") or "typical", corner.get("cap") or "typical"


def kit_header(corner):
    """Model includes of the kit for a corner's process, resistors and capacitors."""
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/combined")
    process = corner["process"]
    res, cap = passives(corner)
    parameters = {"typical": "nom"}
    files = [f"continuous/parameters_fet_{process}.spice",
             f"continuous/parameters_res_{parameters.get(res, res)}.spice",
             f"continuous/parameters_cap_{parameters.get(cap, cap)}.spice",
             "continuous/models_global.spice", "continuous/models_fet.spice", "continuous/models_bjt.spice",
             "continuous/models_diodes.spice", "continuous/models_resistors.spice",
             "continuous/models_capacitors.spice",
             f"corners/{process}.spice", f"corners/{process}/specialized_cells.spice",
             f"rescap/res_{res}__cap_{cap}.spice", f"rescap/res_{res}__cap_{cap}__lin.spice"]
    lines = [".param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1"]
    for name in files:
        if not (kit / name).exists():
            raise GuessError(f"the kit has no {kit / name}")
        lines.append(f".include {kit / name}")
    return lines


def deck(corner, root=ROOT):
    """A power-up of the bias and core at the corner's supply and temperature."""
    lines = [f"power-up of the bias and core at {corner['name']}", *kit_header(corner),
             f".temp {corner['temp']:g}", f".param vdd={corner['vdd']:g}"]
    lines += [f".include {root / name}" for name in (*CELLS, CIRCUIT)]
    lines += [f"vsup vdd 0 pwl(0 0 {RAMP} {{vdd}})", f"vsel0 seldrv0 0 pwl(0 0 {RAMP} {{vdd}})"]
    lines += [f"vsel{k} seldrv{k} 0 0" for k in range(1, 6)]
    # only the last microsecond is stored
    lines += [".control", "set num_threads=1", "option method=gear",
              f"tran 1u {SETTLE:g} {SETTLE - 1e-6:g} 1u", "set filetype=ascii", "write end.raw", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def modulator_deck(corner, root=ROOT):
    """A power-up of the analog top, core through ammeters as in the transfer-charge block run, with the
    controller's drives held at their levels before a conversion's first edge."""
    top = Path(root, "spice", "alstherm_afe.sp").read_text()
    lines = [f"power-up of the analog top at {corner['name']}", *kit_header(corner),
             f".temp {corner['temp']:g}", f".param vdd={corner['vdd']:g}"]
    lines += [f".include {root / name}" for name in MODULATOR_CELLS]
    lines += [f"vsup vdd 0 pwl(0 0 {RAMP} {{vdd}})", *transfer_charge.core_lines(),
              *transfer_charge.modulator_lines(top), *transfer_charge.held_drive_lines(RAMP)]
    lines += [".control", "set num_threads=1", "option method=gear",
              f"tran 1u {SETTLE:g} {SETTLE - 1e-6:g} 1u uic", "set filetype=ascii", "write end.raw all", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_raw(path):
    """{vector: value at the last point} of an ascii raw file."""
    text = Path(path).read_text()
    head, _, values = text.partition("Values:\n")
    names = []
    in_names = False
    for line in head.splitlines():
        if line.startswith("Variables:"):
            in_names = True
            continue
        if in_names:
            words = line.split()
            if len(words) >= 2:
                names.append(words[1])
    numbers = values.split()
    if not names or not numbers:
        raise GuessError(f"{path} holds no data")
    record = len(names) + 1
    if len(numbers) % record:
        raise GuessError(f"{path} is cut short")
    last = numbers[-record + 1:]
    return {name: float(value.split(",")[0]) for name, value in zip(names, last)}


def node_voltages(values):
    """Kept node voltages, {node: volts}, in a stable order."""
    kept = {}
    for name, value in values.items():
        if not (name.startswith("v(") and name.endswith(")")):
            continue
        node = name[2:-1]
        if "#" in node or node.endswith(SKIPPED):
            continue
        if node in KEPT or node.startswith(KEPT_UNDER):
            kept[node] = value
    return dict(sorted(kept.items()))


def modulator_voltages(values):
    """The modulator's node voltages, {node: volts}, in a stable order: every node that the bias's and core's
    guesses leave out, less the drives."""
    kept = {}
    for name, value in values.items():
        if not (name.startswith("v(") and name.endswith(")")):
            continue
        node = name[2:-1]
        if "#" in node or node in DRIVEN or node.endswith("_source") or node.startswith("guess_"):
            continue
        if node.startswith(MODULATOR_UNDER) or ("." not in node and node not in KEPT):
            kept[node] = value
    return dict(sorted(kept.items()))


def check(corner, voltages):
    """The end of the power-up must be a started bias: dVBE of a working core, vbp and vcm in range."""
    for node in ("vbp", "vcm", "e1", "e5"):
        if node not in voltages:
            raise GuessError(f"{corner['name']}: the transient has no {node}")
    delta = voltages["e5"] - voltages["e1"]
    if not 0.02 < delta < 0.06:
        raise GuessError(f"{corner['name']}: dVBE is {delta:.4f} V after the power-up, so the bias did not start")
    if not 0.05 < voltages["vbp"] < corner["vdd"] - 0.3 or not 0.4 < voltages["vcm"] < 1.2:
        raise GuessError(f"{corner['name']}: vbp {voltages['vbp']:.3f} V or vcm {voltages['vcm']:.3f} V is off")


def power_up(corner, root=ROOT, modulator=False):
    """The kept node voltages at the end of a power-up: the bias's and core's, or the modulator's."""
    with tempfile.TemporaryDirectory() as folder:
        Path(folder, "power_up.sp").write_text(modulator_deck(corner, root) if modulator else deck(corner, root))
        Path(folder, ".spiceinit").write_text((root / "benches" / "spiceinit").read_text())
        done = subprocess.run(["ngspice", "-b", "power_up.sp"], cwd=folder, capture_output=True, text=True)
        raw = Path(folder, "end.raw")
        if done.returncode != 0 or not raw.exists() or "Error" in done.stdout + done.stderr:
            raise GuessError(f"ngspice failed on the power-up at {corner['name']}:\n{done.stdout[-3000:]}{done.stderr[-2000:]}")
        values = read_raw(raw)
    voltages = node_voltages(values)
    check(corner, voltages)
    return modulator_voltages(values) if modulator else voltages


def fit(temperatures, voltages):
    """{node: polynomial coefficients in temperature, highest power first} and the worst residual."""
    nodes = list(voltages[0])
    if any(list(found) != nodes for found in voltages):
        raise GuessError("the power-up transients hold different nodes")
    table = np.array([[found[node] for node in nodes] for found in voltages])
    coefficients = np.polyfit(np.asarray(temperatures, float), table, DEGREE)
    residual = np.max(np.abs(np.polyval(coefficients, np.asarray(temperatures, float)[:, None]) - table))
    return {node: coefficients[:, index] for index, node in enumerate(nodes)}, float(residual)


def polynomial(coefficients):
    """Horner form in guess_temp, highest power first."""
    text = f"{coefficients[0]:.6g}"
    for value in coefficients[1:]:
        text = f"{value:.6g} + guess_temp*({text})"
    return text.replace("+ -", "- ")


def choice(pairs, otherwise):
    """A parameter expression that picks one value for each corner by its supply."""
    text = otherwise
    for corner, value in reversed(pairs):
        text = f"vdd == {corner['vdd']:g} ? {value} : {text}"
    return "{" + text + "}"


def head_lines(fits, what):
    """The generated file's opening comment; fits is [(corner, {node: coefficients})]."""
    nodes = list(fits[0][1])
    if any(list(found) != nodes for _, found in fits):
        raise GuessError("the corners' transients hold different nodes")
    low, high = min(TEMPERATURES), max(TEMPERATURES)
    lines = ["* Generated by python3 -m alstherm.guesses (make guesses). Do not edit.",
             f"* Starting guesses of {what} from 1 ms power-up transients at {low} to {high} C, a",
             f"* polynomial of degree {DEGREE} in temperature for each node and each corner's supply:"]
    for corner, _ in fits:
        res, cap = passives(corner)
        lines.append(f"*   {corner['vdd']:g} V: {corner['name']} ({corner['process']}, res {res}, cap {cap})")
    return lines


def nodeset_lines(fits):
    return [f".nodeset v({node})=" + choice([(corner, polynomial(found[node])) for corner, found in fits], "0")
            for node in fits[0][1]]


def modulator_include_text(fits):
    """The modulator's guesses, for a deck that includes the bias's and core's guesses first."""
    lines = head_lines(fits, "the modulator")
    lines += ["* The drives are held as before a conversion's first edge: clock and run low, int_rst and unit 0's",
              "* sel_in high. The file uses guess_temp and needs the bias's and core's guesses included before it."]
    return "\n".join(lines + nodeset_lines(fits)) + "\n"


def include_text(fits):
    """A quadratic in temperature per node, chosen by the supply; fits is [(corner, {node: coefficients})]."""
    low = min(TEMPERATURES)
    lines = head_lines(fits, "the bias and core")
    lines += ["* A bench sets guess_temp to its own temperature (alterparam, then reset) and reads guess_vdd and",
              "* guess_temp back. guess_vdd is 0 for a supply that has no set.",
              f".param guess_temp={low}",
              "vguess_vdd guess_supply 0 " + choice([(corner, corner["vdd"]) for corner, _ in fits], "0"),
              "vguess_temp guess_temperature 0 {guess_temp}"]
    return "\n".join(lines + nodeset_lines(fits)) + "\n"


def fits_of(found, results, what):
    """[(corner, {node: coefficients})] from the power-ups of each corner at TEMPERATURES, in order."""
    fits = []
    for index, corner in enumerate(found):
        voltages = results[index * len(TEMPERATURES):(index + 1) * len(TEMPERATURES)]
        coefficients, residual = fit(TEMPERATURES, voltages)
        if residual > WORST_RESIDUAL:
            raise GuessError(f"{corner['name']}: the fit in temperature misses a node of {what} by {residual * 1e3:.1f} mV")
        print(f"{corner['name']}: {what}, {len(coefficients)} nodes, worst fit residual {residual * 1e3:.2f} mV")
        fits.append((corner, coefficients))
    return fits


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--limits", default=str(LIMITS))
    parser.add_argument("--output", default=str(OUTPUT))
    parser.add_argument("--modulator-output", default=str(MODULATOR_OUTPUT))
    parser.add_argument("-j", "--jobs", type=int, default=3)
    arguments = parser.parse_args(argv)
    try:
        found = corners(arguments.limits)
        supplies = [corner["vdd"] for corner in found]
        if len(set(supplies)) != len(supplies):
            raise GuessError("two corners share a supply, so the bench can't tell their sets apart")
        runs = [dict(corner, temp=float(temp)) for corner in found for temp in TEMPERATURES]
        with concurrent.futures.ThreadPoolExecutor(max_workers=arguments.jobs) as pool:
            results = list(pool.map(power_up, runs))
            modulator = list(pool.map(lambda run: power_up(run, modulator=True), runs))
        text = include_text(fits_of(found, results, "the bias and core"))
        modulator_text = modulator_include_text(fits_of(found, modulator, "the modulator"))
    except GuessError as error:
        print(f"guesses: {error}", file=sys.stderr)
        return 1
    Path(arguments.output).write_text(text)
    Path(arguments.modulator_output).write_text(modulator_text)
    print(f"wrote {arguments.output} and {arguments.modulator_output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
