"""Tests of the logic command bench's reading of its benches"""

import sys

import pytest

from meetmargin import logic

FINISHED = """gc_ctrl testbench around gc_macro_model, 50 ns clock, seed 1312
power_up: reset released, calibrated in 29 cycles to code 11 half 0, cal_fail 0
FAIL sweep_0_mv_code at 5000.0 ns: replica trips at settings 13 and 27
FAIL random_read_data at 9000.0 ns: read 1234, expected 4321
search_cycles 29
16799 checks, 2 failures
"""


def test_known_answer():
    print("counts and figure of a finished run")
    assert logic.summary(FINISHED, "search_cycles") == (2, 29)
    assert logic.summary("unknown_outputs 3\n40 checks, 7 failures\n", "unknown_outputs") == (7, 3)


def test_figures_are_not_swapped():
    print("failures and figure taken from their own lines, in either order of size")
    assert logic.summary("search_cycles 5\n9 checks, 64 failures\n", "search_cycles") == (64, 5)
    assert logic.summary("search_cycles 64\n9 checks, 5 failures\n", "search_cycles") == (5, 64)


@pytest.mark.parametrize("text", [
    "",
    "search_cycles 29\n",
    FINISHED + "vvp: stopped\n",
    FINISHED.replace("16799 checks, 2 failures", "16799 checks, two failures"),
    FINISHED.replace("search_cycles 29\n", ""),
    FINISHED.replace("search_cycles 29\n", "search_cycles 29\nsearch_cycles 30\n"),
    FINISHED.replace("search_cycles 29", "search_cycles = 29"),
    "search_cycles 29\n0 checks, 0 failures\n",
])
def test_garbled_or_missing_output_fails(text):
    print("a run cut short, garbled or without its figure is an error")
    with pytest.raises(logic.LogicError):
        logic.summary(text, "search_cycles")


def test_wrong_figure_fails():
    print("the reset test's figure is not read from the testbench's output")
    with pytest.raises(logic.LogicError):
        logic.summary(FINISHED, "unknown_outputs")


def test_failed_run_is_an_error(tmp_path):
    print("a tool that exits non-zero is an error, and its output is kept")
    with pytest.raises(logic.LogicError):
        logic.run([sys.executable, "-c", "print('9 checks, 0 failures'); raise SystemExit(3)"],
                  tmp_path / "run.log", tmp_path)
    assert "9 checks" in (tmp_path / "run.log").read_text()


def test_missing_tool_is_an_error():
    print("a missing simulator is an error")
    with pytest.raises(logic.LogicError):
        logic.tool("iverilog-nokit")


def test_missing_kit_is_an_error(monkeypatch, tmp_path):
    print("cell models outside the kit path are an error")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(logic.LogicError):
        logic.cell_models()
    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(logic.LogicError):
        logic.cell_models()


def test_missing_parameters_fail(monkeypatch, tmp_path):
    print("a parameter file that does not exist fails the bench")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert logic.main(["--params", str(tmp_path / "none.txt")]) != 0


def test_outside_signoff_fails(monkeypatch):
    print("the bench refuses to run without its folder from signoff")
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert logic.main([]) != 0
