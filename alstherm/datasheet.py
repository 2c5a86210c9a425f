"""Datasheet table, worked example and plots from a finished sign-off run of both configurations."""

import argparse
import csv
import hashlib
import io
import json
import math
import posixpath
import re
import subprocess
import sys
import tomllib
from collections import defaultdict
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from . import reading

CONFIGS = ("alstherm_dem", "alstherm_core")
FRONT_END, CORE = CONFIGS

TABLE_FILE = "datasheet_figures.rst"
EXAMPLE_FILE = "datasheet_example.rst"
PLOTS = {
    "error": "datasheet_error.png",
    "ratio": "datasheet_ratio.png",
    "startup": "datasheet_startup.png",
    "supply": "datasheet_supply.png",
}

UNITS = {"": "", "C": "°C", "uA": "µA", "deg": "°", "%": "%", "ns": "ns"}
MINUS = "\u2212"

# Command benches have no cells file in their runs to say what they simulate, so their source is named here.
COMMAND_SOURCES = {
    "resolution": "model",
    "agreement": "model against transistors",
    "logic": "RTL and model in Icarus",
    "flow": "controller routed by OpenROAD",
}

# A conversion's reading is checked against the post script's own to this much.
EXAMPLE_TOLERANCE_C = 1e-3


class BadRun(Exception):
    pass


@dataclass
class Row:
    config: str
    name: str
    figure: str
    about: str
    unit: str = ""
    minimum: float | None = None
    maximum: float | None = None
    corners: list = field(default_factory=list)
    stretch: bool = False
    statistic: str | None = None
    locked: bool = True

    @property
    def bench(self):
        return self.figure.split(".")[0]


@dataclass
class Config:
    name: str
    corners: dict
    locked_corners: list
    benches: dict
    rows: list


@dataclass
class Value:
    row: str
    where: str
    value: float

    @property
    def corner(self):
        return self.where.split()[0].rstrip(",")


# Configurations

def read_toml(path):
    try:
        with open(path, "rb") as stream:
            return tomllib.load(stream)
    except OSError as error:
        raise BadRun(f"cannot read {path}: {error.strerror}") from None
    except tomllib.TOMLDecodeError as error:
        raise BadRun(f"{path}: {error}") from None


def load_config(root, name):
    """Corners, benches and rows of signoff/NAME.toml with its included limits, locked rows first."""
    path = Path(root) / "signoff" / f"{name}.toml"
    own = read_toml(path)
    includes = own.get("include", [])
    includes = [includes] if isinstance(includes, str) else includes
    if not includes:
        raise BadRun(f"{path} includes no limits file")
    parts = [(read_toml(Path(root) / include), True) for include in includes] + [(own, False)]

    corners, locked_corners, benches, rows = {}, [], {}, []
    for part, locked in parts:
        for corner in part.get("corner", []):
            if not {"name", "process", "vdd", "temp"} <= corner.keys():
                raise BadRun(f"a [[corner]] of {name} lacks its name, process, vdd or temp")
            corners[corner["name"]] = corner
            if locked:
                locked_corners.append(corner["name"])
        for bench in part.get("bench", []):
            if "name" not in bench:
                raise BadRun(f"a [[bench]] of {name} has no name")
            benches[bench["name"]] = "deck" if "deck" in bench else "command"
        for spec in part.get("spec", []):
            try:
                rows.append(Row(
                    config=name, name=spec["name"], figure=spec["figure"], about=spec.get("about", spec["name"]),
                    unit=spec.get("unit", ""), minimum=spec.get("min"), maximum=spec.get("max"),
                    corners=list(spec.get("corners", [])), stretch=bool(spec.get("stretch", False)),
                    statistic=spec.get("statistic"), locked=locked))
            except KeyError as error:
                raise BadRun(f"a [[spec]] row of {name} lacks {error}") from None
    if not rows:
        raise BadRun(f"{path} and its limits hold no [[spec]] row")
    for row in rows:
        if row.unit not in UNITS:
            raise BadRun(f"row {row.name} has the unit {row.unit!r}, which the datasheet does not know")
        unknown = [corner for corner in row.corners if corner not in corners]
        if unknown:
            raise BadRun(f"row {row.name} names corners that {name} does not define: {', '.join(unknown)}")
    return Config(name, corners, locked_corners, benches, rows)


# Run folder

def read_values(path):
    try:
        with open(path, newline="") as stream:
            records = list(csv.reader(stream))
    except OSError as error:
        raise BadRun(f"cannot read {path}: {error.strerror}") from None
    if not records or records[0] != ["row", "where", "value", "unit", "netlist"]:
        raise BadRun(f"{path} does not start with the header row,where,value,unit,netlist")
    values = []
    for number, record in enumerate(records[1:], 2):
        if len(record) != 5:
            raise BadRun(f"{path}:{number}: expected 5 fields, got {len(record)}")
        try:
            value = float(record[2])
        except ValueError:
            raise BadRun(f"{path}:{number}: {record[2]!r} is not a number") from None
        if not math.isfinite(value):
            raise BadRun(f"{path}:{number}: the value is {record[2]}")
        values.append(Value(record[0], record[1], value))
    return values


def read_report(path):
    try:
        report = json.loads(Path(path).read_text())
    except OSError as error:
        raise BadRun(f"cannot read {path}: {error.strerror}") from None
    except json.JSONDecodeError as error:
        raise BadRun(f"{path} is not JSON: {error}") from None
    for key in ("verdict", "checks", "inputs"):
        if key not in report:
            raise BadRun(f"{path} has no {key}")
    if "spec" not in report["checks"]:
        raise BadRun(f"{path} has no spec check")
    return report


STRETCH_NOTE = re.compile(r"^stretch row (\S+), (met|missed|measured|not measured)\b")


def statuses(report, rows):
    """Each row's status in words, from the spec check's items and its notes on stretch rows."""
    spec = report["checks"]["spec"]
    found = {}
    for item in spec.get("items", []):
        if item.get("name") in {row.name for row in rows}:
            if item.get("status") == "pass":
                found[item["name"]] = "met"
            elif item.get("status") == "fail":
                found[item["name"]] = "open, on the pending list" if item.get("pending") else "missed"
            else:
                raise BadRun(f"row {item['name']} has the status {item.get('status')!r} in the report")
    for note in spec.get("notes", []):
        match = STRETCH_NOTE.match(note)
        if match:
            state = match.group(2)
            found[match.group(1)] = {"measured": "reported", "not measured": "not measured"}.get(state, state) + " (stretch)"
    missing = [row.name for row in rows if row.name not in found]
    if missing:
        raise BadRun(f"the report gives no status for {', '.join(missing)}")
    return found


def parse_folder(name, corners):
    """(corner, temp, vdd, sample) of a bench run's folder name such as ff_rc_high_temp_70_vdd_1.98."""
    choices = "|".join(re.escape(corner) for corner in sorted(corners, key=len, reverse=True))
    match = re.fullmatch(rf"({choices})(?:_temp_(-?[\d.]+))?(?:_vdd_([\d.]+))?(?:_sample_(\d+))?", name)
    if not match:
        raise BadRun(f"the run folder {name} names no corner of the configuration")
    corner, temp, vdd, sample = match.groups()
    return corner, temp, vdd, int(sample) if sample else None


def where_of(corner, temp=None, vdd=None, sample=None):
    words = [corner]
    if temp is not None:
        words.append(f"temp={temp}")
    if vdd is not None:
        words.append(f"vdd={vdd}")
    if sample is not None:
        words.append(f"sample {sample}")
    return " ".join(words)


def bench_runs(spec, bench, corners):
    """Folders of one bench's runs with their parsed names, failing when there is none."""
    folder = Path(spec) / bench
    runs = sorted(path for path in folder.iterdir() if path.is_dir()) if folder.is_dir() else []
    if not runs:
        raise BadRun(f"{folder} holds no run")
    return [(path, *parse_folder(path.name, corners)) for path in runs]


def printed(text, name, path):
    """The number printed as 'name = number', exactly once."""
    found = re.findall(rf"^{re.escape(name)} = (\S+)\s*$", text, re.M)
    if len(found) != 1:
        raise BadRun(f"{path} prints {name} {len(found)} times, not once")
    try:
        return float(found[0])
    except ValueError:
        raise BadRun(f"{path}: {name} = {found[0]} is not a number") from None


def read_text(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise BadRun(f"cannot read {path}: {error.strerror}") from None


@dataclass
class Run:
    folder: Path
    configs: dict
    values: dict
    reports: dict

    def spec(self, config=FRONT_END):
        return self.folder / config / "spec"

    def row_values(self, row):
        return [value for value in self.values[row.config] if value.row == row.name]


def load_run(folder, root):
    folder, configs, values, reports = Path(folder), {}, {}, {}
    for name in CONFIGS:
        configs[name] = load_config(root, name)
        reports[name] = read_report(folder / name / "report.json")
        values[name] = read_values(folder / name / "spec" / "values.csv")
        known = {row.name for row in configs[name].rows}
        strays = sorted({value.row for value in values[name]} - known)
        if strays:
            raise BadRun(f"{folder / name} has values of rows that signoff/{name}.toml does not hold: {', '.join(strays)}")
    return Run(folder, configs, values, reports)


# Provenance

def git(root, *arguments):
    done = subprocess.run(["git", "-C", str(root), *arguments], capture_output=True)
    if done.returncode != 0:
        raise BadRun(f"git {' '.join(arguments)} in {root}: {done.stderr.decode().strip()}")
    return done.stdout


def run_commit(root, reports):
    """The commit of root, once every tracked input that the run hashed is the same there.

    Build products (build/) are not tracked and are left out. The configurations and the fit are read from the
    working tree, so they must be as committed.
    """
    commit = git(root, "rev-parse", "HEAD").decode().strip()
    for name, report in reports.items():
        for path, digest in report["inputs"].items():
            path = posixpath.normpath(path)
            if path.startswith("build/"):
                continue
            content = git(root, "show", f"{commit}:{path}")
            if hashlib.sha256(content).hexdigest() != digest:
                raise BadRun(f"the {name} run did not simulate {path} as in commit {commit[:7]}")
    changed = git(root, "status", "--porcelain", "--", "signoff", "alstherm/data").decode().strip()
    if changed:
        raise BadRun(f"signoff/ or alstherm/data/ in {root} differs from commit {commit[:7]}:\n{changed}")
    return commit


# Table

def resolution(row, values):
    """Step in which a row's figures are printed: a thousandth of the limit's span, of a one-sided limit, or of
    the largest figure where the row has no limit."""
    if row.minimum is not None and row.maximum is not None:
        scale = row.maximum - row.minimum
    elif row.minimum is not None or row.maximum is not None:
        scale = abs(row.minimum if row.minimum is not None else row.maximum)
    else:
        scale = max((abs(value) for value in values), default=0.0)
    if scale <= 0:
        return None
    return 10.0 ** math.floor(math.log10(scale / 1000))


def number(value, step=None):
    if step is None:
        text = f"{value:.4g}"
    else:
        text = f"{round(value / step) * step:.{max(0, -int(math.floor(math.log10(step) + 1e-9)))}f}"
    if text.startswith("-"):
        text = MINUS + text[1:]
    return "0" if text.strip(MINUS + "0.") == "" else text


def exact(value):
    return f"{value:.10g}".replace("-", MINUS)


def limit_text(row):
    unit = UNITS[row.unit]
    space = "" if unit in ("°", "") else " "

    def with_unit(value):
        return f"{exact(value)}{space}{unit}".rstrip()

    if row.minimum is not None and row.maximum is not None:
        text = f"{exact(row.minimum)} to {with_unit(row.maximum)}"
    elif row.maximum is not None:
        text = f"at most {with_unit(row.maximum)}"
    elif row.minimum is not None:
        text = f"at least {with_unit(row.minimum)}"
    else:
        text = "none, reported"
    if row.statistic == "3sigma":
        text += " (mean ± 3σ)"
    return text


def corner_text(values, step):
    """Least to greatest of a row's figures at one corner."""
    if not values:
        return ""
    low, high = min(values), max(values)
    if number(low, step) == number(high, step):
        return number(low, step)
    return f"{number(low, step)} to {number(high, step)}"


def runs_text(values):
    """What the run covered: samples, temperatures, supplies, statistic."""
    samples, temps, supplies, statistic = set(), set(), set(), None
    for value in values:
        rest = value.where.split(None, 1)[1] if " " in value.where else ""
        samples.update(int(n) for n in re.findall(r"\bsample (\d+)", rest))
        temps.update(float(t) for t in re.findall(r"\btemp=(-?[\d.]+)", rest))
        supplies.update(float(v) for v in re.findall(r"\bvdd=([\d.]+)", rest))
        match = re.search(r"3sigma of (\d+) samples", rest)
        if match:
            statistic = int(match.group(1))
    words = []
    if statistic:
        words.append(f"{statistic} samples")
    elif samples:
        words.append(f"{max(samples)} samples")
    else:
        words.append("no mismatch")
    if temps:
        words.append(" and ".join(number(t) for t in sorted(temps)) + " °C")
    if supplies:
        words.append(" and ".join(f"{v:g}" for v in sorted(supplies)) + " V")
    return ", ".join(words)


def bench_source(run, row):
    """Model, schematic or extracted layout, as far as the run shows it."""
    config = run.configs[row.config]
    kind = config.benches.get(row.bench)
    if kind is None:
        return "not built"
    if kind == "command":
        if row.bench not in COMMAND_SOURCES:
            raise BadRun(f"the command bench {row.bench} has no source in the datasheet script")
        return COMMAND_SOURCES[row.bench]
    folder = run.spec(row.config) / row.bench
    cells = sorted(folder.glob("*/cells.spice"))
    if not cells:
        raise BadRun(f"{folder} has no run with a cells.spice")
    extracted = set()
    for index, path in enumerate(cells):
        these = set(re.findall(r"^\* (\S+), extracted by", read_text(path), re.M))
        if index and these != extracted:
            raise BadRun(f"the runs of bench {row.bench} simulate different extracted cells")
        extracted = these
    if extracted:
        return f"transistors, {' and '.join(sorted(extracted, reverse=True))} extracted"
    return "transistors, schematic"


def row_about(row):
    text = re.sub(r"(\d) C\b", r"\1 °C", row.about)
    text = re.sub(r"(\d) us\b", r"\1 µs", text).replace("+/-", "±").replace("3 sigma", "3σ")
    return text


def table_rows(run, config_name, main_corners):
    config = run.configs[config_name]
    status = statuses(run.reports[config_name], config.rows)
    lines = []
    for row in config.rows:
        values = run.row_values(row)
        by_corner = defaultdict(list)
        for value in values:
            if value.corner not in config.corners:
                raise BadRun(f"row {row.name} has a value at {value.where!r}, which names no corner")
            by_corner[value.corner].append(value.value)
        if not values:
            cells = ["not built in this run"] + [""] * (len(main_corners) - 1)
            others, runs, source = "", "", "not built"
        else:
            step = resolution(row, [value.value for value in values])
            cells = [corner_text(by_corner.get(corner, []), step) for corner in main_corners]
            others = "; ".join(f"{corner}: {corner_text(by_corner[corner], step)}"
                               for corner in config.corners if corner not in main_corners and corner in by_corner)
            runs = runs_text(values)
            source = bench_source(run, row)
        name = row_about(row) + ("" if row.locked else " (project row)") + (f" ({CORE} run)" if config_name == CORE else "")
        lines.append([name, limit_text(row), *cells, others, runs, source, status[row.name]])
    return lines


def list_table(header, rows, widths=None):
    out = [".. list-table::", "   :header-rows: 1"]
    if widths:
        out.append("   :widths: " + " ".join(str(width) for width in widths))
    out.append("")
    for record in [header, *rows]:
        for index, cell in enumerate(record):
            mark = "   * -" if index == 0 else "     -"
            out.append(f"{mark} {cell}" if str(cell) else mark)
    return out + [""]


def corner_words(corner):
    words = [corner["process"], f"{corner['vdd']:g} V", f"{corner['temp']:g} °C"]
    if "res" in corner:
        words.append(f"{corner['res']} res and cap" if corner.get("cap") == corner["res"]
                     else f"{corner['res']} res, {corner.get('cap', 'typical')} cap")
    return ", ".join(words)


def core_lines(report):
    """DRC, LVS, area and wiring of each drawn cell from the core run's report."""
    checks = report["checks"]
    for check in ("drc", "lvs", "pex"):
        if check not in checks:
            raise BadRun(f"the {CORE} report has no {check} check")
    cells = sorted(item["name"] for item in checks["lvs"]["items"])
    if not cells:
        raise BadRun(f"the {CORE} report's LVS check lists no cell")
    lines = []
    for cell in cells:
        record = [cell]
        for check in ("drc", "lvs"):
            items = [item for item in checks[check]["items"] if item["name"] == cell]
            if len(items) != 1:
                raise BadRun(f"the {CORE} report's {check} check has no item for {cell}")
            record.append(f"{'clean' if items[0]['status'] == 'pass' else 'failed'}: {items[0]['text']}")
        for check, key, unit in (("lvs", "area_um2", "µm²"), ("pex", "wiring_fF", "fF")):
            figure = checks[check].get("figures", {}).get(f"{cell}.{key}")
            if not figure or not isinstance(figure.get("value"), (int, float)):
                raise BadRun(f"the {CORE} report has no {cell}.{key}")
            record.append(f"{figure['value']:.1f} {unit}")
        lines.append(record)
    return lines


def figures_rst(run, commit):
    dem = run.configs[FRONT_END]
    verdicts = {name: run.reports[name]["verdict"] for name in CONFIGS}
    out = [
        f".. Generated by python3 -m alstherm.datasheet (make datasheet) from a sign-off run. Do not edit.",
        "",
        f"These figures come from ``signoff run signoff/{FRONT_END}.toml`` (SIGNOFF {verdicts[FRONT_END]}) and "
        f"``signoff run signoff/{CORE}.toml`` (SIGNOFF {verdicts[CORE]}) at commit {commit[:7]}. Each corner's cell "
        "holds the least and the greatest figure of every run at that corner.",
        "",
    ]
    corners = [[name, corner_words(dem.corners[name]), "specification" if name in dem.locked_corners else "project"]
               for name in dem.corners]
    out += list_table(["Corner", "Process, supply, temperature, passives", "Defined by"], corners)

    others = [name for name in dem.corners if name not in dem.locked_corners]
    header = ["Row", "Limit", *dem.locked_corners, ", ".join(others) or "Other corners", "Runs", "Source", "Status"]
    rows = table_rows(run, FRONT_END, dem.locked_corners) + table_rows(run, CORE, dem.locked_corners)
    out += list_table(header, rows,
                      widths=[22, 10, *[8] * len(dem.locked_corners), 10, 8, 10, 8])

    out += [f"The drawn core, from the {CORE} run:", ""]
    out += list_table(["Cell", "DRC", "LVS", "Area", "Wiring capacitance"], core_lines(run.reports[CORE]))

    captions = {
        "error": "Temperature error against temperature, every mismatch sample at each corner, before and after the "
                 "25 °C trim (error bench, extracted core).",
        "ratio": "Emitter-current ratio of each mismatch sample at 25 °C, tt: one fixed phase against the average "
                 "over the six rotation phases, with the specification's band (ratio bench, extracted core).",
        "startup": "Unit current after a 10 µs supply ramp at both ends of the temperature range, every corner "
                   "(startup bench). The row reads the current at 500 µs.",
        "supply": "Mean supply current over a 96-cycle conversion at each corner, with the mismatch samples at tt "
                  "(conversion bench, extracted core).",
    }
    for key, name in PLOTS.items():
        out += [f".. figure:: {name}", "", f"   {captions[key]} Commit {commit[:7]}.", ""]
    return "\n".join(out).rstrip() + "\n"


# Worked example

def example_rst(run, root, commit):
    """A conversion of the run, read step by step with the committed fit, and its trim at 25 C."""
    folder = run.spec() / "conversion" / "tt"
    text = read_text(folder / "post.log")
    names = ("count", "cycles", "residue_v", "vbe_v", "dvbe_v", "reading_c")
    points = {name: printed(text, name, folder / "post.log") for name in names}
    fit = reading.load_fit(Path(root) / "alstherm" / "data" / "fit_typical.json")
    count, cycles = int(points["count"]), int(points["cycles"])
    mu_count = count / cycles
    mu = reading.mu_from_count(count, cycles, points["residue_v"], points["vbe_v"], points["dvbe_v"])
    x_count, x = float(reading.x_from_mu(mu_count)), float(reading.x_from_mu(mu))
    reading_count, reading_full = float(fit.reading(x_count)), float(fit.reading(x))
    if abs(reading_full - points["reading_c"]) > EXAMPLE_TOLERANCE_C:
        raise BadRun(f"the example reads {reading_full:.4f} C, and the conversion bench read {points['reading_c']:.4f} C")
    trim = fit.trim(x)
    trimmed = float(fit.reading(x, trim))
    vref = points["vbe_v"] + reading.ALPHA_CAP * points["dvbe_v"]
    slope = float(fit.reading(reading.x_from_mu(mu + 1e-4)) - fit.reading(reading.x_from_mu(mu - 1e-4))) / 2e-4
    lock = float(fit.reading(reading.x_from_mu(7 / 12)))

    steps = [
        ["Count and cycles", "n, N", f"{count} of {cycles}"],
        ["Residue", "Δvint", f"{points['residue_v'] * 1e3:.3f} mV"],
        ["Emitter voltages", "VBE, ΔVBE", f"{points['vbe_v']:.4f} V, {points['dvbe_v'] * 1e3:.3f} mV"],
        ["μ from the count alone", "n/N", f"{mu_count:.6f}"],
        ["μ with the residue", "n/N − 6·Δvint/(N·(VBE + 16·ΔVBE))",
         f"{count}/{cycles} − 6 × {points['residue_v']:.6f}/({cycles} × {vref:.4f}) = {mu:.6f}"],
        ["X from the count alone", "16·(1 − μ)/μ", f"{x_count:.4f}"],
        ["X with the residue", "16·(1 − μ)/μ", f"{x:.4f}"],
        ["Reading from the count alone", "A·α/(α + X) − B", f"{number(reading_count, 0.001)} °C"],
        ["Reading with the residue", "A·α/(α + X) − B", f"{number(reading_full, 0.001)} °C"],
        ["Trim, taken at 25 °C", "ΔX = X₂₅ − X", f"{fit.x_25:.4f} − {x:.4f} = {number(trim, 0.0001)}"],
        ["Trimmed reading of the same conversion", "A·α/(α + X + ΔX) − B", f"{number(trimmed, 0.001)} °C"],
        ["Slope of the reading here", "dT/dμ", f"{slope:.1f} °C"],
        ["One count of a 4092-cycle conversion", "(dT/dμ)/4092", f"{slope / 4092:.3f} °C"],
    ]
    constants = [["A", f"{fit.a:.3f} °C"], ["B", f"{fit.b:.3f} °C"], ["α (digital)", f"{fit.alpha:.4f}"],
                 ["X₂₅ (typical X at 25 °C)", f"{fit.x_25:.4f}"],
                 ["Reading at μ = 7/12, where barrel order locks to the bitstream", f"{number(lock, 0.1)} °C"]]
    out = [
        ".. Generated by python3 -m alstherm.datasheet (make datasheet) from a sign-off run. Do not edit.",
        "",
        "The fit committed in ``alstherm/data/fit_typical.json`` holds these constants:",
        "",
        *list_table(["Constant", "Value"], constants),
        f"The example is the {cycles}-cycle conversion of the conversion bench at tt and 25 °C in "
        f"``signoff run signoff/{FRONT_END}.toml`` at commit {commit[:7]}. VBE and ΔVBE are the bench's "
        "mean node voltages, which a product does not measure (see the text).",
        "",
        *list_table(["Step", "Formula", "Value"], steps),
    ]
    return "\n".join(out).rstrip() + "\n"


# Plots

def error_curves(run):
    """{corner: [(temps, trimmed, untrimmed)]} of every error run, checked against values.csv."""
    dem = run.configs[FRONT_END]
    by_where = defaultdict(set)
    rows = {figure: next((row.name for row in dem.rows if row.figure == figure), None)
            for figure in ("error.trimmed_error_c", "error.untrimmed_error_c")}
    if None in rows.values():
        raise BadRun("no row reads error.trimmed_error_c and error.untrimmed_error_c")
    for value in run.values[FRONT_END]:
        for figure, name in rows.items():
            if value.row == name:
                by_where[(figure, value.where)].add(value.value)

    curves = defaultdict(list)
    for folder, corner, temp, vdd, sample in bench_runs(run.spec(), "error", dem.corners):
        text = read_text(folder / "post.log")
        blocks = re.split(r"^\* (-?[\d.]+) C\s*$", text, flags=re.M)[1:]
        if not blocks:
            raise BadRun(f"{folder / 'post.log'} holds no temperature")
        temps, trimmed, untrimmed = [], [], []
        for temperature, block in zip(blocks[0::2], blocks[1::2]):
            temps.append(float(temperature))
            trimmed.append(printed(block, "trimmed_error_c", folder / "post.log"))
            untrimmed.append(printed(block, "untrimmed_error_c", folder / "post.log"))
        where = where_of(corner, temp, vdd, sample)
        for figure, series in (("error.trimmed_error_c", trimmed), ("error.untrimmed_error_c", untrimmed)):
            if set(series) != by_where.get((figure, where), set()):
                raise BadRun(f"{folder / 'post.log'} and values.csv differ in {figure} at {where}")
        curves[corner].append((np.array(temps), np.array(trimmed), np.array(untrimmed)))
    return curves


def ratio_samples(run):
    """(dem, static) ratios of every ratio run, and the values.csv band of each row."""
    dem = run.configs[FRONT_END]
    runs = bench_runs(run.spec(), "ratio", dem.corners)
    rotated = np.array([printed(read_text(path / "run.log"), "ratio_dem", path / "run.log") for path, *_ in runs])
    static = np.array([printed(read_text(path / "run.log"), "ratio_static", path / "run.log") for path, *_ in runs])
    bands = {}
    for figure in ("ratio.ratio_dem", "ratio.ratio_static"):
        row = next((row for row in dem.rows if row.figure == figure), None)
        if row is None:
            raise BadRun(f"no row reads {figure}")
        values = run.row_values(row)
        match = re.search(r"3sigma of (\d+) samples", values[0].where) if values else None
        if len(values) != 2 or not match:
            raise BadRun(f"row {row.name} has no mean ± 3 sigma pair in values.csv")
        if int(match.group(1)) != len(runs):
            raise BadRun(f"row {row.name} counts {match.group(1)} samples, and the run holds {len(runs)}")
        bands[figure] = sorted(value.value for value in values)
    return rotated, static, bands


def startup_curves(run):
    """[(corner, temp, vdd, time, current, reference)] of every startup run."""
    dem = run.configs[FRONT_END]
    curves = []
    for folder, corner, temp, vdd, sample in bench_runs(run.spec(), "startup", dem.corners):
        path = folder / "startup_current.txt"
        try:
            table = np.loadtxt(path, skiprows=1, ndmin=2)
        except (OSError, ValueError) as error:
            raise BadRun(f"cannot read {path}: {error}") from None
        if table.shape[1] != 2 or len(table) < 10 or not np.all(np.isfinite(table)):
            raise BadRun(f"{path} is not a table of time and unit current")
        points = {}
        for line in read_text(folder / "startup_points.txt").splitlines():
            words = line.split()
            if len(words) == 2:
                points[words[0]] = words[1]
        try:
            reference = float(points["i_ref"])
        except (KeyError, ValueError):
            raise BadRun(f"{folder / 'startup_points.txt'} has no i_ref") from None
        if temp is None or vdd is None:
            raise BadRun(f"the startup run {folder.name} names no temperature and supply")
        curves.append((corner, float(temp), float(vdd), table[:, 0], table[:, 1], reference))
    return curves


def supply_currents(run):
    """{corner: [idd of the nominal run, idd of each sample]} of every conversion run, checked against values.csv."""
    dem = run.configs[FRONT_END]
    judged = {}
    for row in dem.rows:
        if row.figure == "conversion.idd_ua":
            judged |= {value.where: value.value for value in run.row_values(row)}
    currents = defaultdict(lambda: {"nominal": None, "samples": []})
    for folder, corner, temp, vdd, sample in bench_runs(run.spec(), "conversion", dem.corners):
        idd = printed(read_text(folder / "post.log"), "idd_ua", folder / "post.log")
        where = where_of(corner, temp, vdd, sample)
        if where in judged and not math.isclose(judged[where], idd, rel_tol=1e-5):
            raise BadRun(f"{folder / 'post.log'} prints idd_ua = {idd}, and values.csv holds {judged[where]} at {where}")
        if sample is None:
            currents[corner]["nominal"] = idd
        else:
            currents[corner]["samples"].append(idd)
    return {corner: currents[corner] for corner in dem.corners if corner in currents}


def pyplot():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    plt.rcParams.update({"font.size": 8, "axes.grid": True, "grid.alpha": 0.3, "savefig.dpi": 100,
                         "legend.fontsize": 7})
    return plt


def corner_colors(config):
    return {corner: f"C{index}" for index, corner in enumerate(config.corners)}


def png(plt, figure):
    """PNG in a palette of 64 colours, which keeps each plot to a few tens of kB."""
    from PIL import Image, PngImagePlugin

    figure.tight_layout()
    buffer = io.BytesIO()
    figure.savefig(buffer, format="png")
    plt.close(figure)
    buffer.seek(0)
    image = Image.open(buffer).convert("RGB").quantize(colors=64, method=Image.Quantize.MEDIANCUT)
    info = PngImagePlugin.PngInfo()
    info.add_text("Software", "python3 -m alstherm.datasheet (make datasheet), from a sign-off run")
    output = io.BytesIO()
    image.save(output, format="png", optimize=True, pnginfo=info)
    return output.getvalue()


def limit_lines(axis, row, style="--"):
    for bound in (row.minimum, row.maximum):
        if bound is not None:
            axis.axhline(bound, color="k", lw=0.8, ls=style)


def plot_error(run):
    plt, dem = pyplot(), run.configs[FRONT_END]
    curves, colors = error_curves(run), corner_colors(dem)
    row = next(row for row in dem.rows if row.figure == "error.trimmed_error_c" and not row.stretch)
    stretch = next((row for row in dem.rows if row.figure == "error.trimmed_error_c" and row.stretch), None)
    figure, axes = plt.subplots(1, 2, figsize=(7.5, 2.8), sharey=True)
    for corner in dem.corners:
        for index, (temps, trimmed, untrimmed) in enumerate(curves.get(corner, [])):
            label = f"{corner}, {len(curves[corner])} samples" if index == 0 else None
            axes[0].plot(temps, untrimmed, color=colors[corner], lw=0.5, label=label)
            axes[1].plot(temps, trimmed, color=colors[corner], lw=0.5, label=label)
    for axis, title in zip(axes, ("Before the trim", "After the 25 °C trim")):
        axis.set_title(title)
        axis.set_xlabel("Temperature (°C)")
        limit_lines(axis, row)
    if stretch:
        limit_lines(axes[1], stretch, ":")
    axes[0].set_ylabel("Error (°C)")
    axes[1].legend(loc="lower left")
    return png(plt, figure)


def plot_ratio(run):
    plt, dem = pyplot(), run.configs[FRONT_END]
    rotated, static, bands = ratio_samples(run)
    row = next(row for row in dem.rows if row.figure == "ratio.ratio_dem")
    figure, axes = plt.subplots(1, 2, figsize=(7.5, 2.6))
    samples = np.arange(1, len(rotated) + 1)
    panels = ((axes[0], static, "ratio.ratio_static", "One fixed phase"),
              (axes[1], rotated, "ratio.ratio_dem", "Average over the six phases"))
    for axis, series, name, title in panels:
        axis.plot(samples, series, "o", ms=3, color="C0", label="sample")
        for index, bound in enumerate(bands[name]):
            axis.axhline(bound, color="C0", lw=0.8, ls=":", label="mean ± 3σ" if index == 0 else None)
        limit_lines(axis, row)
        axis.set_title(title)
        axis.set_xlabel("Mismatch sample")
        axis.ticklabel_format(axis="y", useOffset=False)
    axes[0].set_ylabel("I(e5)/I(e1)")
    axes[1].legend(loc="lower right")
    return png(plt, figure)


def plot_startup(run):
    plt, dem = pyplot(), run.configs[FRONT_END]
    starts, colors = startup_curves(run), corner_colors(dem)
    temps = sorted({start[1] for start in starts})
    # the point at time zero, where uic leaves a spike in the ammeters, is kept out of the scale
    top = 1.1e9 * max(float(np.max(start[4][1:])) for start in starts)
    figure, axes = plt.subplots(1, len(temps), figsize=(7.5, 2.6), sharey=True, squeeze=False)
    lowest = min(start[2] for start in starts)
    for corner, temp, vdd, time, current, reference in starts:
        axes[0][temps.index(temp)].plot(time * 1e6, current * 1e9, color=colors[corner], lw=0.9,
                                         ls="-" if vdd == lowest else "--", label=f"{corner}, {vdd:g} V")
    for axis, temp in zip(axes[0], temps):
        axis.axvline(500, color="k", lw=0.8, ls="--")
        axis.set_title(f"{temp:g} °C")
        axis.set_xlabel("Time from the start of the ramp (µs)")
        axis.set_ylim(0, top)
        axis.legend(loc="lower right", fontsize=6)
    axes[0][0].set_ylabel("Unit current (nA)")
    return png(plt, figure)


def plot_supply(run):
    plt, dem = pyplot(), run.configs[FRONT_END]
    currents, colors = supply_currents(run), corner_colors(dem)
    limits = [row.maximum for row in dem.rows if row.figure == "conversion.idd_ua" and row.maximum is not None]
    figure, axis = plt.subplots(figsize=(5.0, 2.6))
    names = list(currents)
    for index, corner in enumerate(names):
        nominal, samples = currents[corner]["nominal"], currents[corner]["samples"]
        if nominal is not None:
            axis.bar(index, nominal, color=colors[corner], width=0.6)
            axis.annotate(f"{nominal:.2f}", (index, nominal / 2), ha="center", va="center", fontsize=7, color="w")
        if samples:
            axis.plot([index] * len(samples), samples, "k.", ms=4)
    if limits:
        axis.axhline(max(limits), color="k", lw=0.8, ls="--")
    highest = max([*limits, *(value for entry in currents.values() for value in
                             [entry["nominal"] or 0, *entry["samples"]])])
    axis.set_ylim(0, 1.15 * highest)
    axis.set_xticks(range(len(names)), names)
    axis.set_ylabel("Supply current (µA)")
    return png(plt, figure)


PLOTTERS = {"error": plot_error, "ratio": plot_ratio, "startup": plot_startup, "supply": plot_supply}


def plot_all(run):
    return {PLOTS[key]: plot(run) for key, plot in PLOTTERS.items()}


# Entry

def build(run_folder, root, out, commit):
    """Every output in memory first, so a run that fails anywhere leaves the old ones in place."""
    run = load_run(run_folder, root)
    outputs = {TABLE_FILE: figures_rst(run, commit).encode(), EXAMPLE_FILE: example_rst(run, root, commit).encode()}
    outputs |= plot_all(run)
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    for name, data in outputs.items():
        (out / name).write_bytes(data)
    return [out / name for name in outputs]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", nargs="?", default="build/signoff", help="folder of the sign-off run (build/signoff)")
    parser.add_argument("--out", default="doc", help="where the table and plots go (doc)")
    parser.add_argument("--root", help="the project tree that made the run (two levels above the run folder)")
    arguments = parser.parse_args(argv)
    folder = Path(arguments.run).resolve()
    root = Path(arguments.root).resolve() if arguments.root else folder.parent.parent
    try:
        reports = {name: read_report(folder / name / "report.json") for name in CONFIGS}
        commit = run_commit(root, reports)
        for path in build(folder, root, arguments.out, commit):
            print(f"wrote {path}")
    except BadRun as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
