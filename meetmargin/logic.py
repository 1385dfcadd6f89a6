"""Controller testbench and reset test in Icarus"""

import argparse
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl" / "gc_ctrl.sv"
MODEL = ROOT / "model" / "gc_macro_model.sv"
BENCHES = {
    "testbench": ("gc_ctrl_tb", ROOT / "tb" / "gc_ctrl_tb.sv", "search_cycles"),
    "reset": ("gc_ctrl_reset", ROOT / "tb" / "gc_ctrl_reset.sv", "unknown_outputs"),
}

# the kit's functional models, for the clock-gate cell in gc_ctrl
CELL_LIBRARY = Path("sky130A") / "libs.ref" / "sky130_fd_sc_hd" / "verilog"
CELL_FILES = ("primitives.v", "sky130_fd_sc_hd.v")

COUNTS = re.compile(r"^(\d+) checks, (\d+) failures$")
TIMEOUT_S = 900

STARTED = time.monotonic()


class LogicError(RuntimeError):
    """A tool is missing, a run failed, or its output does not hold the counts."""


def log(message):
    print(f"logic: {time.monotonic() - STARTED:5.0f} s: {message}", file=sys.stderr, flush=True)


def tool(name):
    path = shutil.which(name)
    if path is None:
        raise LogicError(f"{name} is not installed")
    return path


def cell_models():
    """iverilog arguments that compile the kit's standard cells as functional models."""
    if "PDK_ROOT" not in os.environ:
        raise LogicError("PDK_ROOT is not set, so the kit's cell models cannot be found")
    library = Path(os.environ["PDK_ROOT"]) / CELL_LIBRARY
    files = [library / name for name in CELL_FILES]
    for path in files:
        if not path.is_file():
            raise LogicError(f"the kit's cell model {path} is missing")
    return ["-DFUNCTIONAL", "-DUNIT_DELAY=", *[str(path) for path in files]]


def summary(text, figure):
    """Failures and one figure from a bench's output.

    The output must end with 'N checks, M failures' and print the figure exactly once as
    'NAME VALUE'.
    """
    lines = [line.strip() for line in text.strip().splitlines()]
    match = COUNTS.match(lines[-1]) if lines else None
    if match is None:
        raise LogicError("the output does not end with 'N checks, M failures'")
    checks, failures = int(match.group(1)), int(match.group(2))
    if checks == 0:
        raise LogicError("the bench made no check")
    values = re.findall(rf"^{figure} (\d+)$", text, flags=re.M)
    if len(values) != 1:
        raise LogicError(f"the output gives {figure} {len(values)} times, not once")
    return failures, int(values[0])


def run(command, output, cwd):
    """Run one tool, keep its output in a file, and fail on a non-zero exit."""
    log("running " + " ".join(str(part) for part in command))
    try:
        result = subprocess.run([str(part) for part in command], cwd=cwd, capture_output=True,
                                text=True, timeout=TIMEOUT_S)
    except subprocess.TimeoutExpired as error:
        raise LogicError(f"{Path(str(command[0])).name} ran over {TIMEOUT_S} s") from error
    output.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise LogicError(f"{Path(str(command[0])).name} exited with {result.returncode}, see {output}")
    return result.stdout


def model_parameters(workdir):
    """Write the model's parameter file from the block simulations at this corner."""
    path = workdir / "model_params.txt"
    run([sys.executable, "-m", "meetmargin.model_params", path], workdir / "model_params.log", ROOT)
    if not path.is_file():
        raise LogicError(f"meetmargin.model_params wrote no {path}")
    return path


def bench(name, workdir, parameters):
    """Compile and run one bench, and return its failures and figure."""
    top, source, figure = BENCHES[name]
    image = workdir / f"{top}.vvp"
    for path in (source, MODEL, RTL):
        if not path.is_file():
            raise LogicError(f"{path} is missing")
    run([tool("iverilog"), "-g2012", "-s", top, "-o", image, source, MODEL, RTL, *cell_models()],
        workdir / f"{top}.build.log", workdir)
    text = run([tool("vvp"), "-n", image, f"+model_params={parameters}"], workdir / f"{top}.log",
               workdir)
    failures, value = summary(text, figure)
    for line in text.splitlines():
        if line.startswith("FAIL"):
            log(f"{name}: {line}")
    log(f"{name}: {failures} failures, {figure} {value}")
    return failures, value


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--params", type=Path,
                        help="model parameter file to use instead of simulating one")
    args = parser.parse_args(argv)

    if "SIGNOFF_DIR" not in os.environ:
        log("SIGNOFF_DIR is not set; run this through signoff")
        return 2
    workdir = Path(os.environ["SIGNOFF_DIR"]).resolve()
    try:
        parameters = args.params.resolve() if args.params else model_parameters(workdir)
        if not parameters.is_file():
            raise LogicError(f"{parameters} is missing")
        failures, search_cycles = bench("testbench", workdir, parameters)
        reset_failures, unknown_outputs = bench("reset", workdir, parameters)
    except LogicError as error:
        log(f"error: {error}")
        return 1
    print(f"failures = {failures + reset_failures}")
    print(f"search_cycles = {search_cycles}")
    print(f"unknown_outputs = {unknown_outputs}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
