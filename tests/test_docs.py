"""Tests of the datasheet's generators"""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import area  # noqa: E402
import datasheet  # noqa: E402


def test_transistor_footprint():
    print("footprint of one finger and of the same width in four fingers")
    one = area.device_area("sky130_fd_pr__nfet_01v8", {"w": "2", "l": "0.15"}, {})
    assert one == pytest.approx((2 + 0.6) * (0.15 + 0.6))
    four = area.device_area("sky130_fd_pr__pfet_01v8", {"w": "2", "l": "0.15", "nf": "4"}, {})
    assert four == pytest.approx(4 * (0.5 + 0.6) * (0.15 + 0.6))
    resistor = area.device_area("sky130_fd_pr__res_high_po_0p69", {"l": "4"}, {})
    assert resistor == pytest.approx((0.69 + 0.6) * (4 + 3.2))


def test_footprint_follows_parameters(tmp_path):
    print("an inverter placed with wider devices than its defaults")
    netlist = tmp_path / "cells.sp"
    netlist.write_text(
        "* cells\n"
        ".subckt inv a y vdd vss wn=0.42 wp=0.84\n"
        "xp y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15\n"
        "xn y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 $ comment\n"
        "cw y vss 1f\n"
        ".ends inv\n"
        ".subckt top a y vdd vss\n"
        "xa a b vdd vss inv\n"
        "xb b y vdd vss\n"
        "+ inv wn=1 wp=2\n"
        ".ends top\n")
    cells = area.read_subcircuits([netlist])
    total, devices = area.footprint("top", cells)
    expected = ((0.84 + 0.6) + (0.42 + 0.6) + (2 + 0.6) + (1 + 0.6)) * 0.75
    assert devices == 4
    assert total == pytest.approx(expected)


def test_unknown_subcircuit_fails(tmp_path):
    print("a netlist that places a cell nobody defines")
    netlist = tmp_path / "top.sp"
    netlist.write_text(".subckt top a vdd vss\nxa a vdd vss missing\n.ends top\n")
    with pytest.raises(area.AreaError):
        area.footprint("top", area.read_subcircuits([netlist]))


def test_margin_both_sides():
    print("margins of an upper and a lower limit, met and missed")
    assert float(datasheet.margin({"max": 10}, "8.5")) == pytest.approx(1.5)
    assert float(datasheet.margin({"max": 10}, "12")) == pytest.approx(-2)
    assert float(datasheet.margin({"min": 10}, "12")) == pytest.approx(2)
    assert float(datasheet.margin({"min": 10}, "8")) == pytest.approx(-2)
    assert datasheet.margin({"max": 10}, "") == ""


def test_garbled_table_fails(tmp_path):
    print("a results table with a short row")
    table = tmp_path / "table.md"
    table.write_text("| Row | Limit |\n|---|---|\n| a | b |\n")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.results(table)
    with pytest.raises(datasheet.DatasheetError):
        datasheet.results(tmp_path / "missing.md")
