"""Tests of the macro bench measurement"""

import struct

import numpy as np
import pytest

from meetmargin import macro, wave

VDD = 1.8
PERIOD = 50e-9
EDGE = 0.1e-9
STEP = 0.05e-9
LSB = 0.032
TAP0 = VDD - 15 * LSB
STEP_HELD = 0.02


class Record:
    """Piecewise-linear vectors on one time grid, built from level changes."""

    def __init__(self, cycles):
        self.stop = cycles * PERIOD
        self.knots = {}

    def set(self, name, when, value):
        self.knots.setdefault(name, []).append((when, value))

    def waves(self):
        time = np.arange(0, self.stop, STEP)
        names = ["time"]
        columns = [time]
        for name, knots in self.knots.items():
            knots = sorted(knots, key=lambda knot: knot[0])
            level = knots[0][1]
            points_t, points_v = [0.0], [level]
            for when, value in knots[1:]:
                points_t += [when, when + EDGE]
                points_v += [level, value]
                level = value
            names.append(f"v({name})")
            columns.append(np.interp(time, points_t, points_v))
        return wave.Waves(names, np.column_stack(columns))


def rise(cycle):
    return (cycle + 1) * PERIOD


def build(access=(3e-9, 3e-9), gaps=(1e-9, 2e-9), one=VDD - 0.30, zero=VDD - 0.01,
          code_level=None, flip=None, half=True, early_zero=None, cal_fail=False, dip=None):
    """A short record: two calibration reads, two writes, two reads and a refresh."""
    record = Record(10)
    for name in ["clk", "rst_n", "cal_done", "cal_fail", "done", "ce", "we", "rfsh", "rwe", "rdin", "half",
                 "xmacro.sae"] + [f"a{i}" for i in range(4)] + [f"code{i}" for i in range(4)] \
            + [f"din{i}" for i in range(16)] + [f"dout{i}" for i in range(16)] \
            + ["xmacro.wbl0", "xmacro.wbl1", "xmacro.wbl16"]:
        record.set(name, 0.0, 0.0)
    for name in [f"xmacro.rwlb{i}" for i in range(16)] + [f"xmacro.wwlb{i}" for i in range(16)] \
            + ["xmacro.xcol16.rhold", "vdd"]:
        record.set(name, 0.0, VDD)
    record.set("xmacro.xref.t0", 0.0, TAP0)
    record.set("xmacro.xref.t15", 0.0, VDD)
    midpoint = (one + zero) / 2 if code_level is None else code_level
    record.set("xmacro.vref", 0.0, midpoint)
    if dip is not None:
        cycle, depth, length = dip
        fall = rise(cycle) - PERIOD / 2
        record.set("xmacro.vref", fall + 0.5e-9, midpoint - depth)
        record.set("xmacro.vref", fall + 0.5e-9 + length, midpoint)
    record.set("xmacro.xcol16.vhold", 0.0, midpoint + STEP_HELD)

    # clock, rising at the end of each period
    for cycle in range(8):
        record.set("clk", rise(cycle), VDD)
        record.set("clk", rise(cycle) + PERIOD / 2, 0.0)
    record.set("rst_n", 0.5 * PERIOD, VDD)

    def inputs(cycle, ce=1, we=0, rfsh=0, addr=0, din=0):
        when = rise(cycle) - PERIOD / 2 + 1e-9
        record.set("ce", when, VDD * ce)
        record.set("we", when, VDD * we)
        record.set("rfsh", when, VDD * rfsh)
        for index in range(4):
            record.set(f"a{index}", when, VDD * ((addr >> index) & 1))
        for index in range(16):
            record.set(f"din{index}", when, VDD * ((din >> index) & 1))

    def sense(cycle, level):
        record.set("xmacro.sae", rise(cycle) + 3e-9, VDD)
        record.set("xmacro.sae", rise(cycle) + 6e-9, 0.0)
        record.set("xmacro.xcol16.rhold", rise(cycle) + 2e-9, level)
        record.set("xmacro.xcol16.rhold", rise(cycle) + 8e-9, VDD)

    def read(cycle, addr, data, delay):
        record.set(f"xmacro.rwlb{addr}", rise(cycle) + 2e-9, 0.4)
        record.set(f"xmacro.rwlb{addr}", rise(cycle) + 4e-9, VDD)
        for index in range(16):
            record.set(f"dout{index}", rise(cycle) + 2e-9 + delay, VDD * ((data >> index) & 1))

    def write(cycle, addr, gap, column="xmacro.wbl0"):
        record.set(column, rise(cycle) + 4e-9, VDD)
        record.set(f"xmacro.wwlb{addr}", rise(cycle) + 5e-9, 0.0)
        record.set(f"xmacro.wwlb{addr}", rise(cycle) + 10e-9, VDD)
        record.set(column, rise(cycle) + 10e-9 + gap, 0.0)

    # calibration: replica 1 on row 0, replica 0 on row 1, and an earlier search read of the 0
    if early_zero is not None:
        inputs(0, addr=1)
        sense(0, early_zero)
    inputs(1, addr=0)
    sense(1, one)
    inputs(2, addr=1)
    sense(2, zero)
    record.set("cal_done", rise(2) + PERIOD / 2, VDD)
    record.set("cal_fail", rise(2) + PERIOD / 2, VDD * cal_fail)
    record.set("half", rise(2) + PERIOD / 2, VDD * half)

    # writes, reads and a refresh
    inputs(3, we=1, addr=2, din=0x5555)
    write(3, 2, gaps[0])
    inputs(4, we=1, addr=3, din=0xAAAA)
    write(4, 3, gaps[1], column="xmacro.wbl1")
    inputs(5, addr=2)
    read(5, 2, 0x5555 if flip is None else 0x5555 ^ flip, access[0])
    sense(5, one)
    inputs(6, addr=3)
    read(6, 3, 0xAAAA, access[1])
    sense(6, zero)
    inputs(7, rfsh=1, addr=2)
    read(7, 2, 0x5555, 3e-9)
    write(7, 2, 3e-9)
    record.set("done", rise(7) + PERIOD / 2, VDD)
    for name in ("ce", "rfsh"):
        record.set(name, rise(7) + PERIOD / 2 + 1e-9, 0.0)
    return record.waves()


def test_clean_record():
    print("measuring a clean synthetic record")
    results = macro.figures(build())
    assert results["bit_errors"] == 0
    assert results["reads"] == 2
    assert results["refresh_reads"] == 1
    assert results["t_access_ns"] == pytest.approx(3.0, abs=0.1)
    assert results["cal_error_lsb"] == pytest.approx(STEP_HELD / LSB, abs=0.05)
    assert results["sample_step_mv"] == pytest.approx(STEP_HELD * 1e3, abs=0.5)
    assert results["lsb_mv"] == pytest.approx(LSB * 1e3, rel=1e-3)
    assert results["write_gap_ns"] == pytest.approx(1.0, abs=0.1)


def test_cal_fail_follows_the_controller():
    print("cal_fail low, then raised with cal_done")
    assert macro.figures(build())["cal_fail"] == 0
    assert macro.figures(build(cal_fail=True))["cal_fail"] == 1


def test_vref_settling_after_a_dip():
    print("a flat VREF, then a 200 mV dip of 10 ns before the first user read")
    flat = macro.figures(build())
    assert flat["vref_settle_ns"] == pytest.approx(0.0, abs=1e-9)
    assert flat["vref_dip_mv"] == pytest.approx(0.0, abs=1e-6)
    dipped = macro.figures(build(dip=(5, 0.2, 10e-9)))
    assert dipped["vref_settle_ns"] == pytest.approx(10.5, abs=0.1)
    assert dipped["vref_dip_mv"] == pytest.approx(200.0, abs=1.0)


def test_missing_cal_fail_fails():
    waves = build()
    index = waves.names.index("v(cal_fail)")
    waves = wave.Waves(waves.names[:index] + waves.names[index + 1:],
                       np.delete(waves.data, index, axis=1))
    with pytest.raises(wave.WaveError, match="cal_fail"):
        macro.figures(waves)


def test_worst_access_in_both_orders():
    for access in ((2e-9, 5e-9), (5e-9, 2e-9)):
        print(f"access times {access}")
        results = macro.figures(build(access=access))
        assert results["t_access_ns"] == pytest.approx(5.0, abs=0.1)


def test_smallest_write_gap_in_both_orders():
    for gaps in ((0.6e-9, 2e-9), (2e-9, 0.6e-9)):
        print(f"write gaps {gaps}")
        results = macro.figures(build(gaps=gaps))
        assert results["write_gap_ns"] == pytest.approx(0.6, abs=0.1)


def test_bit_errors_are_counted():
    results = macro.figures(build(flip=0x0003))
    assert results["bit_errors"] == 2


def test_calibration_error_and_replica_levels():
    one, zero = VDD - 0.30, VDD - 0.02
    results = macro.figures(build(one=one, zero=zero, code_level=(one + zero) / 2 + 0.5 * LSB - STEP_HELD))
    assert results["cal_error_lsb"] == pytest.approx(0.5, abs=0.02)

    # half kept: tap 0 sits half an LSB low, and the levels are placed on the half-off scale
    # of the string, less the step that the held reference takes as it is sampled
    base = TAP0 + LSB / 2 + STEP_HELD
    assert results["replica_one_lsb"] == pytest.approx((one - base) / LSB, abs=0.02)
    assert results["replica_zero_lsb"] == pytest.approx((zero - base) / LSB, abs=0.02)
    assert results["replica_zero_lsb"] > results["replica_one_lsb"]


def test_replica_level_from_the_last_search_read():
    # an early read of the 0 far from its trip must not move the figure
    plain = macro.figures(build())["replica_zero_lsb"]
    early = macro.figures(build(early_zero=VDD - 0.2))["replica_zero_lsb"]
    assert early == pytest.approx(plain, abs=1e-6)
    assert plain == pytest.approx((VDD - 0.01 - STEP_HELD - TAP0 - LSB / 2) / LSB, abs=0.02)


def test_access_time_tracks_a_doubled_delay():
    short = macro.figures(build(access=(2e-9, 2e-9)))["t_access_ns"]
    long = macro.figures(build(access=(4e-9, 4e-9)))["t_access_ns"]
    assert long == pytest.approx(2 * short, rel=0.05)


def test_unfinished_sequence_fails():
    waves = build()
    waves.data[:, waves.names.index("v(done)")] = 0.0
    with pytest.raises(macro.MacroError, match="never finishes"):
        macro.figures(waves)


def test_read_without_wordline_fails():
    waves = build()
    waves.data[:, waves.names.index("v(xmacro.rwlb3)")] = VDD
    with pytest.raises(macro.MacroError, match="never falls"):
        macro.figures(waves)


def raw_bytes(names, data):
    header = ["Title: test", "Date: now", "Plotname: Transient Analysis", "Flags: real",
              f"No. Variables: {len(names)}", f"No. Points: {len(data)}", "Variables:"]
    header += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    return ("\n".join(header) + "\nBinary:\n").encode() + data.astype("<f8").tobytes()


def test_raw_file_round_trip(tmp_path):
    waves = build()
    path = tmp_path / "macro.raw"
    path.write_bytes(raw_bytes(waves.names, waves.data))
    assert macro.main([str(path)]) == 0


def test_missing_raw_file_fails(tmp_path):
    assert macro.main([str(tmp_path / "absent.raw")]) == 1


def test_garbled_raw_file_fails(tmp_path):
    path = tmp_path / "garbled.raw"
    data = np.array([[0.0, 1.0], [2e-9, 1.0], [1e-9, 1.0]])
    path.write_bytes(raw_bytes(["time", "v(vdd)"], data))
    with pytest.raises(wave.WaveError, match="monotonic"):
        wave.read_raw(path)
    path.write_bytes(raw_bytes(["time", "v(vdd)"], data)[:-8])
    with pytest.raises(wave.WaveError, match="bytes"):
        wave.read_raw(path)
    path.write_bytes(b"Title: nothing\n")
    with pytest.raises(wave.WaveError, match="not a binary raw"):
        wave.read_raw(path)
    assert struct.calcsize("<d") == 8
