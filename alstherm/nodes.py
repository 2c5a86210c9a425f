"""Read the error bench's tables of emitter voltages and PNP current gains."""

from pathlib import Path

import numpy as np

PHASES = 6


def read_error_nodes(path):
    """{temperature: (VBE, dVBE)} averaged over the six rotation phases, from rows 'temp phase e1 e5'."""
    path = Path(path)
    if not path.exists():
        raise FileNotFoundError(f"{path} is missing: the error deck did not write it")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        words = line.split()
        try:
            temp, phase, e1, e5 = (float(word) for word in words)
        except ValueError:
            raise ValueError(f"{path}:{number}: expected 'temp phase e1 e5', got {line!r}") from None
        if not (0 <= phase < PHASES and phase == int(phase)):
            raise ValueError(f"{path}:{number}: phase {phase:g} is not 0 to 5")
        if not (0.2 < e1 < 1.2 and 0.2 < e5 < 1.2):
            raise ValueError(f"{path}:{number}: emitter voltages {e1:g} V and {e5:g} V are not those of a working core")
        rows.append((temp, int(phase), e1, e5))
    if not rows:
        raise ValueError(f"{path} holds no rows")
    result = {}
    for temp in sorted({row[0] for row in rows}):
        at = [row for row in rows if row[0] == temp]
        if sorted(row[1] for row in at) != list(range(PHASES)):
            raise ValueError(f"{path}: {temp:g} C does not have each of the six phases once")
        e1 = np.mean([row[2] for row in at])
        e5 = np.mean([row[3] for row in at])
        result[temp] = (e5, e5 - e1)
    return result


def read_error_beta(path):
    """{temperature: (beta of core Q5, beta of Q_b5)} from rows 'temp beta_core beta_bias'."""
    path = Path(path)
    if not path.exists():
        raise FileNotFoundError(f"{path} is missing: the error deck did not write it")
    result = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        try:
            temp, core, bias = (float(word) for word in line.split())
        except ValueError:
            raise ValueError(f"{path}:{number}: expected 'temp beta_core beta_bias', got {line!r}") from None
        # pnp_05v5 has a beta near 10 to 20; far outside that the device is not in forward active
        if not (1 < core < 100 and 1 < bias < 100):
            raise ValueError(f"{path}:{number}: beta {core:g} and {bias:g} are not those of a forward-biased PNP")
        if temp in result:
            raise ValueError(f"{path}:{number}: {temp:g} C appears twice")
        result[temp] = (core, bias)
    if not result:
        raise ValueError(f"{path} holds no rows")
    return result
