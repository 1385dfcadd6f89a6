"""Tests of the read device count"""

from pathlib import Path

import pytest

from meetmargin import devices

CASES = Path(__file__).parent / "cases"


def test_counts_each_read_device_and_the_wrong_model():
    result = devices.count(CASES / "read_devices.sp")
    assert result["gc_cell"] == (1, 0)
    assert result["gc_timing_cell"] == (2, 0)
    assert result["gc_array"] == (3, 1)


def test_drain_and_source_in_either_order():
    words = "X1 rwlb1 sn1 rbl1 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1".split()
    assert devices.read_devices([words]) == ["sky130_fd_pr__nfet_01v8_lvt"]
    words = "X1 rbl1 sn1 rwlb1 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1".split()
    assert devices.read_devices([words]) == ["sky130_fd_pr__nfet_01v8_lvt"]


def test_storage_capacitor_and_write_device_are_not_read_devices():
    lines = ["X2 vss sn0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=1",
             "X4 sn0 wwlb0 wbl0 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5"]
    assert devices.read_devices([line.split() for line in lines]) == []


def test_missing_cell_fails(tmp_path):
    netlist = tmp_path / "netlist.sp"
    netlist.write_text(f".include {CASES / 'read_devices_timing.sp'}\n")
    with pytest.raises(devices.DeviceError, match="gc_cell"):
        devices.count(netlist)


def test_missing_include_fails(tmp_path):
    netlist = tmp_path / "netlist.sp"
    netlist.write_text(".include nowhere.sp\n")
    with pytest.raises(devices.DeviceError, match="missing"):
        devices.count(netlist)


def test_cell_without_read_device_fails(tmp_path):
    netlist = tmp_path / "netlist.sp"
    netlist.write_text(CASES.joinpath("read_devices.sp").read_text()
                       .replace("rbl", "xbl").replace("read_devices_timing.sp",
                                                      str(CASES / "read_devices_timing.sp")))
    with pytest.raises(devices.DeviceError, match="no read device"):
        devices.count(netlist)
