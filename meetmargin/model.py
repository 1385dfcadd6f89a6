"""Runs of the gc_macro model in Icarus"""

import re
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
MODEL = ROOT / "model/gc_macro_model.sv"

# Geometric read spacing of the coarse and the fine hold. The fine hold starts just before
# the coarse one's last passing read, so the figure is resolved to about 0.1 %.
COARSE_RATIO = 1.2
FINE_RATIO = 1.002
FINE_START = 0.995

STARTED = time.monotonic()


class ModelRunError(RuntimeError):
    """Icarus failed, or a model run printed no figure."""


def log(message):
    print(f"model: {time.monotonic() - STARTED:6.0f} s: {message}", file=sys.stderr, flush=True)


def build(workdir, top, bench):
    """Compile a bench around the model into workdir."""
    image = Path(workdir) / f"{top}.vvp"
    result = subprocess.run(["iverilog", "-g2012", "-s", top, "-o", str(image), str(bench),
                             str(MODEL)], capture_output=True, text=True)
    if result.returncode != 0:
        raise ModelRunError(f"iverilog failed on {bench}: {result.stderr.strip()}")
    return image


def simulate(image, params, arguments, name, workdir):
    """Run one compiled bench and return its output; fail on a non-zero exit or a fatal."""
    command = ["vvp", "-n", str(image), f"+model_params={params}"]
    command += [f"+{key}={value}" for key, value in arguments.items()]
    result = subprocess.run(command, capture_output=True, text=True, cwd=workdir)
    text = result.stdout + result.stderr
    (Path(workdir) / f"{name}.log").write_text(text)
    if result.returncode != 0 or "FATAL" in text:
        last = text.strip().splitlines()[-3:] if text.strip() else ["no output"]
        raise ModelRunError(f"{name}: the model run failed: {' '.join(last)}")
    return text


def figure(text, name, run):
    """The value of one 'name = value' line of a model run."""
    found = re.findall(rf"^{name} = (\S+)$", text, re.MULTILINE)
    if len(found) != 1:
        raise ModelRunError(f"{run}: {len(found)} lines give {name}, one expected")
    try:
        return float(found[0])
    except ValueError:
        raise ModelRunError(f"{run}: {name} = {found[0]} is not a number") from None


def hold_image(workdir):
    """The compiled hold bench in workdir, built on first use."""
    image = Path(workdir) / "hold_tb.vvp"
    if not image.is_file():
        image = build(workdir, "hold_tb", ROOT / "model/hold_tb.sv")
    return image


def hold_retention(workdir, params, code, half, disturb, stop_s=200.0, tag=""):
    """Retention of the held pattern on the model, in seconds, coarse and then fine.

    tag goes into the names of the logs, so that holds run at once keep their own.
    """
    image = hold_image(workdir)
    label = ("disturb" if disturb else "idle") + tag
    settings = {"code": code, "half": half, "disturb": int(disturb), "stop_s": stop_s}
    coarse = figure(simulate(image, params, {**settings, "ratio": COARSE_RATIO, "first_ns": 100},
                             f"model_hold_{label}_coarse", workdir),
                    "model_retention_s", f"coarse {label} hold")
    start_ns = coarse / COARSE_RATIO ** 0.5 * FINE_START * 1e9
    fine = figure(simulate(image, params, {**settings, "ratio": FINE_RATIO, "first_ns": start_ns},
                           f"model_hold_{label}_fine", workdir),
                  "model_retention_s", f"fine {label} hold")
    log(f"{label} hold: a read fails after {fine:.5g} s (coarse {coarse:.4g} s)")
    return fine
