"""Read a table written by ngspice's wrdata (with wr_vecnames and wr_singlescale) and find its edges."""

from pathlib import Path

import numpy as np


class Waveforms:
    def __init__(self, path, needed=()):
        path = Path(path)
        if not path.exists():
            raise FileNotFoundError(f"{path} is missing: the deck did not write it")
        with open(path) as stream:
            header = stream.readline().split()
            try:
                data = np.loadtxt(stream, ndmin=2)
            except ValueError as error:
                raise ValueError(f"{path}: {error}") from None
        if not header or header[0].lower() not in ("time", "v-sweep"):
            raise ValueError(f"{path} has no header of vector names (set wr_vecnames)")
        if data.size == 0 or data.shape[1] != len(header):
            raise ValueError(f"{path}: {data.shape[1] if data.size else 0} columns under a header of {len(header)} names")
        self.path = path
        self.time = data[:, 0]
        if np.any(np.diff(self.time) < 0):
            raise ValueError(f"{path}: time runs backwards")
        self.columns = {name.lower(): data[:, index] for index, name in enumerate(header)}
        if missing := [name for name in needed if name.lower() not in self.columns]:
            raise ValueError(f"{path} lacks the vectors {', '.join(missing)}")

    def __getitem__(self, name):
        return self.columns[name.lower()]

    def at(self, name, times):
        return np.interp(times, self.time, self[name])

    def edges(self, name, threshold, rising=True):
        """Times at which the vector crosses the threshold, upwards or downwards, by linear interpolation."""
        values = self[name] - threshold
        above = values > 0
        index = np.nonzero(above[1:] != above[:-1])[0]
        index = index[above[index + 1] == rising]
        left, right = values[index], values[index + 1]
        return self.time[index] + (self.time[index + 1] - self.time[index]) * (-left) / (right - left)

    def mean(self, name, start, stop):
        """Time average over a window, by the trapezoid rule on the stored points."""
        if stop <= start:
            raise ValueError(f"empty window {start} to {stop}")
        grid = np.union1d(self.time[(self.time > start) & (self.time < stop)], [start, stop])
        values = self.at(name, grid)
        return float(np.sum((values[1:] + values[:-1]) / 2 * np.diff(grid)) / (stop - start))


def after(times, moment):
    later = times[times > moment]
    if not len(later):
        raise ValueError(f"no edge after {moment * 1e6:.3f} us")
    return float(later[0])


def before(times, moment):
    earlier = times[times < moment]
    if not len(earlier):
        raise ValueError(f"no edge before {moment * 1e6:.3f} us")
    return float(earlier[-1])
