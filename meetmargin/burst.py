"""Energy of gc_ctrl over one refresh burst"""

import argparse
import os
import re
import subprocess
import sys
import tempfile
import time
from pathlib import Path

from meetmargin import flow

ROOT = Path(__file__).resolve().parent.parent
TESTBENCH = ROOT / "tb" / "gc_ctrl_burst.sv"
TOP = "gc_ctrl_burst"
SCOPE = f"{TOP}/dut"
LIBERTY = "sky130_fd_sc_hd__tt_025C_1v80.lib"
PERIOD_NS = 50.0

# The cell models hold a register's output for 0.1 ns after its clock, so that
# the clock tree's zero-delay buffers never race the data.
UNIT_DELAY = "#0.1"

STARTED = time.monotonic()


class BurstError(RuntimeError):
    """A simulation or power report failed, or its output cannot be read."""


def log(message):
    print(f"burst: {time.monotonic() - STARTED:5.1f} s: {message}", file=sys.stderr, flush=True)


def kit_folder():
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise BurstError("PDK_ROOT is not set")
    return Path(pdk) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd"


def routed_files(flow_dir):
    results = flow.results_dir(flow_dir)
    files = {"netlist": results / "6_final.v", "spef": results / "6_final.spef"}
    for path in files.values():
        if not path.is_file():
            raise BurstError(f"missing {path}: run make flow first")
    return files


def run(command, work, what):
    result = subprocess.run(command, cwd=work, capture_output=True, text=True)
    text = result.stdout + result.stderr
    if result.returncode != 0:
        sys.stderr.write(text[-3000:])
        raise BurstError(f"{what} failed with exit code {result.returncode}")
    return text


def parse_bench(text, window):
    """Cycles and window length that the testbench printed for one window."""
    if re.search(r"FAIL|error", text, re.I):
        raise BurstError(f"testbench reports a failure: {text.strip().splitlines()[-1]}")
    figures = {}
    for name in (f"{window}_cycles", f"{window}_window_ns"):
        found = re.findall(rf"^{name} (\S+)\s*$", text, re.M)
        if len(found) != 1:
            raise BurstError(f"testbench printed {len(found)} lines for {name}")
        try:
            figures[name] = float(found[0])
        except ValueError:
            raise BurstError(f"testbench gives {name} as {found[0]!r}") from None
    cycles = figures[f"{window}_cycles"]
    length = figures[f"{window}_window_ns"]
    if cycles < 1 or abs(length - cycles * PERIOD_NS) > 1e-3:
        raise BurstError(f"{window} window of {length} ns is not {cycles:g} whole cycles")
    return int(cycles), length


POWER_SCRIPT = """\
read_liberty {liberty}
read_verilog {netlist}
link_design gc_ctrl
read_sdc {sdc}
read_spef {spef}
set_propagated_clock [all_clocks]
read_vcd -scope {scope} {vcd}
report_activity_annotation
report_power -digits 6
"""


def parse_power(text):
    """Power of each group and in total, in watts, from report_power."""
    annotated = re.search(r"^vcd\s+(\d+)\s*$", text, re.M)
    missing = re.search(r"^unannotated\s+(\d+)\s*$", text, re.M)
    if not annotated or not missing:
        raise BurstError("power log gives no activity annotation")
    if int(annotated.group(1)) == 0 or int(missing.group(1)) != 0:
        raise BurstError(f"activity from the VCD on {annotated.group(1)} pins, "
                         f"{missing.group(1)} pins without")
    groups = {}
    for name in ("Sequential", "Combinational", "Clock", "Total"):
        found = re.findall(rf"^{name}\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)", text, re.M)
        if len(found) != 1:
            raise BurstError(f"power log has {len(found)} rows for {name}")
        try:
            groups[name] = [float(value) for value in found[0]]
        except ValueError:
            raise BurstError(f"power log row {name} is unreadable: {found[0]}") from None
    if groups["Total"][3] <= 0:
        raise BurstError("power log gives no power")
    return groups


def window_power(work, files, vcd):
    script = work / f"{vcd.stem}_power.tcl"
    script.write_text(POWER_SCRIPT.format(
        liberty=kit_folder() / "lib" / LIBERTY, netlist=files["netlist"], sdc=flow.SDC,
        spef=files["spef"], scope=SCOPE, vcd=vcd))
    text = run(["sta", "-no_init", "-no_splash", "-threads", "1", "-exit", str(script)],
               work, f"power report of {vcd.name}")
    (work / f"{vcd.stem}_power.log").write_text(text)
    return parse_power(text)


def measure(flow_dir, work):
    files = routed_files(flow_dir)
    models = kit_folder() / "verilog"

    # Compile the testbench around the routed netlist
    log(f"compiling {files['netlist']} with the kit's cell models")
    run(["iverilog", "-g2012", "-DFUNCTIONAL", f"-DUNIT_DELAY={UNIT_DELAY}", "-s", TOP,
         "-o", "burst.vvp", str(TESTBENCH), str(files["netlist"]),
         str(models / "primitives.v"), str(models / "sky130_fd_sc_hd.v")],
        work, "iverilog")

    # Simulate the burst, then the idle cycles after it
    results = {}
    for window, option in (("burst", []), ("idle", ["+idle"])):
        vcd = work / f"{window}.vcd"
        log(f"simulating reset, calibration and the {window} window")
        text = run(["vvp", "-n", "burst.vvp", f"+vcd={vcd}", *option], work, "vvp")
        (work / f"{window}.log").write_text(text)
        cycles, length = parse_bench(text, window)
        if not vcd.is_file():
            raise BurstError(f"no {vcd}")
        log(f"reading {vcd.name} into OpenSTA ({cycles} cycles)")
        results[window] = (cycles, length, window_power(work, files, vcd))

    cycles, length, power = results["burst"]
    idle_cycles, idle_length, idle_power = results["idle"]
    return {
        "burst_pj": power["Total"][3] * length * 1e3,
        "burst_cycles": cycles,
        "burst_clock_pj": power["Clock"][3] * length * 1e3,
        "clock_pj_per_cycle": idle_power["Total"][3] * idle_length * 1e3 / idle_cycles,
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description="Energy of the routed gc_ctrl over one refresh burst.")
    parser.add_argument("--flow", default=str(ROOT / "build" / "flow"),
                        help="flow folder holding the routed gc_ctrl (default build/flow)")
    parser.add_argument("--work", help="folder for the testbench, VCD and logs (default a temporary one)")
    args = parser.parse_args(argv)
    flow_dir = Path(args.flow).resolve()

    try:
        if args.work:
            work = Path(args.work).resolve()
            work.mkdir(parents=True, exist_ok=True)
            figures = measure(flow_dir, work)
        else:
            with tempfile.TemporaryDirectory(prefix="burst_") as scratch:
                figures = measure(flow_dir, Path(scratch))
    except (BurstError, flow.FlowError, OSError) as error:
        print(f"burst: error: {error}", file=sys.stderr)
        return 1

    print(f"burst_pj = {figures['burst_pj']:.2f}")
    print(f"source: OpenSTA report_power at tt 1.8 V 25 C ({LIBERTY}) on the routed gc_ctrl "
          f"and its parasitics in {flow_dir}, with activity from an Icarus VCD of one 16-row burst")
    print(f"burst_cycles = {figures['burst_cycles']}")
    print(f"burst_clock_pj = {figures['burst_clock_pj']:.2f}")
    print(f"clock_pj_per_cycle = {figures['clock_pj_per_cycle']:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
