"""Tests of the retention measurement"""

import numpy as np
import pytest

from meetmargin import retention, wave

TRIP = 1.3


def hold_record(one_tau, zero_rate, disturb_rate, stop=1e-3):
    """Exponential decay of a 1 from 1.8 V and linear rises of a 0 from 0.9 V."""
    time = np.linspace(0, stop, 2001)
    one = 1.8 * np.exp(-time / one_tau)
    zero = 0.9 + zero_rate * time
    disturb = 0.9 + disturb_rate * time
    data = np.column_stack([time, one, zero, disturb])
    return wave.Waves(["time", "v(xone.sn)", "v(xzero.sn)", "v(xdisturb.sn)"], data)


def test_first_crossing_of_a_known_decay():
    print("a 1 decaying with a 1 ms time constant")
    results = retention.figures(hold_record(1e-3, 100.0, 200.0, stop=5e-3), TRIP, TRIP, 1.8, 0.9)
    expected = -1e-3 * np.log(TRIP / 1.8) * 1e6
    assert results["retention_idle_us"] == pytest.approx(expected, rel=1e-3)


def test_smaller_of_the_two_levels_in_both_orders():
    print("the 0 first, then the 1 first")
    # the 0 reaches the trip first: 0.4 V at 2000 V/s is 200 us
    results = retention.figures(hold_record(10e-3, 2000.0, 2000.0), TRIP, TRIP, 1.8, 0.9)
    assert results["retention_us"] == pytest.approx(200.0, rel=1e-2)

    # the 1 reaches the trip first, after 65 us, and the 0 after 400 us
    results = retention.figures(hold_record(0.2e-3, 1000.0, 1000.0), TRIP, TRIP, 1.8, 0.9)
    assert results["retention_us"] == pytest.approx(-0.2e-3 * np.log(TRIP / 1.8) * 1e6, rel=1e-2)


def test_write_disturb_sets_the_figure_when_it_is_worse():
    print("a 0 under write disturb rising four times faster")
    results = retention.figures(hold_record(10e-3, 1000.0, 4000.0), TRIP, TRIP, 1.8, 0.9)
    assert results["retention_disturb_us"] == pytest.approx(100.0, rel=1e-2)
    assert results["retention_idle_us"] == pytest.approx(400.0, rel=1e-2)
    assert results["retention_us"] == results["retention_disturb_us"]


def test_a_resting_one_gives_its_margin():
    print("a 1 that rests above its trip")
    results = retention.figures(hold_record(1e3, 1000.0, 1000.0), TRIP, TRIP, 1.8, 0.9)
    assert results["retention_us"] == pytest.approx(400.0, rel=1e-2)
    assert results["one_margin_mv"] == pytest.approx((1.8 * np.exp(-1e-6) - TRIP) * 1e3, rel=1e-4)


@pytest.mark.parametrize("rates", [(0.0, 1000.0), (1000.0, 0.0)])
def test_a_zero_that_never_crosses_fails(rates):
    print(f"a 0 rising at {rates[0]} V/s idle and {rates[1]} V/s disturbed")
    with pytest.raises(retention.RetentionError):
        retention.figures(hold_record(1e3, *rates), TRIP, TRIP, 1.8, 0.9)


def test_each_level_crosses_its_own_trip():
    print("trips of 1.5 V and 1.0 V, in both orders")
    # a 1 with a 1 ms time constant and a 0 rising at 100 V/s, against trips set apart
    one_trip, zero_trip = 1.5, 1.0
    record = hold_record(1e-3, 100.0, 100.0, stop=10e-3)
    results = retention.figures(record, one_trip, zero_trip, 1.8, 0.9)
    expected_one = -1e-3 * np.log(one_trip / 1.8) * 1e6
    assert results["retention_us"] == pytest.approx(expected_one, rel=1e-3)
    # swapped, the 1 reaches 1.0 V only after 588 us and the 0 reaches 1.5 V after 6 ms
    results = retention.figures(record, zero_trip, one_trip, 1.8, 0.9)
    assert results["retention_us"] == pytest.approx(-1e-3 * np.log(zero_trip / 1.8) * 1e6, rel=1e-3)


def test_code_placement_in_half_steps():
    lsb = 0.03
    tap0 = 1.35
    # midpoint exactly on tap 7
    assert retention.place(tap0 + 7.5 * lsb, tap0 + 6.5 * lsb, tap0, lsb) == (7, 0)
    # midpoint half an LSB below tap 7: code 7 with half
    assert retention.place(tap0 + 7.0 * lsb, tap0 + 6.0 * lsb, tap0, lsb) == (7, 1)
    # order of the levels does not matter
    assert retention.place(tap0 + 6.0 * lsb, tap0 + 7.0 * lsb, tap0, lsb) == (7, 1)
    # clamped at both ends: the lowest setting is code 0 with half
    assert retention.place(tap0 - lsb, tap0 - lsb, tap0, lsb) == (0, 1)
    assert retention.place(tap0 + 20 * lsb, tap0 + 20 * lsb, tap0, lsb) == (15, 0)
    # a 0 far above tap 15 counts as just above it, as the search sees it
    assert retention.place(tap0 + 5 * lsb, tap0 + 40 * lsb, tap0, lsb) == (10, 0)
    with pytest.raises(retention.RetentionError):
        retention.place(1.0, 1.0, tap0, 0.0)


def test_pwl_moves_at_falling_edges():
    text = retention.pwl([0, 1, 1, 0], 1.8)
    values = [float(field) for field in text[4:-1].split()]
    times, levels = values[0::2], values[1::2]
    assert times[1] == pytest.approx(0.5 * retention.PERIOD)
    assert levels[0] == 0 and levels[-1] == 0 and max(levels) == pytest.approx(1.8)
    assert all(b >= a for a, b in zip(times, times[1:]))


def test_missing_environment_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    assert retention.main() == 2


def test_trip_from_a_ramp_of_reads():
    print("a latch input falling linearly through zero at 1.55 V")
    levels = np.linspace(1.0, 1.9, 8)
    inputs = (1.55 - levels) * 0.5
    reads = levels > 1.55
    assert retention.trip_from_ramp(levels, reads, inputs, "test") == pytest.approx(1.55, abs=1e-4)


def test_trip_with_an_offset_inside_the_bracket():
    print("the decision flips where both inputs are still positive")
    levels = np.linspace(1.0, 1.9, 8)
    inputs = (1.75 - levels) * 0.5
    reads = levels > 1.55
    level = retention.trip_from_ramp(levels, reads, inputs, "test")
    assert levels[4] < level < levels[5]


@pytest.mark.parametrize("reads", [[0] * 8, [1] * 8, [0, 0, 1, 0, 1, 1, 1, 1]])
def test_a_ramp_that_does_not_bracket_once_fails(reads):
    print(f"reads {reads}")
    levels = np.linspace(1.0, 1.9, 8)
    with pytest.raises(retention.RetentionError):
        retention.trip_from_ramp(levels, np.array(reads, bool), 1.55 - levels, "test")


def test_second_hold_reaches_past_the_last_crossing(monkeypatch):
    print("a disturbed 0 crossing at 40 ms and an idle 0 at 90 ms, found in both orders")
    for first, last in ((0.04, 0.09), (0.09, 0.04)):
        records = []
        monkeypatch.setattr(retention, "hold", lambda workdir, one, zero, record, name="hold":
                            records.append(record) or record)
        monkeypatch.setattr(retention, "crossings", lambda waves, trip_one, trip_zero:
                            {"one": None, "zero": last, "zero_disturb": first})
        retention.hold_to_crossing(None, {"one": 1.7, "zero": 0.8}, 1.5, 1.5)
        assert records[0] == retention.HOLD
        assert records[1] == pytest.approx(1.5 * 0.09)
