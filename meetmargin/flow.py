"""Stock flow bench of gc_ctrl"""

import argparse
import json
import os
import re
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FLOW = ROOT / "flow"
CONFIG = FLOW / "config.mk"
SDC = FLOW / "constraint.sdc"
DESIGN = "gc_ctrl"
PLATFORM = "sky130hd"

# Corners in the order they are timed
CORNERS = ("slow", "fast")

STARTED = time.monotonic()


class FlowError(RuntimeError):
    """The flow failed, or one of its results is missing or unreadable."""


def log(message):
    print(f"flow: {time.monotonic() - STARTED:5.0f} s: {message}", file=sys.stderr, flush=True)


def results_dir(work):
    return Path(work) / "results" / PLATFORM / DESIGN / "base"


def reports_dir(work):
    return Path(work) / "reports" / PLATFORM / DESIGN / "base"


def logs_dir(work):
    return Path(work) / "logs" / PLATFORM / DESIGN / "base"


def read(path):
    path = Path(path)
    if not path.is_file():
        raise FlowError(f"missing {path}")
    return path.read_text(errors="replace")


def corner_libraries(config_text=None):
    """Liberty files of each corner, as the flow's configuration names them."""
    text = config_text if config_text is not None else read(CONFIG)
    folder = re.search(r"^LIB_DIR\s*:?=\s*\$\(PDK_ROOT\)/(\S+)\s*$", text, re.M)
    if not folder:
        raise FlowError("config.mk sets no LIB_DIR under $(PDK_ROOT)")
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise FlowError("PDK_ROOT is not set")
    libraries = {}
    for corner in CORNERS:
        match = re.search(
            rf"^export {corner.upper()}_LIB_FILES\s*=\s*\$\(LIB_DIR\)/(\S+)\s*$", text, re.M)
        if not match:
            raise FlowError(f"config.mk names no {corner.upper()}_LIB_FILES")
        libraries[corner] = Path(pdk) / folder.group(1) / match.group(1)
    return libraries


def run_flow(work):
    log(f"running flow/run.sh into {work}")
    result = subprocess.run([str(FLOW / "run.sh"), str(work)], cwd=ROOT)
    if result.returncode != 0:
        raise FlowError(f"flow/run.sh failed with exit code {result.returncode}")


# Timing of one corner
STA_SCRIPT = """\
read_liberty {library}
read_verilog {netlist}
link_design {design}
read_sdc {sdc}
read_spef {spef}
set_propagated_clock [all_clocks]

# Count drivers without parasitics that drive a load. Dummy clock loads and
# unused cell outputs drive no net, which OpenSTA names NULL.
with_output_to_variable annotation {{ report_parasitic_annotation -report_unannotated }}
set unannotated 0
foreach line [split $annotation "\n"] {{
  set name [string trim $line]
  if {{ $name == "" || [string match "Found *" $name] }} {{ continue }}
  set net [get_nets -quiet -of_objects [get_pins $name]]
  if {{ $net == "" || $net == "NULL" }} {{ continue }}
  if {{ [llength [get_pins -quiet -of_objects $net -filter "direction==input"]] > 0 }} {{
    puts "unannotated load on $name"
    incr unannotated
  }}
}}
puts "unannotated_loads $unannotated"

check_setup -verbose
report_checks -path_delay max -format full_clock_expanded -digits 3
report_checks -path_delay min -format full_clock_expanded -digits 3
report_check_types -max_slew -max_capacitance -max_fanout -violators
puts "endpoints [llength [sta::endpoints]]"
puts "setup_slack [worst_slack -max]"
puts "hold_slack [worst_slack -min]"
"""


# OpenSTA's warnings for a SPEF name that the netlist lacks
MISSING_NAME = re.compile(r"^Warning 16(?:48|50): .*? (?:instance|net) (\S+?)(?::\S+)? not found\.\s*$", re.M)


def antenna_diodes(def_text):
    """Instances of the kit's antenna diode in a DEF's components."""
    return set(re.findall(r"^\s*-\s+(\S+)\s+sky130_fd_sc_hd__diode_\d+\b", def_text, re.M))


def without_diode_warnings(text, diodes):
    """The log without the warnings on antenna diodes, which the netlist leaves out.

    The routed Verilog drops the diodes that the router inserts, since they have no
    timing arcs, but the SPEF still names them on their nets.
    """
    def keep(match):
        return "" if match.group(1) in diodes else match.group(0)
    return MISSING_NAME.sub(keep, text)


def parse_sta(text, diodes=frozenset()):
    """Worst setup and hold slack in ns from the timing script's log."""
    text = without_diode_warnings(text, diodes)
    figures = {}
    for name in ("setup_slack", "hold_slack", "endpoints", "unannotated_loads"):
        found = re.findall(rf"^{name} (\S+)\s*$", text, re.M)
        if len(found) != 1:
            raise FlowError(f"timing log has {len(found)} lines for {name}")
        try:
            figures[name] = float(found[0])
        except ValueError:
            raise FlowError(f"timing log gives {name} as {found[0]!r}") from None
    if figures["endpoints"] < 1:
        raise FlowError("timing log found no endpoints")
    if figures["unannotated_loads"] != 0:
        raise FlowError(f"{figures['unannotated_loads']:.0f} loaded nets have no parasitics")

    # An unconstrained endpoint or an unannotated net would hide a path
    for pattern in (r"unconstrained endpoint", r"unclocked", r"no clock",
                    r"^Error", r"^Warning"):
        problem = re.search(pattern, text, re.M | re.I)
        if problem:
            raise FlowError(f"timing log reports: {problem.group(0)}")

    # Infinite slack means no path was timed
    for name in ("setup_slack", "hold_slack"):
        if abs(figures[name]) > 1e6:
            raise FlowError(f"{name} of {figures[name]} means no path was timed")
    return figures["setup_slack"], figures["hold_slack"]


def time_corner(work, corner, library):
    work = Path(work)
    script = work / f"sta_{corner}.tcl"
    script.write_text(STA_SCRIPT.format(
        library=library, netlist=results_dir(work) / "6_final.v", design=DESIGN,
        sdc=SDC, spef=results_dir(work) / "6_final.spef"))
    for needed in (library, results_dir(work) / "6_final.v", results_dir(work) / "6_final.spef"):
        if not Path(needed).is_file():
            raise FlowError(f"missing {needed}")
    log(f"timing the routed design at {corner} ({Path(library).name})")
    result = subprocess.run(
        ["sta", "-no_init", "-no_splash", "-threads", "1", "-exit", str(script)],
        cwd=work, capture_output=True, text=True)
    text = result.stdout + result.stderr
    (work / f"sta_{corner}.log").write_text(text)
    if result.returncode != 0:
        raise FlowError(f"sta failed at {corner} with exit code {result.returncode}")
    placed = results_dir(work) / "6_final.def"
    if not placed.is_file():
        raise FlowError(f"missing {placed}")
    return parse_sta(text, antenna_diodes(placed.read_text()))


# Route checks
def parse_drc(report_text, log_text):
    """Detailed-route violations, counted in the report and checked against the log."""
    counts = re.findall(r"Number of violations\s*=\s*(\d+)", log_text)
    if not counts:
        raise FlowError("detailed-route log gives no violation count")
    if not re.search(r"^\[INFO DRT-0198\] Complete detail routing", log_text, re.M):
        raise FlowError("detailed-route log does not end its routing")
    listed = len(re.findall(r"^\s*violation type:", report_text, re.M))
    leftover = [line for line in report_text.splitlines()
                if line.strip() and not re.match(r"\s*(violation type:|srcs:|bbox|comment)", line)]
    if leftover:
        raise FlowError(f"unreadable line in the DRC report: {leftover[0]!r}")
    if listed != int(counts[-1]):
        raise FlowError(f"DRC report lists {listed} violations, the log {counts[-1]}")
    return listed


def parse_antenna(log_text):
    """Antenna violations of the last check after detailed routing."""
    nets = re.findall(r"\[INFO ANT-0002\] Found (\d+) net violations", log_text)
    pins = re.findall(r"\[INFO ANT-0001\] Found (\d+) pin violations", log_text)
    if not nets or not pins:
        raise FlowError("detailed-route log gives no antenna check")
    return max(int(nets[-1]), int(pins[-1]))


def route_violations(work):
    drc = parse_drc(read(reports_dir(work) / "5_route_drc.rpt"),
                    read(logs_dir(work) / "5_2_route.log"))
    read(reports_dir(work) / "drt_antennas.log")
    antenna = parse_antenna(read(logs_dir(work) / "5_2_route.log"))
    return drc, antenna


def parse_area(metrics_text):
    try:
        metrics = json.loads(metrics_text)
        return float(metrics["finish__design__instance__area"])
    except (ValueError, KeyError, TypeError) as error:
        raise FlowError(f"final metrics give no instance area: {error}") from None


def area(work):
    return parse_area(read(logs_dir(work) / "6_report.json"))


def measure(work, run=True):
    work = Path(work)
    work.mkdir(parents=True, exist_ok=True)
    libraries = corner_libraries()
    if run:
        run_flow(work)

    figures = {}
    setups, holds = [], []
    for corner in CORNERS:
        setup, hold = time_corner(work, corner, libraries[corner])
        log(f"{corner}: setup {setup:.3f} ns, hold {hold:.3f} ns")
        figures[f"setup_slack_{corner}_ns"] = setup
        figures[f"hold_slack_{corner}_ns"] = hold
        setups.append(setup)
        holds.append(hold)

    drc, antenna = route_violations(work)
    log(f"route: {drc} DRC and {antenna} antenna violations")
    figures["setup_slack_ns"] = min(setups)
    figures["hold_slack_ns"] = min(holds)
    figures["route_violations"] = drc + antenna
    figures["area_um2"] = area(work)
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description="Run the stock flow on gc_ctrl and time it.")
    parser.add_argument("--work", help="flow folder (default $SIGNOFF_DIR/flow, else build/flow)")
    parser.add_argument("--no-run", action="store_true", help="time an existing flow folder")
    args = parser.parse_args(argv)

    if args.work:
        work = Path(args.work)
    elif os.environ.get("SIGNOFF_DIR"):
        work = Path(os.environ["SIGNOFF_DIR"]) / "flow"
    else:
        work = ROOT / "build" / "flow"

    try:
        figures = measure(work.resolve(), run=not args.no_run)
    except FlowError as error:
        print(f"flow: error: {error}", file=sys.stderr)
        return 1

    for name in ("setup_slack_slow_ns", "setup_slack_fast_ns",
                 "hold_slack_slow_ns", "hold_slack_fast_ns"):
        print(f"{name} = {figures[name]:.4f}")
    print(f"setup_slack_ns = {figures['setup_slack_ns']:.4f}")
    print(f"hold_slack_ns = {figures['hold_slack_ns']:.4f}")
    print(f"route_violations = {figures['route_violations']}")
    print(f"area_um2 = {figures['area_um2']:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
