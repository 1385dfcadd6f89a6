"""Read devices of the bit cell, the timing cell and the array, against the cell's device"""

import os
import re
import sys
from pathlib import Path

from meetmargin.netlist import NetlistError, included_files, read_subcircuits

READ_DEVICE = "sky130_fd_pr__nfet_01v8"
CELLS = ("gc_cell", "gc_timing_cell", "gc_array")
READ_NET = re.compile(r"(.*\.)?(rbl\d*|tbl)$")


class DeviceError(RuntimeError):
    """The netlist does not hold the cells or devices that the count needs."""


def log(message):
    print(f"devices: {message}", file=sys.stderr, flush=True)


def read_devices(devices):
    """Return the model of every nfet whose channel ends on a read or timing bitline."""
    models = []
    for words in devices:
        model = next((w for w in words[1:] if w.startswith("sky130_fd_pr__")), None)
        if model is None or "nfet" not in model:
            continue
        drain, source = words[1], words[3]
        if READ_NET.match(drain.lower()) or READ_NET.match(source.lower()):
            models.append(model)
    return models


def count(netlist):
    """Return {cell: (read devices, read devices of another model)}."""
    try:
        cells = read_subcircuits(included_files(Path(netlist)))
    except NetlistError as error:
        raise DeviceError(str(error)) from error
    result = {}
    for cell in CELLS:
        if cell not in cells:
            raise DeviceError(f"the netlist holds no subcircuit {cell}")
        models = read_devices(cells[cell]["body"])
        if not models:
            raise DeviceError(f"{cell} holds no read device")
        result[cell] = (len(models), sum(model != READ_DEVICE for model in models))
    return result


def main():
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not netlist:
        raise DeviceError("SIGNOFF_NETLIST is not set")
    result = count(netlist)
    for cell, (total, wrong) in result.items():
        log(f"{cell}: {total} read devices, {wrong} of them not {READ_DEVICE}")
    print(f"read_devices = {sum(total for total, _ in result.values())}")
    print(f"wrong_read_devices = {sum(wrong for _, wrong in result.values())}")


if __name__ == "__main__":
    try:
        main()
    except DeviceError as error:
        print(f"devices: {error}", file=sys.stderr)
        sys.exit(1)
