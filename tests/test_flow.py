"""Tests of the flow bench's report parsing"""

import json
import subprocess
from pathlib import Path

import pytest

from meetmargin import burst, flow

ROOT = Path(__file__).resolve().parent.parent

STA_LOG = """\
Startpoint: code[2]$_SDFFE_NN0P_
Endpoint: code[2] (output port clocked by clk)
            2.466   slack (MET)
unannotated_loads 0
endpoints 138
setup_slack 2.465933305126266
hold_slack 0.5939018334112525
"""

ROUTE_LOG = """\
[INFO DRT-0194] Start detail routing.
[INFO DRT-0199]   Number of violations = 126.
[INFO DRT-0199]   Number of violations = 31.
[INFO DRT-0199]   Number of violations = {final}.
[INFO DRT-0198] Complete detail routing.
[INFO ANT-0002] Found 0 net violations.
[INFO ANT-0001] Found 0 pin violations.
[INFO ANT-0002] Found {nets} net violations.
[INFO ANT-0001] Found {pins} pin violations.
"""

DRC_ENTRY = """\
violation type: Short
\tsrcs: net _123_ net _456_
\tbbox = ( 10.1, 20.2 ) - ( 10.3, 20.4 ) on Layer met1
"""

CONFIG = """\
LIB_DIR := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(LIB_DIR)/slow.lib
export FAST_LIB_FILES = $(LIB_DIR)/fast.lib
"""


def test_sta_known_answer():
    print("reading a timing log with both slacks")
    setup, hold = flow.parse_sta(STA_LOG)
    assert setup == pytest.approx(2.4659333)
    assert hold == pytest.approx(0.5939018)


@pytest.mark.parametrize("broken", [
    STA_LOG.replace("hold_slack 0.5939018334112525\n", ""),
    STA_LOG.replace("setup_slack 2.465933305126266", "setup_slack INF"),
    STA_LOG.replace("setup_slack 2.465933305126266", "setup_slack 1e+30"),
    STA_LOG.replace("endpoints 138", "endpoints 0"),
    STA_LOG.replace("unannotated_loads 0", "unannotated_loads 3"),
    STA_LOG + "Warning: There are 4 unconstrained endpoints.\n",
    STA_LOG + "hold_slack 0.1\n",
    "",
])
def test_sta_broken_log_fails(broken):
    print("reading a timing log that must be refused")
    with pytest.raises(flow.FlowError):
        flow.parse_sta(broken)


def test_drc_known_answer():
    print("counting detailed-route violations")
    assert flow.parse_drc("", ROUTE_LOG.format(final=0, nets=0, pins=0)) == 0
    assert flow.parse_drc(DRC_ENTRY * 2, ROUTE_LOG.format(final=2, nets=0, pins=0)) == 2


@pytest.mark.parametrize("report, log", [
    (DRC_ENTRY, ROUTE_LOG.format(final=0, nets=0, pins=0)),
    ("", ROUTE_LOG.format(final=3, nets=0, pins=0)),
    ("garbage line\n", ROUTE_LOG.format(final=0, nets=0, pins=0)),
    ("", ""),
    ("", ROUTE_LOG.format(final=0, nets=0, pins=0).replace("[INFO DRT-0198] Complete detail routing.\n", "")),
])
def test_drc_inconsistent_fails(report, log):
    print("refusing a DRC report that disagrees with its log")
    with pytest.raises(flow.FlowError):
        flow.parse_drc(report, log)


def test_antenna_takes_last_check():
    print("counting antenna violations of the last check")
    assert flow.parse_antenna(ROUTE_LOG.format(final=0, nets=0, pins=0)) == 0
    assert flow.parse_antenna(ROUTE_LOG.format(final=0, nets=2, pins=3)) == 3
    with pytest.raises(flow.FlowError):
        flow.parse_antenna("[INFO DRT-0198] Complete detail routing.\n")


def test_missing_reports_fail(tmp_path):
    print("refusing a flow folder without reports")
    with pytest.raises(flow.FlowError):
        flow.route_violations(tmp_path)
    with pytest.raises(flow.FlowError):
        flow.area(tmp_path)


def test_area(tmp_path):
    print("reading the routed area")
    assert flow.parse_area(json.dumps({"finish__design__instance__area": 5617.89})) == 5617.89
    with pytest.raises(flow.FlowError):
        flow.parse_area("{\"finish__design__die__area\": 10015}")
    with pytest.raises(flow.FlowError):
        flow.parse_area("not json")


def test_corner_libraries(monkeypatch):
    print("reading the corner libraries from the configuration")
    monkeypatch.setenv("PDK_ROOT", "/kit")
    libraries = flow.corner_libraries(CONFIG)
    assert str(libraries["slow"]) == "/kit/sky130A/libs.ref/sky130_fd_sc_hd/lib/slow.lib"
    assert str(libraries["fast"]) == "/kit/sky130A/libs.ref/sky130_fd_sc_hd/lib/fast.lib"
    with pytest.raises(flow.FlowError):
        flow.corner_libraries(CONFIG.replace("export FAST_LIB_FILES", "# FAST_LIB_FILES"))


def test_flow_configuration_names_real_libraries():
    print("checking that the committed configuration names the kit's files")
    for corner, library in flow.corner_libraries().items():
        assert library.is_file(), f"{corner}: {library}"


# Burst energy parsing
BENCH_LOG = """\
burst: calibrated in 30 cycles, code 8 half 1
burst: 16 rows refreshed
burst_cycles 17
burst_window_ns 850.000
"""

POWER_LOG = """\
Annotated 1945 pin activities.
vcd          1945
unannotated     0
Group                    Internal    Switching      Leakage        Total
                            Power        Power        Power        Power (Watts)
------------------------------------------------------------------------
Sequential           6.614159e-05 3.284676e-06 6.378148e-10 6.942691e-05  39.9%
Combinational        1.233421e-05 7.471598e-06 1.362699e-09 1.980716e-05  11.4%
Clock                4.242708e-05 4.241442e-05 5.538086e-10 8.484205e-05  48.7%
Macro                0.000000e+00 0.000000e+00 0.000000e+00 0.000000e+00   0.0%
Pad                  0.000000e+00 0.000000e+00 0.000000e+00 0.000000e+00   0.0%
------------------------------------------------------------------------
Total                1.209028e-04 5.317069e-05 2.554313e-09 1.740761e-04 100.0%
"""


def test_bench_known_answer():
    print("reading the burst testbench's output")
    assert burst.parse_bench(BENCH_LOG, "burst") == (17, 850.0)


@pytest.mark.parametrize("broken", [
    BENCH_LOG.replace("burst_window_ns 850.000", "burst_window_ns 860.000"),
    BENCH_LOG.replace("burst_cycles 17\n", ""),
    BENCH_LOG + "burst: FAIL busy still high after 40 cycles\n",
    BENCH_LOG.replace("burst_cycles 17", "burst_cycles x"),
    "",
])
def test_bench_broken_output_fails(broken):
    print("refusing testbench output that must fail")
    with pytest.raises(burst.BurstError):
        burst.parse_bench(broken, "burst")


def test_power_known_answer():
    print("reading a power report")
    groups = burst.parse_power(POWER_LOG)
    assert groups["Total"][3] == pytest.approx(1.740761e-4)
    assert groups["Clock"][3] == pytest.approx(8.484205e-5)


@pytest.mark.parametrize("broken", [
    POWER_LOG.replace("unannotated     0", "unannotated     12"),
    POWER_LOG.replace("vcd          1945", "vcd          0"),
    POWER_LOG.replace("Total                1.209028e-04", "Total                nan?"),
    POWER_LOG.replace("Total ", "Sum "),
    POWER_LOG.replace("1.740761e-04 100.0%", "0.000000e+00 100.0%"),
    "",
])
def test_power_broken_report_fails(broken):
    print("refusing a power report that must fail")
    with pytest.raises(burst.BurstError):
        burst.parse_power(broken)


def test_burst_testbench_on_rtl(tmp_path):
    print("running the burst testbench on the RTL in Icarus")
    models = burst.kit_folder() / "verilog"
    subprocess.run(["iverilog", "-g2012", "-DFUNCTIONAL", f"-DUNIT_DELAY={burst.UNIT_DELAY}",
                    "-s", burst.TOP, "-o", str(tmp_path / "rtl.vvp"), str(burst.TESTBENCH),
                    str(ROOT / "rtl" / "gc_ctrl.sv"), str(models / "primitives.v"),
                    str(models / "sky130_fd_sc_hd.v")], check=True)
    result = subprocess.run(["vvp", "-n", str(tmp_path / "rtl.vvp"), f"+vcd={tmp_path / 'b.vcd'}"],
                            capture_output=True, text=True, check=True)
    print(result.stdout)
    cycles, length = burst.parse_bench(result.stdout, "burst")
    assert "16 rows refreshed" in result.stdout
    assert 16 < cycles <= 20
    assert (tmp_path / "b.vcd").stat().st_size > 0


def test_missing_flow_fails(tmp_path):
    print("refusing a flow folder without a routed netlist")
    assert burst.main(["--flow", str(tmp_path), "--work", str(tmp_path / "work")]) == 1


DIODE_WARNINGS = ("Warning 1648: 6_final.spef line 9313, instance ANTENNA_1:DIODE not found.\n"
                  "Warning 1650: 6_final.spef line 9318, net ANTENNA_1 not found.\n")


def test_sta_passes_warnings_on_placed_diodes_only():
    print("SPEF names of antenna diodes that the routed netlist leaves out")
    diodes = flow.antenna_diodes("COMPONENTS 2 ;\n    - ANTENNA_1 sky130_fd_sc_hd__diode_2 + PLACED"
                                 " ( 68540 38080 ) N ;\n    - _10_ sky130_fd_sc_hd__inv_2 + PLACED"
                                 " ( 1 2 ) N ;\nEND COMPONENTS\n")
    assert diodes == {"ANTENNA_1"}
    setup, hold = flow.parse_sta(DIODE_WARNINGS + STA_LOG, diodes)
    assert setup == pytest.approx(2.465933305126266)
    with pytest.raises(flow.FlowError):
        flow.parse_sta(DIODE_WARNINGS + STA_LOG)
    with pytest.raises(flow.FlowError):
        flow.parse_sta(DIODE_WARNINGS.replace("ANTENNA_1", "_10_") + STA_LOG, diodes)
