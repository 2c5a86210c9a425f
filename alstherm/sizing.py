"""Turn a device's target gm/ID and drain current into W (and VGS) from the committed gm/ID tables."""

import argparse
import csv
import sys
from pathlib import Path

import numpy as np

DATA = Path(__file__).parent / "data"


def table(device):
    path = DATA / f"gmid_{device}.csv"
    if not path.exists():
        raise FileNotFoundError(f"{path} is missing: run python3 -m alstherm.gmid")
    with open(path) as stream:
        rows = list(csv.DictReader(line for line in stream if not line.startswith("#")))
    if not rows:
        raise ValueError(f"{path} holds no rows")
    return {key: np.array([float(row[key]) for row in rows]) for key in rows[0]}


def size(device, gm_id, current, length):
    """W in um, |VGS| and gm/gds for a device of length L (um, a table length) at gm/ID (S/A) and current (A)."""
    data = table(device)
    lengths = np.unique(data["l_um"])
    if not np.any(np.isclose(lengths, length)):
        raise ValueError(f"L = {length} um is not in the table; use one of {', '.join(f'{value:g}' for value in lengths)}")
    pick = np.isclose(data["l_um"], length)
    # gm/ID falls with VGS above weak inversion; interpolate on that branch only
    vgs, density, ratio, gain = (data[key][pick] for key in ("vgs_v", "id_per_w_a_um", "gm_id", "gm_gds"))
    top = int(np.argmax(ratio))
    vgs, density, ratio, gain = vgs[top:], density[top:], ratio[top:], gain[top:]
    if not ratio.min() <= gm_id <= ratio.max():
        raise ValueError(f"gm/ID = {gm_id} is outside {ratio.min():.3g} to {ratio.max():.3g} for {device} at L = {length} um")
    order = np.argsort(ratio)
    point = {name: float(np.interp(gm_id, ratio[order], values[order])) for name, values in
             (("density", density), ("vgs", vgs), ("gain", gain))}
    return current / point["density"], point["vgs"], point["gain"]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("device", choices=["nfet_01v8", "pfet_01v8"])
    parser.add_argument("gm_id", type=float, help="target gm/ID in S/A")
    parser.add_argument("current", type=float, help="drain current in A")
    parser.add_argument("length", type=float, help="channel length in um, one of the table's")
    arguments = parser.parse_args(argv)
    width, vgs, gain = size(arguments.device, arguments.gm_id, arguments.current, arguments.length)
    print(f"w = {width:.4g} um  l = {arguments.length:g} um  |vgs| = {vgs:.3f} V  gm/gds = {gain:.3g}")


if __name__ == "__main__":
    sys.exit(main())
