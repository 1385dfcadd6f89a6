"""Tests of the controller in Icarus"""

import re
import shutil
import subprocess
from pathlib import Path

import pytest

from meetmargin.logic import cell_models

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl" / "gc_ctrl.sv"
WRAPPER = ROOT / "benches" / "macro_ctrl.sv"
BENCH = [ROOT / "tb" / name for name in ("gc_ctrl_smoke.sv", "gc_ctrl_monitor.sv", "gc_macro_standin.sv")]
SUMMARY = re.compile(r"^(\d+) passed, (\d+) failed$")


def tool(name):
    path = shutil.which(name)
    if path is None:
        pytest.fail(f"{name} is not installed")
    return path


def summary(text):
    """Counts from the testbench's last line, which must be 'N passed, M failed'."""
    lines = text.strip().splitlines()
    match = SUMMARY.match(lines[-1].strip()) if lines else None
    if match is None:
        raise ValueError("the testbench output does not end with 'N passed, M failed'")
    return int(match.group(1)), int(match.group(2))


def run(command, cwd):
    print("running", " ".join(str(part) for part in command))
    result = subprocess.run(command, cwd=cwd, capture_output=True, text=True, timeout=300)
    print(result.stdout)
    print(result.stderr)
    return result


def test_summary_reads_counts():
    print("summary of a finished run, and of runs that stopped early")
    assert summary("PASS a: x\nFAIL b: y\n3 passed, 1 failed\n") == (3, 1)
    with pytest.raises(ValueError):
        summary("PASS a: x\n")
    with pytest.raises(ValueError):
        summary("")
    with pytest.raises(ValueError):
        summary("3 passed, 1 failed\nvvp: stopped\n")


def test_rtl_is_plain_synthesisable():
    print("no initial block, delay or system call in the controller")
    text = re.sub(r"//[^\n]*|/\*.*?\*/", "", RTL.read_text(), flags=re.S)
    assert "initial" not in text
    assert "#" not in text
    assert "$" not in text


def test_smoke_bench(tmp_path):
    print("building the controller testbench")
    image = tmp_path / "gc_ctrl_smoke.vvp"
    built = run([tool("iverilog"), "-g2012", "-s", "gc_ctrl_smoke", "-o", str(image), *BENCH, str(WRAPPER), str(RTL),
                 *cell_models()], tmp_path)
    assert built.returncode == 0, "iverilog failed on the testbench"

    print("running the controller testbench")
    result = run([tool("vvp"), "-n", str(image)], tmp_path)
    assert result.returncode == 0, "vvp failed"
    passed, failed = summary(result.stdout)
    assert "FAIL" not in result.stdout
    assert failed == 0 and passed >= 50


def test_cosim_image_builds(tmp_path):
    print("building the co-simulation image as the Makefile does")
    (tmp_path / "build" / "rtl").mkdir(parents=True)
    shutil.copytree(ROOT / "rtl", tmp_path / "rtl")
    shutil.copytree(ROOT / "benches", tmp_path / "benches")
    command = [tool("iverilog"), "-g2012", "-s", "macro_ctrl", "-o", "build/rtl/macro_ctrl.vvp",
               "benches/macro_ctrl.sv", "rtl/gc_ctrl.sv", *cell_models()]
    result = run(command, tmp_path)
    assert result.returncode == 0, "iverilog failed on macro_ctrl"
    image = (tmp_path / "build" / "rtl" / "macro_ctrl.vvp").read_text()

    # d_cosim takes the root module's ports in order, inputs then outputs, 32 bits at most each
    roots = re.findall(r'^\S+ \.scope module, "(\w+)" "\w+"[^,;]*;\n((?:\s+\..*\n)*)', image, flags=re.M)
    assert [name for name, _ in roots] == ["macro_ctrl"]
    ports = re.findall(r'\.port_info \d+ /(\w+) (\d+) "(\w+)"', roots[0][1])
    assert ports == [("INPUT", "19", "in_bits"), ("OUTPUT", "32", "out_bits"), ("OUTPUT", "1", "cal_fail")]
