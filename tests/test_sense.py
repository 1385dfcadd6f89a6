"""Tests of the sense path measurement"""

import numpy as np
import pytest

from meetmargin import sense, wave

VDD = 1.8
PERIOD = 50e-9
STEP = 0.1e-9
VREF = 1.65


def build(ones=None, zeros=None, reads_one=None, reads_zero=None, codes=(8, 8), sae=True,
          search=None):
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


def test_clean_reads():
    print("seventeen columns reading both levels correctly")
    results = sense.figures(build())
    assert results["errors"] == 0
    assert results["min_input_mv"] == pytest.approx(130.0, abs=0.5)
    assert results["cal_code"] == 8


def test_column_that_misreads_either_level_counts_once():
    reads_one = np.ones(17)
    reads_one[3] = 0
    reads_zero = np.zeros(17)
    reads_zero[3] = 1
    reads_zero[16] = 1
    results = sense.figures(build(reads_one=reads_one, reads_zero=reads_zero))
    assert results["errors"] == 2


def test_smallest_input_in_both_orders():
    ones = np.full(17, 1.45)
    ones[5] = 1.62
    results = sense.figures(build(ones=ones))
    assert results["min_input_mv"] == pytest.approx(30.0, abs=0.5)
    zeros = np.full(17, 1.78)
    zeros[12] = 1.67
    results = sense.figures(build(zeros=zeros))
    assert results["min_input_mv"] == pytest.approx(20.0, abs=0.5)


def test_input_on_the_wrong_side_is_negative():
    print("a 1 held above the reference")
    ones = np.full(17, 1.45)
    ones[7] = 1.70
    results = sense.figures(build(ones=ones))
    assert results["min_input_mv"] == pytest.approx(-50.0, abs=0.5)

    print("a 0 held below the reference")
    zeros = np.full(17, 1.78)
    zeros[2] = 1.62
    results = sense.figures(build(zeros=zeros))
    assert results["min_input_mv"] == pytest.approx(-30.0, abs=0.5)


def test_most_negative_input_in_both_orders():
    print("both levels on the wrong side, the 0 worse")
    ones = np.full(17, 1.45)
    ones[7] = 1.70
    zeros = np.full(17, 1.78)
    zeros[2] = 1.57
    results = sense.figures(build(ones=ones, zeros=zeros))
    assert results["min_input_mv"] == pytest.approx(-80.0, abs=0.5)

    print("both levels on the wrong side, the 1 worse")
    ones[7] = 1.74
    zeros[2] = 1.62
    results = sense.figures(build(ones=ones, zeros=zeros))
    assert results["min_input_mv"] == pytest.approx(-90.0, abs=0.5)


def test_missing_sense_enable_fails():
    with pytest.raises(sense.SenseError, match="no SAE"):
        sense.figures(build(sae=False))


def test_different_final_codes_fail():
    with pytest.raises(sense.SenseError, match="different codes"):
        sense.figures(build(codes=(8, 9)))


def test_short_record_fails():
    waves = build()
    short = wave.Waves(waves.names, waves.data[: len(waves.time) // 3])
    with pytest.raises(sense.SenseError, match="rising clock edges"):
        sense.figures(short)


def test_missing_column_fails():
    waves = build()
    index = waves.names.index("v(xcol9.vhold)")
    names = waves.names[:index] + waves.names[index + 1:]
    data = np.delete(waves.data, index, axis=1)
    with pytest.raises(wave.WaveError, match="xcol9"):
        sense.figures(wave.Waves(names, data))


def test_missing_file_fails(tmp_path):
    assert sense.main([str(tmp_path / "absent.raw")]) == 1


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "sense_mc.raw"
    path.write_text("Title: sense_mc\nNo. Variables: 3\nthis is not a record\n")
    assert sense.main([str(path)]) == 1


def test_misread_with_input_on_the_right_side_is_negative():
    print("a column whose latch reads 0 over a 200 mV input towards 1")
    reads_one = np.ones(17)
    reads_one[4] = 0
    results = sense.figures(build(reads_one=reads_one))
    assert results["errors"] == 1
    assert results["min_input_mv"] == pytest.approx(-200.0, abs=0.5)


def test_replica_offset_bounds():
    print("replica decisions that leave its offset between -4 and 6 mV")
    search = {2: (VREF + 0.040, 0), 3: (VREF - 0.080, 1), 4: (VREF - 0.006, 1),
              5: (VREF + 0.004, 0), 6: (VREF - 0.020, 1), 7: (VREF + 0.200, 0)}
    results = sense.figures(build(search=search))
    assert results["replica_offset_above_mv"] == pytest.approx(-4.0, abs=0.1)
    assert results["replica_offset_below_mv"] == pytest.approx(6.0, abs=0.1)


def test_replica_offset_bound_without_reads_of_one_is_left_out():
    reads_one = np.ones(17)
    reads_one[16] = 0
    results = sense.figures(build(reads_one=reads_one))
    assert results["errors"] == 1
    assert "replica_offset_below_mv" not in results
    assert results["replica_offset_above_mv"] == pytest.approx(200.0, abs=0.5)


def test_missing_search_sense_enable_fails():
    waves = build()
    index = waves.names.index("v(sae)")
    data = waves.data.copy()
    start = (4 + 0.5) * PERIOD
    data[(waves.time >= start) & (waves.time < start + PERIOD), index] = 0.0
    with pytest.raises(sense.SenseError, match="cycle 4 has no SAE"):
        sense.figures(wave.Waves(waves.names, data))
