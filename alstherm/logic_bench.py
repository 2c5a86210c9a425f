"""Logic bench: the controller and the real-number model of the macro in Icarus, in both rotation orders."""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
TOP = "logic_tb"
SOURCES = [ROOT / "benches" / "logic_tb.sv", ROOT / "rtl" / "alstherm_ctrl.sv", ROOT / "model" / "alstherm_afe_model.sv"]
# the default shuffled order, and barrel order through the controller's parameter
VARIANTS = {"shuffled": [], "barrel": ["-P", f"{TOP}.BARREL_ORDER=1"]}
SEED = 1
FIGURES = ("checks", "unknown_outputs", "failures")


class BenchError(Exception):
    pass


def compile_bench(image, parameters, sources=None):
    sources = SOURCES if sources is None else sources
    for source in sources:
        if not Path(source).is_file():
            raise BenchError(f"{source} is missing")
    done = subprocess.run(["iverilog", "-g2012", "-Wall", "-s", TOP, *parameters, "-o", str(image),
                           *map(str, sources)], capture_output=True, text=True)
    if done.returncode != 0:
        raise BenchError(f"iverilog stopped with exit status {done.returncode}:\n{done.stdout}{done.stderr}")


def simulate(image, log):
    done = subprocess.run(["vvp", "-n", str(image), f"+afe_seed={SEED}"], capture_output=True, text=True)
    Path(log).write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise BenchError(f"vvp stopped with exit status {done.returncode}, see {log}")
    return done.stdout


def parse(output):
    """checks, unknown outputs and failures from the bench's last lines, which must agree with its FAIL lines."""
    found = {}
    for line in output.splitlines():
        name, equals, value = line.partition(" = ")
        if name not in FIGURES:
            continue
        if name in found:
            raise BenchError(f"{name} is printed twice")
        if not re.fullmatch(r"\d+", value.strip()):
            raise BenchError(f"{name} is {value.strip()!r}, not a count")
        found[name] = int(value)
    missing = [name for name in FIGURES if name not in found]
    if missing:
        raise BenchError(f"the bench printed no {', '.join(missing)}, so it did not finish")
    if found["checks"] == 0:
        raise BenchError("the bench made no checks")
    fail_lines = sum(line.startswith("FAIL") for line in output.splitlines())
    if fail_lines != found["failures"]:
        raise BenchError(f"the bench printed {fail_lines} FAIL lines and failures = {found['failures']}")
    if found["unknown_outputs"] > found["failures"]:
        raise BenchError("the bench counts more unknown outputs than failures")
    return found


def run(folder):
    folder.mkdir(parents=True, exist_ok=True)
    totals = dict.fromkeys(FIGURES, 0)
    for variant, parameters in VARIANTS.items():
        image = folder / f"logic_{variant}.vvp"
        compile_bench(image, parameters)
        figures = parse(simulate(image, folder / f"logic_{variant}.log"))
        for name in FIGURES:
            totals[name] += figures[name]
    return totals


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", type=Path, default=None, help="run folder (default: $SIGNOFF_DIR, else build/logic)")
    arguments = parser.parse_args(argv)
    folder = arguments.out or Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic"))
    try:
        totals = run(folder)
    except (BenchError, OSError) as error:
        print(f"logic_bench: {error}", file=sys.stderr)
        return 1
    for name in FIGURES:
        print(f"{name} = {totals[name]}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
