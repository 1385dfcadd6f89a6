#!/usr/bin/env python3
"""Figures table of the datasheet from the last signoff run"""

import argparse
import sys
import tomllib
from pathlib import Path

from markers import replace_block

ROOT = Path(__file__).resolve().parent.parent

# What each bench simulates. Benches that place gc_macro simulate the extracted array
# core with the periphery as schematic.
SOURCES = {
    "macro": "extracted array, schematic periphery, gc_ctrl in Icarus",
    "idle": "extracted array, schematic periphery",
    "refresh": "extracted array, schematic periphery",
    "retention": "extracted array, schematic periphery",
    "sense_mc": "schematic sense path",
    "dac": "schematic",
    "dac_settle": "schematic",
    "standby": "model, from block simulations and gc_ctrl's routed netlist",
    "logic": "RTL in Icarus around the model",
    "flow": "routed gc_ctrl, OpenROAD",
    "array_window": "extracted array",
    "read_device": "netlists of the schematic cells and the extracted array",
}
MODEL_FIGURES = {"retention.model_error_pct": "model against the extracted array"}


class DatasheetError(RuntimeError):
    """A configuration or a results table cannot be read."""


def log(message):
    print(f"datasheet: {message}", file=sys.stderr, flush=True)


def rows_of(config):
    """Spec rows of a configuration and of the files that it includes."""
    data = tomllib.loads(config.read_text())
    rows = []
    include = data.get("include")
    for name in [include] if isinstance(include, str) else include or []:
        rows += rows_of(ROOT / name)
    rows += data.get("spec", [])
    return rows


def results(table):
    """Rows of a signoff results table, keyed by their words."""
    if not table.is_file():
        raise DatasheetError(f"{table} is missing; run signoff run first")
    found = {}
    for line in table.read_text().splitlines()[2:]:
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if len(cells) != 8:
            raise DatasheetError(f"{table}: cannot read {line!r}")
        about, limit, worst, unit, where, _, _, status = cells
        found[about] = {"limit": limit, "worst": worst, "unit": unit, "where": where,
                        "status": status}
    return found


def margin(row, worst):
    """Distance from the limit towards the safe side, in the row's unit."""
    if worst == "":
        return ""
    value = float(worst)
    if "max" in row and "min" in row:
        return f"{min(row['max'] - value, value - row['min']):.4g}"
    if "max" in row:
        return f"{row['max'] - value:.4g}"
    return f"{value - row['min']:.4g}"


def source(row, where, run):
    figure = row["figure"]
    bench = figure.split(".", 1)[0]
    kind = MODEL_FIGURES.get(figure, SOURCES.get(bench))
    if kind is None:
        raise DatasheetError(f"no source is listed for bench {bench}")
    place = f", {where}" if where else ""
    return f"{run}, bench {bench}{place}; {kind}"


def table(configs):
    lines = ["| Figure | Value | Limit | Margin | Unit | Status | Source |",
             "|---|---|---|---|---|---|---|"]
    for config, spec_table in configs:
        found = results(spec_table)
        run = f"`signoff run {config.relative_to(ROOT)}`"
        for row in rows_of(config):
            about = row.get("about", row["name"])
            if about not in found:
                raise DatasheetError(f"row {row['name']} is not in {spec_table}")
            result = found[about]
            status = result["status"] or "not measured"
            lines.append(f"| {about} | {result['worst'] or '-'} | {result['limit']} | "
                         f"{margin(row, result['worst']) or '-'} | {result['unit']} | {status} | "
                         f"{source(row, result['where'], run)} |")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--build", type=Path, default=ROOT / "build/signoff")
    parser.add_argument("--datasheet", type=Path, default=ROOT / "doc/datasheet.md")
    args = parser.parse_args(argv)

    configs = [(ROOT / "signoff/meetmargin.toml", args.build / "meetmargin/spec/table.md"),
               (ROOT / "signoff/gc_array.toml", args.build / "gc_array/spec/table.md")]
    try:
        for config, spec_table in configs:
            log(f"reading {config.relative_to(ROOT)} and {spec_table}")
        text = table(configs)
    except (DatasheetError, OSError, KeyError, ValueError) as error:
        log(f"error: {error}")
        return 1

    # name the build folder relative to the project, so that no machine path is committed
    build = args.build.resolve()
    build = build.relative_to(ROOT) if build.is_relative_to(ROOT) else build
    if not replace_block(args.datasheet, "figures", f"scripts/datasheet.py from {build}", text):
        log(f"{args.datasheet} lacks the figures markers")
        return 1
    log(f"wrote {len(text.splitlines()) - 2} figures into {args.datasheet}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
