#!/usr/bin/env python3
"""Datasheet plots from the runs of signoff run"""

import argparse
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ("tt", "ss", "ff", "sf", "fs")
TEMPERATURE = {"tt": 27, "ss": 0, "ff": 70, "sf": 70, "fs": 70}
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+|nan|inf)\s*$")


class PlotError(RuntimeError):
    """A run that a plot needs is missing or does not hold its figures."""


def log(message):
    print(f"plots: {message}", file=sys.stderr, flush=True)


def figures(path):
    """Every 'name = number' line of a log, the last value of each name."""
    if not path.is_file():
        raise PlotError(f"{path} is missing")
    values = {}
    for line in path.read_text(errors="replace").splitlines():
        match = FIGURE.match(line)
        if match:
            values[match.group(1)] = float(match.group(2))
    return values


def need(values, names, path):
    missing = [name for name in names if name not in values]
    if missing:
        raise PlotError(f"{path} lacks {', '.join(missing)}")
    return [values[name] for name in names]


def dac_taps(path):
    """Rows of half, code and VREF from the dac bench's taps.txt."""
    if not path.is_file():
        raise PlotError(f"{path} is missing")
    rows = []
    for line in path.read_text().splitlines()[1:]:
        words = line.split()
        if len(words) < 3:
            raise PlotError(f"{path}: cannot read {line!r}")
        rows.append((int(words[0]), int(words[1]), float(words[2])))
    if len(rows) != 32:
        raise PlotError(f"{path} holds {len(rows)} taps, not 32")
    return rows


def plot_dac(spec, out):
    figure, axes = plt.subplots(figsize=(5, 3.4), dpi=100)
    for corner in CORNERS:
        rows = dac_taps(spec / "dac" / corner / "taps.txt")
        for half, style in ((0, "-o"), (1, ":")):
            codes = [code for h, code, _ in rows if h == half]
            vref = [value for h, _, value in rows if h == half]
            label = corner if half == 0 else None
            axes.plot(codes, vref, style, markersize=3, label=label,
                      color=f"C{CORNERS.index(corner)}")
    axes.set_xlabel("code")
    axes.set_ylabel("VREF (V)")
    axes.set_title("Reference DAC, half off (solid) and on (dotted)", fontsize=9)
    axes.legend(fontsize=7)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(out)
    plt.close(figure)


def plot_window(spec, out):
    figure, axes = plt.subplots(figsize=(5, 3.4), dpi=100)
    for corner in CORNERS:
        path = spec / "sense_mc" / corner / "post.log"
        one, zero = need(figures(path), ["min_input_one_mv", "min_input_zero_mv"], path)
        color = f"C{CORNERS.index(corner)}"
        axes.plot(TEMPERATURE[corner], one, "o", color=color, label=f"{corner} 1")
        axes.plot(TEMPERATURE[corner], zero, "s", color=color, fillstyle="none",
                  label=f"{corner} 0")
    axes.set_xlabel("temperature (C), each corner at its own")
    axes.set_ylabel("smallest latch input (mV)")
    axes.set_title("Read window at the calibrated code, sense path", fontsize=9)
    axes.set_xlim(-5, 75)
    axes.legend(fontsize=6, ncol=2)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(out)
    plt.close(figure)


def plot_retention(spec, out):
    figure, axes = plt.subplots(figsize=(5, 3.4), dpi=100)
    runs = [("tt", 27, "tt")] + [(f"{corner}_temp_70", 70, corner) for corner in CORNERS]
    for folder, temperature, corner in runs:
        path = spec / "retention" / folder / "command.log"
        (value,) = need(figures(path), ["retention_us"], path)
        axes.semilogy(temperature, value / 1e3, "o", color=f"C{CORNERS.index(corner)}",
                      label=corner if temperature == 70 else None)
    axes.axhline(0.01, color="k", linewidth=0.8, linestyle="--")
    axes.text(2, 0.012, "limit at 70 C, 10 us", fontsize=7)
    axes.set_xlabel("temperature (C)")
    axes.set_ylabel("retention (ms)")
    axes.set_title("Retention with the calibrated reference, extracted array", fontsize=9)
    axes.set_xlim(-5, 75)
    axes.legend(fontsize=7)
    axes.grid(alpha=0.3, which="both")
    figure.tight_layout()
    figure.savefig(out)
    plt.close(figure)


def plot_standby(spec, out):
    path = spec / "standby" / "tt" / "command.log"
    values = figures(path)
    points = sorted((float(name[len("standby_uw_at_"):-len("us")]), value)
                    for name, value in values.items()
                    if name.startswith("standby_uw_at_") and name.endswith("us"))
    if len(points) < 3:
        raise PlotError(f"{path} holds {len(points)} standby_uw_at_<interval>us figures")
    figure, axes = plt.subplots(figsize=(5, 3.4), dpi=100)
    axes.loglog([interval for interval, _ in points], [value for _, value in points], "-o")
    axes.axhline(6, color="k", linewidth=0.8, linestyle="--")
    axes.axhline(1, color="k", linewidth=0.8, linestyle=":")
    axes.set_xlabel("refresh interval (us)")
    axes.set_ylabel("standby power (uW)")
    axes.set_title("Standby power at tt 27 C, model", fontsize=9)
    axes.grid(alpha=0.3, which="both")
    figure.tight_layout()
    figure.savefig(out)
    plt.close(figure)


PLOTS = {
    "dac_transfer.png": plot_dac,
    "read_window.png": plot_window,
    "retention.png": plot_retention,
    "standby.png": plot_standby,
}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--spec", type=Path, default=ROOT / "build/signoff/meetmargin/spec",
                        help="spec folder of a signoff run of signoff/meetmargin.toml")
    parser.add_argument("--out", type=Path, default=ROOT / "doc")
    args = parser.parse_args(argv)

    failed = 0
    for name, plot in PLOTS.items():
        log(f"drawing {name} from {args.spec}")
        try:
            plot(args.spec, args.out / name)
        except PlotError as error:
            log(f"error: {name}: {error}")
            failed += 1
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
