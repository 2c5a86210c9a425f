"""From count and residue, or from VBE and dVBE, to a temperature reading."""

import dataclasses
import json
from pathlib import Path

import numpy as np

# capacitor ratios of sc_integrator, in units of Cu
ALPHA_CAP = 16.0
CINT_OVER_CU = 6.0

FIT_FILE = Path(__file__).parent / "data" / "fit_typical.json"


@dataclasses.dataclass(frozen=True)
class Fit:
    """D = A*alpha/(alpha + X + dX) - B, fitted once at typical. x_25 is typical X at 25 C, the trim's target."""

    a: float
    b: float
    alpha: float
    x_25: float

    def reading(self, x, trim=0.0):
        return self.a * self.alpha / (self.alpha + np.asarray(x) + trim) - self.b

    def trim(self, x_at_25):
        """The PTAT trim dX that brings this part's X at 25 C onto the typical one."""
        return self.x_25 - x_at_25


def mu_from_nodes(vbe, dvbe, alpha=ALPHA_CAP):
    return alpha * dvbe / (vbe + alpha * dvbe)


def mu_from_count(count, cycles, residue, vbe, dvbe, alpha=ALPHA_CAP, cint_over_cu=CINT_OVER_CU):
    """Charge balance over a conversion: count VBE transfers among cycles, residue = vint_end - vint_start."""
    if cycles <= 0:
        raise ValueError("a conversion needs at least one cycle")
    return count / cycles - cint_over_cu * residue / (cycles * (vbe + alpha * dvbe))


def x_from_mu(mu, alpha=ALPHA_CAP):
    mu = np.asarray(mu, dtype=float)
    if np.any((mu <= 0) | (mu >= 1)):
        raise ValueError(f"mu must lie between 0 and 1, not {mu}")
    return alpha * (1 - mu) / mu


def fit(temperatures, vbe, dvbe):
    """Least-squares A, B and alpha for T = A*alpha/(alpha + X) - B, with X = VBE/dVBE."""
    temperatures, x = np.asarray(temperatures, float), np.asarray(vbe, float) / np.asarray(dvbe, float)
    if len(temperatures) < 3:
        raise ValueError("the fit needs at least three temperatures")

    def solve(alpha):
        basis = np.column_stack([alpha / (alpha + x), -np.ones_like(x)])
        (a, b), *_ = np.linalg.lstsq(basis, temperatures, rcond=None)
        return a, b, float(np.sum((basis @ [a, b] - temperatures) ** 2))

    # coarse grid, then golden-section refinement of alpha
    grid = np.linspace(4, 40, 361)
    best = grid[int(np.argmin([solve(alpha)[2] for alpha in grid]))]
    low, high = best - 0.1, best + 0.1
    ratio = (np.sqrt(5) - 1) / 2
    for _ in range(80):
        left, right = high - ratio * (high - low), low + ratio * (high - low)
        if solve(left)[2] < solve(right)[2]:
            high = right
        else:
            low = left
    alpha = (low + high) / 2
    a, b, _ = solve(alpha)
    x_25 = float(np.interp(25.0, temperatures, x)) if 25.0 not in temperatures else float(x[list(temperatures).index(25.0)])
    return Fit(float(a), float(b), float(alpha), x_25)


def load_fit(path=None):
    path = Path(path or FIT_FILE)
    if not path.exists():
        raise FileNotFoundError(f"{path} is missing: run make fit")
    data = json.loads(path.read_text())
    try:
        return Fit(*(float(data[key]) for key in ("a", "b", "alpha", "x_25")))
    except (KeyError, TypeError, ValueError) as error:
        raise ValueError(f"{path} is not a fit of A, B, alpha and x_25: {error}") from None


def save_fit(result, source, path=None):
    data = {"generated_by": f"python3 -m alstherm.fit {source}. Do not edit.", **dataclasses.asdict(result)}
    Path(path or FIT_FILE).write_text(json.dumps(data, indent=2) + "\n")
