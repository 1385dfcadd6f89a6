"""Tests of the model's parameter file, its measurements and its hold in Icarus"""

import numpy as np
import pytest

from meetmargin import model, model_params, retention, wave

VDD = 1.8


def synthetic(idle_rise=0.2, disturb_rise=0.4, cap=5e-15):
    """Parameters whose 0 rises at a fixed rate and whose read of a 0 fails at 1.3 V.

    The bitline falls 0.5 V per volt of SN above 1.0 V, and code 11 with half off sits at
    1.65 V, so the read flips where SN reaches 1.3 V.
    """
    levels = np.arange(0.0, 2.2001, 0.01)
    ones = levels > 1.5
    idle = np.where(ones, 0.0, -idle_rise * cap)
    disturb = np.where(ones, 0.0, -disturb_rise * cap)
    ramp = np.linspace(0.9, 1.9, 11)
    bitline = 1.8 - 0.5 * np.clip(ramp - 1.0, 0, None)
    codes = np.arange(16)
    return {
        "vdd": VDD, "temp": 27.0, "sn_one": 1.9, "sn_zero": 0.9, "access_ns": 3.0,
        "wbl_high_ns": 8.0, "background_ones": 1.9, "background_zeros": 0.9,
        "leak_idle": (levels, idle), "leak_disturb": (levels, disturb),
        "c_sn": (levels[::10], np.full(len(levels[::10]), cap)),
        "rbl_ones": (ramp, bitline), "rbl_zeros": (ramp, bitline),
        "vref_half0": (codes, 1.32 + 0.03 * codes),
        "vref_half1": (codes, 1.305 + 0.03 * codes),
    }


def test_bitline_table_is_the_tap_plus_the_held_input():
    print("a linear ramp of latch inputs around a 1.7 V tap")
    levels = np.linspace(1.0, 1.9, 8)
    inputs = -0.3 * (levels - 1.0)
    grid, bitline = model_params.bitline_tables(levels, inputs, 1.7, VDD)
    assert np.interp(1.5, grid, bitline) == pytest.approx(1.7 - 0.15, abs=1e-6)
    assert grid[0] == pytest.approx(1.0) and grid[-1] == pytest.approx(1.9)


def test_bitline_table_refuses_a_falling_ramp():
    print("ramp levels that fall")
    with pytest.raises(model_params.ModelError):
        model_params.bitline_tables([1.9, 1.0], [0.0, 0.1], 1.7, VDD)


def test_energy_of_a_known_current():
    print("1 uA drawn for the whole window of one cycle")
    time = np.linspace(0, 200e-9, 2001)
    current = np.full_like(time, -1e-6)
    waves = wave.Waves(["time", "i(vmacro)"], np.column_stack([time, current]))
    energy = model_params.energy(waves, "i(vmacro)", VDD, 0, 1)
    assert energy == pytest.approx(1e-6 * 50e-9 * VDD * 1e12, rel=1e-3)
    print("the same current given back must fail")
    waves = wave.Waves(["time", "i(vmacro)"], np.column_stack([time, -current]))
    with pytest.raises(model_params.ModelError):
        model_params.energy(waves, "i(vmacro)", VDD, 0, 1)


def test_high_time_of_a_pulse():
    print("a 7.5 ns pulse from 30 ns")
    time = np.linspace(0, 100e-9, 10001)
    level = np.where((time >= 30e-9) & (time < 37.5e-9), VDD, 0.0)
    waves = wave.Waves(["time", "v(wbl)"], np.column_stack([time, level]))
    assert model_params.high_time(waves, "v(wbl)", VDD / 2, 0, 100e-9) == pytest.approx(7.5e-9, abs=2e-11)
    with pytest.raises(model_params.ModelError):
        model_params.high_time(waves, "v(wbl)", VDD / 2, 50e-9, 100e-9)


def test_model_error_in_both_orders():
    print("a model 10 % long, then 30 % short")
    assert retention.model_error(110.0, 100.0) == pytest.approx(10.0)
    assert retention.model_error(70.0, 100.0) == pytest.approx(30.0)
    with pytest.raises(retention.RetentionError):
        retention.model_error(100.0, 0.0)
    with pytest.raises(retention.RetentionError):
        retention.model_error(float("nan"), 100.0)


def test_parameter_file_round_trip(tmp_path):
    print("write a parameter file and read it back")
    path = tmp_path / "params.txt"
    model_params.write(path, synthetic(), ["synthetic"])
    params = model_params.read(path)
    assert params["sn_one"] == pytest.approx(1.9)
    assert np.allclose(params["leak_idle"][1], synthetic()["leak_idle"][1])


def test_garbled_and_short_parameter_files_fail(tmp_path):
    print("a garbled number, then a missing table")
    path = tmp_path / "params.txt"
    model_params.write(path, synthetic())
    path.write_text(path.read_text().replace("sn_one 1.9", "sn_one 1.9x"))
    with pytest.raises(model_params.ModelError):
        model_params.read(path)
    params = synthetic()
    del params["c_sn"]
    model_params.write(path, params)
    with pytest.raises(model_params.ModelError):
        model_params.read(path)
    with pytest.raises(model_params.ModelError):
        model_params.read(tmp_path / "absent.txt")


def test_model_hold_of_a_known_drift(tmp_path):
    print("a 0 rising 0.2 V/s idle and 0.4 V/s disturbed fails at 1.3 V")
    path = tmp_path / "params.txt"
    model_params.write(path, synthetic())
    idle = model.hold_retention(tmp_path, path, 11, 0, disturb=False)
    disturb = model.hold_retention(tmp_path, path, 11, 0, disturb=True)
    assert idle == pytest.approx(2.0, rel=0.01)
    assert disturb == pytest.approx(1.0, rel=0.01)


def test_model_refuses_a_garbled_file(tmp_path):
    print("a parameter line the model cannot parse")
    path = tmp_path / "params.txt"
    model_params.write(path, synthetic())
    path.write_text(path.read_text() + "leak_idle 2.3 1e-15 7\n")
    with pytest.raises(model.ModelRunError):
        model.hold_retention(tmp_path, path, 11, 1, disturb=False)
    with pytest.raises(model.ModelRunError):
        model.hold_retention(tmp_path, tmp_path / "absent.txt", 11, 1, disturb=False)


def test_model_standby_power_of_known_energies(tmp_path):
    print("16 refreshes of 10 pJ and a 40 pJ burst each 50 us over 0.5 uW of leakage")
    from meetmargin import standby
    params = synthetic(idle_rise=0.0, disturb_rise=0.0)
    params.update(e_refresh_pj=10.0, e_burst_pj=40.0, p_idle_uw=0.5)
    path = tmp_path / "params.txt"
    model_params.write(path, params)
    power, errors = standby.standby_power(tmp_path, path, 50e-6, 11, 0)
    assert errors == 0
    assert power == pytest.approx(4.5, rel=1e-3)
    print("the same without the burst's energy")
    del params["e_burst_pj"]
    model_params.write(path, params)
    power, errors = standby.standby_power(tmp_path, path, 50e-6, 11, 0)
    assert power == pytest.approx(3.7, rel=1e-3)


def clocked(outputs):
    """Clock rising at each period and one output per entry of outputs: (cycle, delay) or None."""
    time = np.linspace(0, 300e-9, 30001)
    clock = np.zeros_like(time)
    for cycle in range(5):
        rise = (cycle + 1) * 50e-9
        clock = np.where((time >= rise) & (time < rise + 25e-9), VDD, clock)
    columns = [time, clock]
    names = ["time", "v(clk)"]
    for index, edge in enumerate(outputs):
        level = np.zeros_like(time)
        if edge is not None:
            cycle, delay = edge
            level = np.where(time >= (cycle + 1) * 50e-9 + delay, VDD, 0.0)
        names.append(f"v(dout{index})")
        columns.append(level)
    return wave.Waves(names, np.column_stack(columns))


def test_access_time_is_the_last_output_edge():
    print("two outputs rising 2 ns and 3 ns after the clock of cycle 1")
    waves = clocked([(1, 2e-9), (1, 3e-9)])
    assert model_params.access_time(waves, VDD, [1]) == pytest.approx(3e-9, abs=2e-11)


def test_access_time_takes_the_next_read_that_moves():
    print("no output moves in cycle 1, one moves 2.5 ns into cycle 3")
    waves = clocked([(3, 2.5e-9)])
    assert model_params.access_time(waves, VDD, [1, 3]) == pytest.approx(2.5e-9, abs=2e-11)
    with pytest.raises(model_params.ModelError):
        model_params.access_time(waves, VDD, [1, 2])
