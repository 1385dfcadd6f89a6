"""Reference DAC taps"""

import math
import os
import sys
from pathlib import Path

import numpy as np

CODES = 16
COLUMNS = ("half", "code", "vref", "current")


class TapsError(RuntimeError):
    """The table does not hold what the figures need."""


def read(path):
    """Levels and string currents by half and code, from the DC deck's table."""
    path = Path(path)
    if not path.is_file():
        raise TapsError(f"{path} is missing")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if not lines or tuple(lines[0]) != COLUMNS:
        raise TapsError(f"{path}: header is not {' '.join(COLUMNS)}")

    levels = {}
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(COLUMNS):
            raise TapsError(f"{path}:{number}: {len(fields)} fields, {len(COLUMNS)} expected")
        try:
            half, code, vref, current = (float(field) for field in fields)
        except ValueError as error:
            raise TapsError(f"{path}:{number}: {error}") from None
        if not all(math.isfinite(value) for value in (vref, current)):
            raise TapsError(f"{path}:{number}: a value is not finite")
        levels[(int(half), int(code))] = (vref, current)
    return levels


def transfer(levels, half):
    """VREF of every code with the given half."""
    missing = [code for code in range(CODES) if (half, code) not in levels]
    if missing:
        raise TapsError(f"half {half}: no level for codes {missing}")
    return np.array([levels[(half, code)][0] for code in range(CODES)])


def figures(levels):
    """Printed figures of the taps, in printed units."""
    off = transfer(levels, 0)
    on = transfer(levels, 1)
    step = np.diff(off)
    if step.min() <= 0:
        raise TapsError("VREF does not rise with every code")
    return {
        "lsb_mv": step.max() * 1e3,
        "lsb_min_mv": step.min() * 1e3,
        "span_mv": (off[-1] - off[0]) * 1e3,
        "half_mv": np.mean(off - on) * 1e3,
        "on_ua": max(current for _, current in levels.values()) * 1e6,
    }


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        print("usage: python3 -m meetmargin.taps TABLE", file=sys.stderr)
        return 2
    path = Path(argv[0])
    if not path.is_absolute() and "SIGNOFF_DIR" in os.environ:
        path = Path(os.environ["SIGNOFF_DIR"]) / path

    # read and measure
    print(f"taps: reading {path}", file=sys.stderr)
    try:
        results = figures(read(path))
    except TapsError as error:
        print(f"taps: error: {error}", file=sys.stderr)
        return 1
    for key, value in results.items():
        print(f"{key} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
