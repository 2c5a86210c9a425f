"""Decks of the command benches, built on the corner's header and the cells' netlist from signoff."""

import os
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]

# lines of an ngspice log that void a run
FAILURE = re.compile(r"^\s*(Error|ERROR|Fatal|FATAL)\b(?!\s*=)|^\s*error:|simulation\(s\) aborted|Timestep too small|"
                     r"no such command|Unable to open input file|^Undefined parameter", re.MULTILINE)


def signoff_environment():
    """The run folder, header and netlist that signoff hands a command bench, failing when one is missing."""
    values = {}
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_TEMP", "SIGNOFF_VDD"):
        if not os.environ.get(name):
            raise RuntimeError(f"{name} is not set: run this through a signoff command bench")
        values[name] = os.environ[name]
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not Path(values[name]).is_file():
            raise RuntimeError(f"{name} names {values[name]}, which does not exist")
    return values


def subcircuits(path):
    """Names of the subcircuits defined in a netlist file."""
    return {line.split()[1].lower() for line in Path(path).read_text().splitlines()
            if line.lower().startswith(".subckt") and len(line.split()) > 1}


def expand(path, given):
    """A deck file with its includes written out, leaving out the files whose cells signoff already gives
    and the kit's .lib lines, which the header replaces. $ROOT becomes the project's folder."""
    path = Path(path)
    lines = []
    for line in path.read_text().splitlines():
        words = line.split()
        if words and words[0].lower() == ".lib":
            continue
        if words and words[0].lower() == ".include":
            included = (path.parent / words[1].strip("'\"")).resolve()
            defined = subcircuits(included)
            if defined and defined <= given:
                continue
            lines.extend(expand(included, given))
            continue
        lines.append(line.replace("$ROOT", str(ROOT)))
    return lines


def compose(bench, header, netlist, title):
    """A bench deck of the project on signoff's header and netlist, as one self-contained text."""
    body = expand(bench, subcircuits(netlist))
    return "\n".join([title, f".include {header}", f".include {netlist}", *body[1:]]) + "\n"


def run_ngspice(deck, folder):
    """Run a deck in batch mode in its folder. The log is returned, and any error in it raises."""
    folder = Path(folder)
    log = folder / (Path(deck).stem + ".log")
    result = subprocess.run(["ngspice", "-b", str(deck), "-o", str(log)], cwd=folder, capture_output=True, text=True)
    text = log.read_text() if log.exists() else ""
    failure = FAILURE.search(text)
    if result.returncode != 0 or failure:
        where = failure.group(0).strip() if failure else f"exit code {result.returncode}"
        raise RuntimeError(f"ngspice failed on {deck} ({where}), see {log}")
    return text
