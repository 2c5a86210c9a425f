"""Reading error of each rotation order with the ratio bench's unit currents, in the model and its mirror."""

import argparse
import multiprocessing
import re
import sys
from pathlib import Path

import numpy as np

from . import model_conversion, model_params, reading
from .conversion_post import expected_units

UNITS = 6
ROTATIONS = 682
ORDERS = ("shuffled", "barrel", "dem_mode")
RANGES = ((0.0, 70.0), (0.0, 80.0))

# The six shares of one sample add up to 1 when the ratios are read right. In the ratio bench at tt they
# miss by about 1.3e-5 in every sample, so this tolerance only catches a misread log.
SHARE_TOLERANCE = 1e-4
RESIDUE_TOLERANCE = 1e-6

# Sweep of the parameters' temperature: a fine grid everywhere, then a finer one around each order's
# worst points, which sit on peaks a few hundredths of a degree wide
STEP_C = 0.002
REFINE_STEP_C = 0.0001
REFINE_HALF_WIDTH_C = 0.004
REFINE_PEAKS = 4
CHUNK_POINTS = 4000

# temperatures of the model-against-mirror check, besides each order's worst points
CHECK_TEMPERATURES = (5.0, 37.5, 70.7)

RATIO_LINE = re.compile(rf"^phase (\d) ratio ({model_params.NUMBER})\s*$")
SAMPLE_FOLDER = re.compile(r"_sample_(\d+)$")
RUN_TEMPERATURE = re.compile(rf"_temp_({model_params.NUMBER})$")


class StudyError(RuntimeError):
    """Input that can't be read, or a mirror that does not match the model."""


# ratio bench

def read_ratio_log(path):
    """The six ratios I(out5)/I(out1), phase k with unit k on out1, from one run.log of the ratio bench."""
    path = Path(path)
    if not path.is_file():
        raise StudyError(f"{path} is missing")
    ratios = {}
    for line in path.read_text(errors="replace").splitlines():
        if not line.startswith("phase "):
            continue
        match = RATIO_LINE.match(line)
        if not match:
            raise StudyError(f"{path}: {line!r} is not a phase and its ratio")
        phase, ratio = int(match.group(1)), float(match.group(2))
        if phase in ratios:
            raise StudyError(f"{path} gives phase {phase} twice")
        if not np.isfinite(ratio) or ratio <= 0:
            raise StudyError(f"{path}: phase {phase} has a ratio of {ratio}")
        ratios[phase] = ratio
    missing = [phase for phase in range(UNITS) if phase not in ratios]
    if missing:
        raise StudyError(f"{path} has no ratio for phase {', '.join(map(str, missing))}")
    if len(ratios) != UNITS:
        raise StudyError(f"{path} gives phases {sorted(ratios)}, not 0 to {UNITS - 1}")
    return np.array([ratios[phase] for phase in range(UNITS)])


def unit_errors(ratios):
    """Each unit's error against the mean of the six, from its share 1/(1 + r) of the total."""
    shares = 1.0 / (1.0 + np.asarray(ratios, dtype=float))
    if abs(shares.sum() - 1.0) > SHARE_TOLERANCE:
        raise StudyError(f"the six shares add up to {shares.sum():.6f}, not 1")
    return shares / shares.mean() - 1.0


def read_samples(folder, samples):
    """{sample: unit errors} from the ratio bench's runs in folder, which must hold samples 1 to samples."""
    logs = {}
    for log in Path(folder).glob("*/run.log"):
        match = SAMPLE_FOLDER.search(log.parent.name)
        if not match:
            raise StudyError(f"{log.parent} is not a run of one mismatch sample")
        logs[int(match.group(1))] = log
    if sorted(logs) != list(range(1, samples + 1)):
        raise StudyError(f"{folder} holds samples {sorted(logs)}, not 1 to {samples}")
    return {sample: unit_errors(read_ratio_log(logs[sample])) for sample in sorted(logs)}


# model parameters over temperature

def read_grid(folder):
    """The parameters file of every run folder under folder, sorted by temperature. Each must hold the
    temperature that its folder's name gives (tt_temp_10.0)."""
    grid = []
    for run in sorted(path for path in Path(folder).glob("*") if path.is_dir()):
        match = RUN_TEMPERATURE.search(run.name)
        if not match:
            raise StudyError(f"{run} is not a run at one temperature")
        parameters = model_params.read_parameters(run / "afe_params.txt")
        if abs(parameters["temperature_c"] - float(match.group(1))) > 1e-9:
            raise StudyError(f"{run / 'afe_params.txt'} holds {parameters['temperature_c']:g} C, not {match.group(1)} C")
        grid.append(parameters)
    temperatures = [parameters["temperature_c"] for parameters in grid]
    if len(grid) < 2 or len(set(temperatures)) != len(grid):
        raise StudyError(f"{folder} holds parameters at {sorted(temperatures)} C, not two or more temperatures")
    return sorted(grid, key=lambda parameters: parameters["temperature_c"])


def parameters_at(grid, temperatures, errors=None):
    """{name: array} at each temperature, linear between the grid's own, saturation currents in the log.

    The unit errors are the block runs' own, or errors (six values) written over them.
    """
    temperatures = np.atleast_1d(np.asarray(temperatures, dtype=float))
    known = np.array([parameters["temperature_c"] for parameters in grid])
    if temperatures.min() < known[0] or temperatures.max() > known[-1]:
        raise StudyError(f"{temperatures.min():g} to {temperatures.max():g} C is outside the block runs' "
                         f"{known[0]:g} to {known[-1]:g} C")
    values = {}
    for name in model_params.NAMES:
        column = np.array([parameters[name] for parameters in grid])
        if name.startswith("is_"):
            values[name] = np.exp(np.interp(temperatures, known, np.log(column)))
        else:
            values[name] = np.interp(temperatures, known, column)
    values["temperature_c"] = temperatures.copy()
    if errors is not None:
        for unit in range(UNITS):
            values[f"unit_error{unit}"] = np.full_like(temperatures, errors[unit])
    for name in ("noise_vbe_v", "noise_dvbe_v", "noise_sn_v"):
        values[name] = np.zeros_like(temperatures)
    return values


def study_points(grid, temperatures, samples):
    """Parameters of every sample at every temperature, sample-major, then the same with equal units."""
    rows = [parameters_at(grid, temperatures, errors) for errors in samples.values()]
    rows.append(parameters_at(grid, temperatures, np.zeros(UNITS)))
    return {name: np.concatenate([row[name] for row in rows]) for name in rows[0]}


# mirror of the model's charge balance, noise off

def fixed_units(order, cycles):
    if order not in ("shuffled", "barrel"):
        raise StudyError(f"{order} is not an order that ignores dv")
    return expected_units(np.zeros(cycles, dtype=bool), order)


def mirror(parameters, order, rotations=ROTATIONS):
    """Count, residue, mean VBE and dVBE of a conversion at each point, as the controller and model give them.

    The reset cycle's transfer is lost to the shorted C_int, so the first counted cycle decides on an empty
    C_int with unit 0 on e1. dem_mode steps the pointer after each dVBE transfer.
    """
    cycles = UNITS * rotations
    e1, e5 = model_params.model_emitters(parameters)
    points = e1.shape[1]
    cdv, cbe, cint = parameters["cdv_f"], parameters["cbe_f"], parameters["cint_f"]
    gain, offset = parameters["ota_gain"], parameters["comparator_offset_v"]
    divisor = 1.0 + (cdv + cbe + parameters["csn_f"]) / (cint * (1.0 + gain))
    delta_transfer = -cdv * (e5 - e1)
    vbe_transfer = cbe * e5
    delta_vbe = e5 - e1

    charge = np.zeros(points)
    level = np.empty(points)
    decided = np.empty(points, dtype=bool)
    moved = np.empty(points)
    transfers = np.zeros(points, dtype=np.int64)
    vbe_sum = np.zeros(points)
    delta_sum = np.zeros(points)
    if order == "dem_mode":
        # Each point keeps its flat index unit*points + point into the tables, stepped and wrapped in
        # place, because np.take and integer steps cost far less a cycle than fancy indexing and modulo.
        span = UNITS * points
        index = np.arange(points)
        shifted = np.empty(points, dtype=np.int64)
        wrapped = np.empty(points, dtype=bool)
        gathered = np.empty(points)
        tables = {"e5": e5.ravel(), "dvbe": delta_vbe.ravel(), "transfer": np.concatenate([vbe_transfer.ravel(),
                                                                                          delta_transfer.ravel()])}
    else:
        sequence = fixed_units(order, cycles)

    for cycle in range(cycles):
        np.divide(charge, cint, out=level)
        level += offset
        np.greater(level, 0.0, out=decided)
        if order == "dem_mode":
            vbe_sum += np.take(tables["e5"], index, out=gathered)
            delta_sum += np.take(tables["dvbe"], index, out=gathered)
            np.multiply(decided, span, out=shifted)
            shifted += index
            np.take(tables["transfer"], shifted, out=moved)
            np.multiply(decided, points, out=shifted)
            index += shifted
            np.greater_equal(index, span, out=wrapped)
            np.multiply(wrapped, span, out=shifted)
            index -= shifted
        else:
            unit = sequence[cycle]
            np.copyto(moved, vbe_transfer[unit])
            np.copyto(moved, delta_transfer[unit], where=decided)
            vbe_sum += e5[unit]
            delta_sum += delta_vbe[unit]
        charge += moved
        charge /= divisor
        transfers += decided

    rest = parameters["vcm_v"] + parameters["ota_offset_v"]
    residue = (rest + charge / cint * gain / (1.0 + gain)) - rest
    return {"count": cycles - transfers, "cycles": cycles, "residue": residue, "vbe": vbe_sum / cycles,
            "dvbe": delta_sum / cycles}


def mu_of(result, parameters):
    return reading.mu_from_count(result["count"], result["cycles"], result["residue"], result["vbe"],
                                 result["dvbe"], alpha=parameters["cdv_f"] / parameters["cbe_f"],
                                 cint_over_cu=parameters["cint_f"] / parameters["cbe_f"])


def temperature_reading(fit, mu):
    return fit.reading(reading.x_from_mu(mu))


# sweeps

def mu_of_nodes(parameters):
    """mu of the emitters averaged over the six phases, as the error bench takes it."""
    e1, e5 = model_params.model_emitters(parameters)
    return reading.mu_from_nodes(e5.mean(axis=0), (e5 - e1).mean(axis=0),
                                 alpha=parameters["cdv_f"] / parameters["cbe_f"])


def sweep_task(arguments):
    """Reading errors of one order over a block of temperatures, in rows: each sample against equal units,
    each sample against its own node voltages, and equal units against theirs."""
    grid, samples, temperatures, order = arguments
    parameters = study_points(grid, temperatures, samples)
    fit = reading.load_fit()
    converted = temperature_reading(fit, mu_of(mirror(parameters, order), parameters)).reshape(-1, len(temperatures))
    nodes = temperature_reading(fit, mu_of_nodes(parameters)).reshape(-1, len(temperatures))
    return np.concatenate([converted[:-1] - converted[-1], converted - nodes])


def sweep(pool, grid, samples, temperatures, order):
    blocks = max(1, round(len(temperatures) * (len(samples) + 1) / CHUNK_POINTS))
    tasks = [(grid, samples, part, order) for part in np.array_split(temperatures, blocks) if len(part)]
    return np.concatenate(pool.map(sweep_task, tasks), axis=1)


def peaks(temperatures, errors, count, spacing):
    """Temperatures of the count largest worst-over-samples errors, at least spacing apart."""
    worst = np.max(np.abs(errors), axis=0)
    chosen = []
    for index in np.argsort(worst)[::-1]:
        if all(abs(temperatures[index] - other) >= spacing for other in chosen):
            chosen.append(temperatures[index])
        if len(chosen) == count:
            break
    return chosen


def worst_in(temperatures, errors, sample_names, low, high):
    """Worst |error| over the samples between low and high, its temperature and sample, and the rms over the
    samples at that temperature."""
    inside = (temperatures >= low) & (temperatures <= high)
    if not np.any(inside):
        raise StudyError(f"no point of the sweep lies between {low:g} and {high:g} C")
    magnitude = np.where(inside[None, :], np.abs(errors), -1.0)
    sample, index = np.unravel_index(np.argmax(magnitude), magnitude.shape)
    return {"error": float(errors[sample, index]), "temperature": float(temperatures[index]),
            "sample": sample_names[sample], "rms": float(np.sqrt(np.mean(errors[:, index] ** 2)))}


# model against mirror

def check_mirror(grid, samples, checks, folder):
    """Run the model in Icarus at each (order, temperature, sample) and fail unless the mirror gives the same
    count, and the residue within RESIDUE_TOLERANCE. Returns the largest residue and reading differences."""
    folder = Path(folder)
    images = {"shuffled": model_conversion.compile_bench(folder), "barrel": model_conversion.compile_bench(folder, barrel=True)}
    images["dem_mode"] = images["shuffled"]
    fit = reading.load_fit()
    largest_residue, largest_reading = 0.0, 0.0
    for number, (order, temperature, sample) in enumerate(checks):
        path = folder / f"check_{number}.txt"
        values = parameters_at(grid, [temperature], samples[sample])
        model_params.write_parameters(path, {name: float(value[0]) for name, value in values.items()},
                                      f"{order} check at {temperature:g} C, sample {sample}")
        written = model_params.read_parameters(path)
        model = model_conversion.run(images[order], path, ROTATIONS, dem_mode=order == "dem_mode")
        ours = mirror({name: np.array([value]) for name, value in written.items()}, order)
        residue = model["vint_end"] - model["vint_start"]
        if model["count"] != int(ours["count"][0]) or model["cycles"] != ours["cycles"]:
            raise StudyError(f"{order} at {temperature:g} C, sample {sample}: the model counts {model['count']} of "
                             f"{model['cycles']}, the mirror {int(ours['count'][0])} of {ours['cycles']}")
        if abs(residue - ours["residue"][0]) > RESIDUE_TOLERANCE:
            raise StudyError(f"{order} at {temperature:g} C, sample {sample}: the model's residue is {residue:.9f} V, "
                             f"the mirror's {ours['residue'][0]:.9f} V")
        model_reading = temperature_reading(fit, model_conversion.mu_from_conversion(model, written))
        mirror_reading = temperature_reading(fit, mu_of(ours, written))[0]
        largest_residue = max(largest_residue, abs(residue - ours["residue"][0]))
        largest_reading = max(largest_reading, abs(model_reading - mirror_reading))
    return largest_residue, largest_reading


def check_task(arguments):
    return check_mirror(*arguments)


# study

def print_worst(title, rows):
    print(title)
    print("order        range (C)   worst error (C)   at (C)     sample   rms over samples there (C)")
    for name, worst_by_range in rows:
        for (first, last), worst in zip(RANGES, worst_by_range):
            print(f"{name:12s} {first:3g} to {last:<3g}   {worst['error']:+15.4f}   {worst['temperature']:8.4f}   "
                  f"{worst['sample']:>6}   {worst['rms']:.4f}")


def study(ratio_folder, parameters_folder, check_folder, sample_count, jobs, low=0.0, high=80.0):
    samples = read_samples(ratio_folder, sample_count)
    names = list(samples)
    count = len(names)
    grid = read_grid(parameters_folder)
    spread = np.array(list(samples.values()))
    print(f"unit errors of {count} samples from the ratio bench: sigma {spread.std() * 100:.3f} %, "
          f"largest {np.abs(spread).max() * 100:.3f} %")
    known = ", ".join(f"{parameters['temperature_c']:g}" for parameters in grid)
    print(f"model parameters at tt from block runs at {known} C")

    coarse = np.round(np.arange(low, high + STEP_C / 2, STEP_C), 6)
    results = {}
    with multiprocessing.Pool(jobs) as pool:
        for order in ORDERS:
            errors = sweep(pool, grid, samples, coarse, order)
            refined = [np.arange(centre - REFINE_HALF_WIDTH_C, centre + REFINE_HALF_WIDTH_C + REFINE_STEP_C / 2,
                                 REFINE_STEP_C) for centre in peaks(coarse, errors[:count], REFINE_PEAKS, 10 * STEP_C)]
            fine = np.unique(np.clip(np.round(np.concatenate(refined), 6), low, high))
            temperatures = np.concatenate([coarse, fine])
            errors = np.concatenate([errors, sweep(pool, grid, samples, fine, order)], axis=1)
            results[order] = {
                "temperatures": temperatures, "errors": errors,
                "worst": [worst_in(temperatures, errors[:count], names, *span) for span in RANGES],
                "nodes": [worst_in(temperatures, errors[count:2 * count], names, *span) for span in RANGES],
                "equal": [worst_in(temperatures, errors[2 * count:], ["equal"], *span) for span in RANGES]}

        # model against mirror at fixed points and at each order's worst points
        checks = [(order, temperature, names[0]) for order in ORDERS for temperature in CHECK_TEMPERATURES]
        checks += [(order, worst["temperature"], worst["sample"]) for order in ORDERS
                   for worst in results[order]["worst"]]
        parts = pool.map(check_task, [(grid, samples, checks[index::jobs], Path(check_folder) / f"part_{index}")
                                      for index in range(jobs)])
    largest_residue = max(part[0] for part in parts)
    largest_reading = max(part[1] for part in parts)

    print(f"{len(checks)} conversions of the model in Icarus, {len(ORDERS)} orders: the mirror gives every count, "
          f"the residue within {largest_residue * 1e9:.3g} nV and the reading within {largest_reading:.2g} C")
    print(f"N = {UNITS * ROTATIONS}, noise off, {low:g} to {high:g} C in steps of {STEP_C:g} C, and "
          f"{REFINE_STEP_C:g} C over +-{REFINE_HALF_WIDTH_C:g} C around each order's {REFINE_PEAKS} largest peaks")
    print_worst("reading error against the same parameters with equal units",
                [(order, results[order]["worst"]) for order in ORDERS])
    print_worst("reading error against the sample's own node voltages, averaged over the six phases",
                [(order, results[order]["nodes"]) for order in ORDERS] + [("equal units", results[ORDERS[0]]["equal"])])
    return results


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("ratio", help="the ratio bench's run folders, one for each mismatch sample")
    parser.add_argument("parameters", help="run folders of the model's block runs, each with its afe_params.txt")
    parser.add_argument("--out", default="build/rotation/check", help="folder of the model's check conversions")
    parser.add_argument("--samples", type=int, default=30, help="mismatch samples that the ratio bench ran")
    parser.add_argument("-j", "--jobs", type=int, default=4, help="processes")
    arguments = parser.parse_args(argv)
    try:
        study(arguments.ratio, arguments.parameters, arguments.out, arguments.samples, arguments.jobs)
    except (OSError, ValueError, RuntimeError) as error:
        print(f"rotation study: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
