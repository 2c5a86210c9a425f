"""Decks of the command benches, built on the corner's header and the cells' netlist from signoff."""

from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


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
