"""Waveform files written by ngspice's wrdata."""

from pathlib import Path

import numpy as np


class WaveError(RuntimeError):
    """A waveform file is missing, empty or garbled."""


class Waves:
    """Vectors of one wrdata file, keyed by lower-case name, sharing one time axis."""

    def __init__(self, names, data):
        self.names = [name.lower() for name in names]
        self.data = data
        self.time = data[:, 0]

    def __contains__(self, name):
        return name.lower() in self.names

    def __getitem__(self, name):
        key = name.lower()
        if key not in self.names:
            raise WaveError(f"no vector {name} in the waveform file")
        return self.data[:, self.names.index(key)]

    def at(self, name, when):
        """Linear interpolation of a vector at the times in when."""
        return np.interp(when, self.time, self[name])


def read(path):
    """Read a file written with wr_singlescale and wr_vecnames set."""
    path = Path(path)
    if not path.is_file():
        raise WaveError(f"{path} is missing")
    lines = path.read_text().splitlines()
    if len(lines) < 3:
        raise WaveError(f"{path} holds no data")

    # header names the scale first
    names = lines[0].split()
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise WaveError(f"{path}:{number}: {len(fields)} fields, {len(names)} expected")
        try:
            rows.append([float(field) for field in fields])
        except ValueError as error:
            raise WaveError(f"{path}:{number}: {error}") from None
    data = np.array(rows)
    if not np.all(np.diff(data[:, 0]) >= 0):
        raise WaveError(f"{path}: time is not monotonic")
    return Waves(["time"] + names[1:], data)
