"""Tests of the sense path measurement"""

import numpy as np
import pytest

from meetmargin import sense, wave

VDD = 1.8
PERIOD = 50e-9
STEP = 0.1e-9
VREF = 1.65


def build(ones=None, zeros=None, reads_one=None, reads_zero=None, codes=(8, 8), sae=True,
          search=None, raised=(0.70, 0.64), written=None, write=True, data=1):
    """Thirty-one cycles, the replica searches in cycles 2 to 11 and the final reads in 12 and 13."""
    ones = np.full(17, 1.45) if ones is None else np.asarray(ones)
    zeros = np.full(17, 1.78) if zeros is None else np.asarray(zeros)
    reads_one = np.ones(17) if reads_one is None else np.asarray(reads_one)
    reads_zero = np.zeros(17) if reads_zero is None else np.asarray(reads_zero)
    time = np.arange(0, 31 * PERIOD, STEP)
    phase = (time % PERIOD) / PERIOD
    columns = {"v(vdd)": np.full_like(time, VDD),
               "v(clk)": np.where(phase < 0.5, 0.0, VDD),
               "v(sae)": np.zeros_like(time)}
    for column in range(17):
        columns[f"v(xcol{column}.rhold)"] = np.full_like(time, VDD)
        columns[f"v(xcol{column}.vhold)"] = np.full_like(time, VREF)
        name = "v(rdout)" if column == 16 else f"v(dout{column})"
        columns[name] = np.zeros_like(time)
    for bit in range(4):
        columns[f"v(code{bit})"] = np.zeros_like(time)
    columns["v(half)"] = np.zeros_like(time)
    columns["v(din)"] = np.full_like(time, VDD * data)
    columns["v(rdin)"] = np.full_like(time, VDD)

    # row 0 written in cycle 0, each storage node pinned to vdd until WWLB has risen
    written = np.full(17, VDD + 0.1) if written is None else np.asarray(written)
    columns["v(wwlb0)"] = np.full_like(time, VDD)
    pinned = (time >= 0.5 * PERIOD + 2e-9) & (time < 0.5 * PERIOD + 20e-9)
    if write:
        columns["v(wwlb0)"][pinned] = 0.0
    for column in range(17):
        columns[f"v(xcell0_{column}.sn)"] = np.where(time < 0.5 * PERIOD + 21e-9, VDD,
                                                     written[column])

    # raised read wordlines, row 0 read in cycle 12 and row 1 in cycle 13
    columns["v(rwlb0)"] = np.full_like(time, VDD)
    columns["v(rwlb1)"] = np.full_like(time, VDD)
    # each row select falls 2.5 ns after the rising edge, and RWLB is back at vdd by SAE
    for cycle, row, level in ((12, 0, raised[0]), (13, 1, raised[1])):
        start = (cycle + 0.5) * PERIOD
        columns[f"v(rwlb{row})"][(time >= start) & (time < start + 2.8e-9)] = level
        selected = (time >= start) & (time < start + 2.5e-9)
        columns[f"v(rsel{row})"] = np.where(selected, VDD, 0.0)

    # replica searches, each cycle a replica bitline level and its decision
    search = {} if search is None else search
    for cycle in range(2, 12):
        start = (cycle + 0.5) * PERIOD
        inside = (time >= start) & (time < start + PERIOD)
        columns["v(sae)"][inside & (time >= start + 3e-9) & (time < start + 6e-9)] = VDD
        level, read = search.get(cycle, (VDD, 0))
        columns["v(xcol16.rhold)"][inside] = level
        columns["v(rdout)"][inside] = VDD * read

    # cycle k rises at (k + 0.5) periods, its code set at the falling edge before
    for cycle, levels, reads, code in ((12, ones, reads_one, codes[0]),
                                       (13, zeros, reads_zero, codes[1])):
        start = (cycle + 0.5) * PERIOD
        inside = (time >= start) & (time < start + PERIOD)
        if sae:
            columns["v(sae)"][inside & (time >= start + 3e-9) & (time < start + 6e-9)] = VDD
        for column in range(17):
            columns[f"v(xcol{column}.rhold)"][inside] = levels[column]
            name = "v(rdout)" if column == 16 else f"v(dout{column})"
            columns[name][inside] = VDD * reads[column]
        held = (time >= start - PERIOD / 2) & (time < start + PERIOD / 2)
        for bit in range(4):
            columns[f"v(code{bit})"][held] = VDD * ((int(code) >> bit) & 1)
    names = ["time"] + list(columns)
    return wave.Waves(names, np.column_stack([time] + list(columns.values())))


def test_known_answer():
    print("one column near each trip, the replica bracketed between -4 and 6 mV")
    ones = np.full(17, 1.45)
    ones[5] = 1.62
    zeros = np.full(17, 1.78)
    zeros[12] = 1.67
    search = {2: (VREF + 0.040, 0), 3: (VREF - 0.080, 1), 4: (VREF - 0.006, 1),
              5: (VREF + 0.004, 0), 6: (VREF - 0.020, 1), 7: (VREF + 0.200, 0)}
    results = sense.figures(build(ones=ones, zeros=zeros, search=search))
    assert results["errors"] == 0
    assert results["min_input_one_mv"] == pytest.approx(30.0, abs=0.5)
    assert results["min_input_zero_mv"] == pytest.approx(20.0, abs=0.5)
    assert results["min_input_mv"] == pytest.approx(20.0, abs=0.5)
    assert results["cal_code"] == 8
    assert results["replica_offset_above_mv"] == pytest.approx(-4.0, abs=0.1)
    assert results["replica_offset_below_mv"] == pytest.approx(6.0, abs=0.1)


def test_swapped_sign():
    print("a misread 1 above the reference, a misread 1 over 200 mV, a 0 read right below it")
    ones = np.full(17, 1.45)
    ones[7] = 1.70
    zeros = np.full(17, 1.78)
    zeros[2] = 1.62
    reads_one = np.ones(17)
    reads_one[4] = 0
    reads_one[7] = 0
    results = sense.figures(build(ones=ones, zeros=zeros, reads_one=reads_one))
    assert results["errors"] == 2
    assert results["min_input_one_mv"] == pytest.approx(-200.0, abs=0.5)
    assert results["min_input_zero_mv"] == pytest.approx(-30.0, abs=0.5)
    assert results["min_input_mv"] == pytest.approx(-200.0, abs=0.5)


def test_garbled_inputs_fail(tmp_path):
    print("a record without SAE, with two final codes, cut short, and a garbled file")
    with pytest.raises(sense.SenseError, match="no SAE"):
        sense.figures(build(sae=False))
    with pytest.raises(sense.SenseError, match="different codes"):
        sense.figures(build(codes=(8, 9)))
    waves = build()
    short = wave.Waves(waves.names, waves.data[: len(waves.time) // 3])
    with pytest.raises(sense.SenseError, match="rising clock edges"):
        sense.figures(short)
    path = tmp_path / "sense_mc.raw"
    path.write_text("Title: sense_mc\nNo. Variables: 3\nthis is not a record\n")
    assert sense.main([str(path)]) == 1
    assert sense.main([str(tmp_path / "absent.raw")]) == 1


def test_raised_and_written_levels():
    print("raised levels 60 mV apart in both orders, one written 1 30 mV above the rest")
    written = np.full(17, VDD + 0.1)
    written[3] = VDD + 0.13
    results = sense.figures(build(written=written))
    assert results["raised_ones_v"] == pytest.approx(0.70, abs=1e-3)
    assert results["raised_zeros_v"] == pytest.approx(0.64, abs=1e-3)
    assert results["raised_spread_mv"] == pytest.approx(60.0, abs=0.5)
    assert results["written_one_mv"] == pytest.approx(130.0, abs=0.5)
    assert results["coupling_step_mv"] == pytest.approx(130.0, abs=0.5)
    swapped = sense.figures(build(raised=(0.64, 0.70)))
    assert swapped["raised_spread_mv"] == pytest.approx(60.0, abs=0.5)
    assert swapped["written_one_mv"] == pytest.approx(100.0, abs=0.5)
    with pytest.raises(sense.SenseError, match="no write"):
        sense.figures(build(write=False))
    print("a record whose row select never falls")
    waves = build()
    waves.data[:, waves.names.index("v(rsel1)")] = VDD
    with pytest.raises(sense.SenseError, match="never ends its wordline"):
        sense.figures(waves)


def test_row_of_zeros():
    print("row 0 written with zeros beside its replica 1, read right, then with two data columns misread")
    ones = np.full(17, 1.78)
    ones[16] = 1.55
    ones[9] = 1.70
    reads_one = np.zeros(17)
    reads_one[16] = 1
    results = sense.figures(build(ones=ones, reads_one=reads_one, data=0))
    assert results["errors"] == 0
    assert results["row0_ones"] == 0
    assert results["min_input_one_mv"] == pytest.approx(100.0, abs=0.5)
    assert results["min_input_zero_mv"] == pytest.approx(50.0, abs=0.5)
    reads_one[3] = 1
    reads_one[9] = 1
    results = sense.figures(build(ones=ones, reads_one=reads_one, data=0))
    assert results["errors"] == 2
    assert results["min_input_zero_mv"] == pytest.approx(-130.0, abs=0.5)
    full = sense.figures(build())
    assert full["row0_ones"] == 16
    waves = build(data=0)
    index = waves.names.index("v(din)")
    missing = wave.Waves(waves.names[:index] + waves.names[index + 1:],
                         np.delete(waves.data, index, axis=1))
    with pytest.raises(wave.WaveError, match="din"):
        sense.figures(missing)
