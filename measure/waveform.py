"""Waveforms written by ngspice's wrdata."""

import numpy as np


class WaveformError(ValueError):
    """A waveform file that cannot be used."""


class Waveforms:
    """Named columns on one time axis, as `wrdata` with wr_singlescale and wr_vecnames writes them."""

    def __init__(self, time, signals):
        self.time = time
        self.signals = signals

    def __getitem__(self, name):
        try:
            return self.signals[name.lower()]
        except KeyError:
            raise WaveformError(f"no signal {name} in the waveforms") from None

    def __contains__(self, name):
        return name.lower() in self.signals

    def at(self, name, time):
        """Value of a signal at a time, linearly interpolated."""
        if not self.time[0] <= time <= self.time[-1]:
            raise WaveformError(f"{time:g} s lies outside the simulated span")
        return float(np.interp(time, self.time, self[name]))

    def crossings(self, name, level, edge="either"):
        """Times at which a signal crosses a level, rising, falling or either."""
        values = self[name] - level
        above = values > 0
        index = np.nonzero(above[1:] != above[:-1])[0]
        times = []
        for i in index:
            rising = bool(above[i + 1])
            if edge == "rise" and not rising or edge == "fall" and rising:
                continue
            t0, t1 = self.time[i], self.time[i + 1]
            v0, v1 = values[i], values[i + 1]
            times.append(t0 + (t1 - t0) * (-v0) / (v1 - v0))
        return np.array(times)


def read(path):
    """Read one wrdata file: a header line of names, then rows of numbers."""
    try:
        with open(path) as handle:
            header = handle.readline().split()
            rows = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise WaveformError(f"cannot read {path}: {error.strerror}") from None
    if len(header) < 2 or header[0].lower() != "time":
        raise WaveformError(f"{path} has no wrdata header with a time column")
    try:
        data = np.array(rows, dtype=float)
    except ValueError:
        raise WaveformError(f"{path} holds a line that is not numbers") from None
    if data.ndim != 2 or data.shape[0] < 2 or data.shape[1] != len(header):
        raise WaveformError(f"{path} has {len(header)} names but rows of another width")
    if np.any(np.diff(data[:, 0]) < 0):
        raise WaveformError(f"{path} has a time axis that goes back")
    names = [name.lower() for name in header[1:]]
    if len(set(names)) != len(names):
        raise WaveformError(f"{path} names a signal twice")
    return Waveforms(data[:, 0], {name: data[:, i + 1] for i, name in enumerate(names)})
