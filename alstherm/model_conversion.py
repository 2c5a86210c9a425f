"""Conversions of the controller driving the alstherm_afe model, in Icarus."""

import re
import shutil
import subprocess
from pathlib import Path

from . import model_params, reading

ROOT = Path(__file__).resolve().parents[1]
TOP = "alstherm_conversion_tb"
SOURCES = ("model/alstherm_conversion_tb.sv", "model/alstherm_afe_model.sv", "rtl/alstherm_ctrl.sv")
PRINTED = ("count", "cycles", "vint_start", "vint_end", "vbe", "dvbe")


class ConversionError(RuntimeError):
    """A conversion that did not run, or whose output can't be read."""


def tool(name):
    path = shutil.which(name)
    if path is None:
        raise ConversionError(f"{name} is not installed")
    return path


def compile_bench(folder, root=ROOT, barrel=False):
    """The testbench, model and controller compiled into folder, in the shuffled order or barrel order."""
    image = Path(folder) / ("conversion_barrel.vvp" if barrel else "conversion.vvp")
    image.parent.mkdir(parents=True, exist_ok=True)
    order = ["-P", f"{TOP}.BARREL_ORDER=1"] if barrel else []
    result = subprocess.run([tool("iverilog"), "-g2012", "-Wall", "-s", TOP, *order, "-o", str(image),
                             *(str(root / source) for source in SOURCES)], capture_output=True, text=True)
    if result.returncode != 0 or not image.is_file():
        raise ConversionError(f"iverilog failed: {(result.stdout + result.stderr).strip()}")
    return image


def parse_conversion(output):
    """{count, cycles, vint_start, vint_end, vbe, dvbe} from the testbench's lines."""
    values = {}
    for line in output.splitlines():
        match = re.fullmatch(rf"(\w+) = ({model_params.NUMBER})", line.strip())
        if match and match.group(1) in PRINTED:
            if match.group(1) in values:
                raise ConversionError(f"the testbench printed {match.group(1)} twice")
            values[match.group(1)] = float(match.group(2))
    missing = [name for name in PRINTED if name not in values]
    if missing:
        raise ConversionError(f"the testbench printed no {', '.join(missing)}")
    for name in ("count", "cycles"):
        if values[name] != int(values[name]):
            raise ConversionError(f"{name} = {values[name]} is not a whole number")
        values[name] = int(values[name])
    if not 0 <= values["count"] <= values["cycles"] > 0:
        raise ConversionError(f"a count of {values['count']} in {values['cycles']} cycles")
    return values


def run(image, parameters_file, rotations, dem_mode=False, seed=None):
    """One conversion; noise is on with a seed and off without one."""
    arguments = [tool("vvp"), "-n", str(image), f"+afe_params={parameters_file}", f"+n_rot={rotations}",
                 f"+dem_mode={int(dem_mode)}"]
    arguments += [f"+afe_seed={seed}", "+afe_noise=1"] if seed is not None else ["+afe_noise=0"]
    result = subprocess.run(arguments, capture_output=True, text=True)
    output = result.stdout + result.stderr
    if result.returncode != 0 or "FATAL" in output or "ERROR" in output:
        raise ConversionError(f"the conversion failed: {output.strip()[-500:]}")
    return parse_conversion(output)


def mu_from_conversion(result, parameters):
    """mu from count and residue, with the model's own capacitor ratios."""
    return reading.mu_from_count(result["count"], result["cycles"], result["vint_end"] - result["vint_start"],
                                 result["vbe"], result["dvbe"], alpha=parameters["cdv_f"] / parameters["cbe_f"],
                                 cint_over_cu=parameters["cint_f"] / parameters["cbe_f"])


def conversion_96(parameters_file, folder):
    """A 96-cycle conversion (n_rot 16, shuffled order) from a parameters file, noise off.

    Returns count, cycles, vint_start and vint_end in volts, and mu from count and residue.
    """
    parameters = model_params.read_parameters(parameters_file)
    result = run(compile_bench(folder), parameters_file, 16)
    return {"count": result["count"], "cycles": result["cycles"], "vint_start": result["vint_start"],
            "vint_end": result["vint_end"], "mu": mu_from_conversion(result, parameters)}
