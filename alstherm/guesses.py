"""Starting guesses of the bias and core for each corner, from the end of a power-up transient."""

import argparse
import concurrent.futures
import os
import subprocess
import sys
import tempfile
import tomllib
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "alstherm_dem.limits.toml"
OUTPUT = ROOT / "benches" / "guesses.inc"
CELLS = ("spice/ptat_bias.sp", "spice/unit_array.sp", "spice/pnp_quad.sp")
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


def power_up(corner, root=ROOT):
    with tempfile.TemporaryDirectory() as folder:
        Path(folder, "power_up.sp").write_text(deck(corner, root))
        Path(folder, ".spiceinit").write_text((root / "benches" / "spiceinit").read_text())
        done = subprocess.run(["ngspice", "-b", "power_up.sp"], cwd=folder, capture_output=True, text=True)
        raw = Path(folder, "end.raw")
        if done.returncode != 0 or not raw.exists() or "Error" in done.stdout + done.stderr:
            raise GuessError(f"ngspice failed on the power-up at {corner['name']}:\n{done.stdout[-3000:]}{done.stderr[-2000:]}")
        voltages = node_voltages(read_raw(raw))
    check(corner, voltages)
    return voltages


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


def include_text(fits):
    """A quadratic in temperature per node, chosen by the supply; fits is [(corner, {node: coefficients})]."""
    nodes = list(fits[0][1])
    if any(list(found) != nodes for _, found in fits):
        raise GuessError("the corners' transients hold different nodes")
    low, high = min(TEMPERATURES), max(TEMPERATURES)
    lines = ["* Generated by python3 -m alstherm.guesses (make guesses). Do not edit.",
             f"* Starting guesses of the bias and core from 1 ms power-up transients at {low} to {high} C, a",
             f"* polynomial of degree {DEGREE} in temperature for each node and each corner's supply:"]
    for corner, _ in fits:
        res, cap = passives(corner)
        lines.append(f"*   {corner['vdd']:g} V: {corner['name']} ({corner['process']}, res {res}, cap {cap})")
    lines += ["* A bench sets guess_temp to its own temperature (alterparam, then reset) and reads guess_vdd and",
              "* guess_temp back. guess_vdd is 0 for a supply that has no set.",
              f".param guess_temp={low}",
              "vguess_vdd guess_supply 0 " + choice([(corner, corner["vdd"]) for corner, _ in fits], "0"),
              "vguess_temp guess_temperature 0 {guess_temp}"]
    for node in nodes:
        lines.append(f".nodeset v({node})=" + choice([(corner, polynomial(found[node])) for corner, found in fits], "0"))
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--limits", default=str(LIMITS))
    parser.add_argument("--output", default=str(OUTPUT))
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
        fits = []
        for index, corner in enumerate(found):
            voltages = results[index * len(TEMPERATURES):(index + 1) * len(TEMPERATURES)]
            coefficients, residual = fit(TEMPERATURES, voltages)
            if residual > WORST_RESIDUAL:
                raise GuessError(f"{corner['name']}: the fit in temperature misses a node by {residual * 1e3:.1f} mV")
            print(f"{corner['name']}: {len(coefficients)} nodes, worst fit residual {residual * 1e3:.2f} mV")
            fits.append((corner, coefficients))
        text = include_text(fits)
    except GuessError as error:
        print(f"guesses: {error}", file=sys.stderr)
        return 1
    Path(arguments.output).write_text(text)
    print(f"wrote {arguments.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
