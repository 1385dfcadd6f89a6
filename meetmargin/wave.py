"""Waveform files written by ngspice (wrdata text and binary raw)."""

import os
import sys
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


def read_raw(path):
    """Read a real-valued binary raw file written by ngspice's write command."""
    path = Path(path)
    if not path.is_file():
        raise WaveError(f"{path} is missing")
    blob = path.read_bytes()
    marker = b"Binary:\n"
    start = blob.find(marker)
    if start < 0:
        raise WaveError(f"{path} is not a binary raw file")

    # header
    header = blob[:start].decode("ascii", "replace").splitlines()
    fields = {}
    names = []
    in_variables = False
    for line in header:
        if in_variables:
            parts = line.split()
            if len(parts) < 3:
                raise WaveError(f"{path}: garbled variable line {line!r}")
            names.append(parts[1])
            continue
        key, _, value = line.partition(":")
        fields[key.strip()] = value.strip()
        if key.strip() == "Variables":
            in_variables = True
    if "complex" in fields.get("Flags", ""):
        raise WaveError(f"{path} holds complex data")
    try:
        count = int(fields["No. Variables"])
        points = int(fields["No. Points"])
    except (KeyError, ValueError):
        raise WaveError(f"{path}: header lacks the variable or point count") from None
    if count != len(names) or count < 2:
        raise WaveError(f"{path}: {len(names)} variables listed, {count} declared")

    # data, one row a point
    body = blob[start + len(marker):]
    if len(body) < points * count * 8:
        raise WaveError(f"{path}: {len(body)} bytes of data, {points * count * 8} expected")
    data = np.frombuffer(body[:points * count * 8], dtype="<f8").reshape(points, count)
    if points < 2:
        raise WaveError(f"{path} holds no data")
    if not np.all(np.isfinite(data)):
        raise WaveError(f"{path}: non-finite samples")
    if not np.all(np.diff(data[:, 0]) >= 0):
        raise WaveError(f"{path}: time is not monotonic")
    return Waves(["time"] + names[1:], data.copy())


def post(name, argv, reader, figures, errors):
    """Command line of a bench's post script: read one record, print its figures as name = value."""
    if len(argv) != 1:
        print(f"usage: python3 -m meetmargin.{name} WAVEFILE", file=sys.stderr)
        return 2
    path = Path(argv[0])
    if not path.is_absolute() and "SIGNOFF_DIR" in os.environ:
        path = Path(os.environ["SIGNOFF_DIR"]) / path

    # read and measure
    print(f"{name}: reading {path}", file=sys.stderr)
    try:
        waves = reader(path)
        print(f"{name}: {len(waves.time)} samples, measuring", file=sys.stderr)
        results = figures(waves)
    except (WaveError, *errors) as error:
        print(f"{name}: error: {error}", file=sys.stderr)
        return 1
    for key, value in results.items():
        print(f"{key} = {value:.6g}")
    return 0
