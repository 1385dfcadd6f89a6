#!/usr/bin/env python3
"""Area of the macro for the datasheet"""

import argparse
import json
import math
import re
import sys
from pathlib import Path

from markers import replace_block

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from meetmargin.netlist import NetlistError, read_subcircuits, split_parameters  # noqa: E402

# Footprint of one transistor finger beyond its gate, in um: a contacted diffusion
# on one side along the channel, and diffusion and poly overhang across it
FINGER_LENGTH = 0.6
FINGER_WIDTH = 0.6

# A res_high_po body is its length plus two contact heads, across its width plus spacing
RESISTOR_HEADS = 3.2
RESISTOR_SPACING = 0.6

# Wells, spacing and local wiring around the devices of hand-drawn periphery. Dense
# hand layout of small logic lands between 3 and 5 times its device footprint, so the
# estimate is given at 4 with that range.
LAYOUT_FACTOR = 4.0
LAYOUT_RANGE = (3.0, 5.0)

# blocks that stay schematic, as gc_macro places them
PERIPHERY = ("timing_ctrl", "row_decoder", "ref_dac", "column_io")


class AreaError(RuntimeError):
    """A netlist or a layout cannot be read."""


def log(message):
    print(f"area: {message}", file=sys.stderr, flush=True)


def evaluate(value, scope):
    """A number, or a {expression} over the names in scope."""
    text = value.strip()
    if text.startswith("{") and text.endswith("}"):
        text = text[1:-1]
    try:
        return float(eval(text, {"__builtins__": {}}, dict(scope)))
    except Exception as error:
        raise AreaError(f"cannot evaluate {value!r} with {scope}: {error}") from error


def device_area(model, parameters, scope):
    """Footprint of one kit device in um2, or None when the model is not a device."""
    values = {name: evaluate(value, scope) for name, value in parameters.items()
              if name in ("w", "l", "nf")}
    if re.match(r"sky130_fd_pr__[np]fet", model):
        fingers = values.get("nf", 1.0)
        width = values["w"] / fingers
        return fingers * (width + FINGER_WIDTH) * (values["l"] + FINGER_LENGTH)
    match = re.match(r"sky130_fd_pr__res_high_po_(\d)p(\d+)", model)
    if match:
        width = float(f"{match.group(1)}.{match.group(2)}")
        return (width + RESISTOR_SPACING) * (values["l"] + RESISTOR_HEADS)
    return None


def footprint(name, subcircuits, scope=None, depth=0):
    """Sum of the device footprints below a subcircuit, and its transistor count."""
    if depth > 20:
        raise AreaError(f"{name} nests too deeply")
    definition = subcircuits.get(name)
    if definition is None:
        raise AreaError(f"subcircuit {name} is not defined in circuits/")
    local = {key: evaluate(value, scope or {}) for key, value in definition["defaults"].items()}
    local.update(scope or {})
    total, devices = 0.0, 0
    for words in definition["body"]:
        # skip the estimated wire loads, which are routing rather than devices
        if words[0].lower().startswith("c"):
            continue
        if not words[0].lower().startswith("x"):
            raise AreaError(f"{name}: unexpected element {words[0]}")
        positional, parameters = split_parameters(words[1:])
        model = positional[-1].lower()
        area = device_area(model, parameters, local)
        if area is not None:
            total += area
            devices += 1 if "fet" in model else 0
            continue
        child_scope = {key: evaluate(value, local) for key, value in parameters.items()}
        child_area, child_devices = footprint(model, subcircuits, child_scope, depth + 1)
        total += child_area
        devices += child_devices
    return total, devices


def periphery(subcircuits):
    """Device footprint and transistors of each schematic block, times its instances."""
    macro = subcircuits["gc_macro"]
    blocks = {}
    for words in macro["body"]:
        if words[0].lower().startswith("c"):
            continue
        positional, parameters = split_parameters(words[1:])
        model = positional[-1].lower()
        if model == "gc_array":
            continue
        if model not in PERIPHERY:
            raise AreaError(f"gc_macro places {model}, which the area table does not list")
        area, devices = footprint(model, subcircuits)
        entry = blocks.setdefault(model, {"instances": 0, "area": 0.0, "devices": 0})
        entry["instances"] += 1
        entry["area"] += area
        entry["devices"] += devices
    return blocks


def array_core(gds):
    """Bounding box of the drawn array core in um."""
    import klayout.db as db

    if not gds.is_file():
        raise AreaError(f"{gds} is missing; run make layout")
    layout = db.Layout()
    layout.read(str(gds))
    cell = layout.cell("gc_array")
    if cell is None:
        raise AreaError(f"{gds} has no cell gc_array")
    box = cell.dbbox()
    return box.width(), box.height()


def controller(metrics):
    """Standard-cell area and die area of the routed gc_ctrl in um2."""
    if not metrics.is_file():
        raise AreaError(f"{metrics} is missing; run make flow")
    data = json.loads(metrics.read_text())
    try:
        cells = float(data["finish__design__instance__area"])
        die = float(data["finish__design__die__area"])
    except (KeyError, TypeError, ValueError) as error:
        raise AreaError(f"{metrics} lacks the final area figures: {error}") from error
    return cells, die


def table(blocks, core, gc_ctrl):
    """Markdown table of the area, every line naming its source."""
    width, height = core
    array_area = width * height
    rows = [("Array core (16 x 17 cells, timing column, dummy ring)",
             f"{array_area:,.0f}", f"drawn: {width:.2f} um x {height:.2f} um from the layout")]
    low = high = estimate = 0.0
    for name in PERIPHERY:
        entry = blocks.get(name)
        if entry is None:
            raise AreaError(f"gc_macro does not place {name}")
        area = entry["area"] * LAYOUT_FACTOR
        estimate += area
        low += entry["area"] * LAYOUT_RANGE[0]
        high += entry["area"] * LAYOUT_RANGE[1]
        copies = f"{entry['instances']} x " if entry["instances"] > 1 else ""
        rows.append((f"{copies}{name} ({entry['devices']} transistors)", f"{area:,.0f}",
                     f"estimate: {entry['area']:,.0f} um2 of devices x {LAYOUT_FACTOR:g}"))
    cells, core_area = gc_ctrl
    rows.append(("gc_ctrl (routed standard cells)", f"{core_area:,.0f}",
                 f"die of the routed flow, {cells:,.0f} um2 of it in cells"))
    total = array_area + estimate + core_area
    rows.append(("Total", f"{total:,.0f}",
                 f"estimate: {array_area + low + core_area:,.0f} to "
                 f"{array_area + high + core_area:,.0f} um2 over a layout factor of "
                 f"{LAYOUT_RANGE[0]:g} to {LAYOUT_RANGE[1]:g}"))
    lines = ["| Part | Area (um2) | Source |", "|---|---|---|"]
    lines += [f"| {part} | {area} | {source} |" for part, area, source in rows]
    return "\n".join(lines), total


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--gds", type=Path, default=ROOT / "build/layout/gc_array.gds")
    parser.add_argument("--metrics", type=Path, default=ROOT / "build/flow/logs/sky130hd/gc_ctrl/base/6_report.json")
    parser.add_argument("--datasheet", type=Path, default=ROOT / "doc/datasheet.md")
    parser.add_argument("--print", action="store_true", help="print the table only")
    args = parser.parse_args(argv)

    try:
        log("reading circuits/")
        subcircuits = read_subcircuits(sorted((ROOT / "circuits").glob("*.sp")))
        blocks = periphery(subcircuits)
        log(f"reading {args.gds}")
        core = array_core(args.gds)
        log(f"reading {args.metrics}")
        gc_ctrl = controller(args.metrics)
        text, total = table(blocks, core, gc_ctrl)
    except (AreaError, NetlistError) as error:
        log(f"error: {error}")
        return 1
    if args.print:
        print(text)
        return 0

    if not replace_block(args.datasheet, "area", "scripts/area.py", text):
        log(f"{args.datasheet} lacks the area markers")
        return 1
    log(f"wrote the area table, {total:,.0f} um2 in all, into {args.datasheet}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
