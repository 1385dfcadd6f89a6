"""Tests of the standby measurement"""

import numpy as np
import pytest

from meetmargin import retention, standby, wave

VDD = 1.8


def record(restored=True, ones=17, refresh_ua=100.0, idle_na=100.0):
    """A refresh drawing a fixed current for 10 ns from 30 ns, then a fixed idle current."""
    time = np.linspace(0, standby.IDLE_RECORD, 200001)
    current = np.where((time >= 30e-9) & (time < 40e-9), -refresh_ua * 1e-6, -idle_na * 1e-9)
    names = ["time", "i(vmacro)"]
    columns = [time, current]
    for column in range(retention.COLUMNS):
        names.append(f"v({retention.storage_node(0, column)})")
        columns.append(np.full_like(time, VDD + (0.1 if restored else -0.04)))
    for index, name in enumerate([f"v(dout{index})" for index in range(16)] + ["v(rdout)"]):
        names.append(name)
        columns.append(np.full_like(time, VDD if index < ones else 0.0))
    return wave.Waves(names, np.column_stack(columns))


def test_refresh_energy_and_idle_power_of_known_currents():
    print("100 uA for 10 ns on top of 100 nA, then 100 nA idle")
    energy, idle = standby.refresh_figures(record(), VDD)
    expected = (100e-6 * 10e-9 + 100e-9 * 65e-9) * VDD * 1e12
    assert energy == pytest.approx(expected, rel=1e-3)
    assert idle == pytest.approx(100e-9 * VDD * 1e6, rel=1e-3)


def test_a_refresh_that_restores_or_reads_wrong_fails():
    print("row 0 left decayed, then one column read as 0")
    with pytest.raises(standby.StandbyError):
        standby.refresh_figures(record(restored=False), VDD)
    with pytest.raises(standby.StandbyError):
        standby.refresh_figures(record(ones=16), VDD)


def test_supply_given_back_while_idle_fails():
    print("a negative idle current")
    with pytest.raises(standby.StandbyError):
        standby.refresh_figures(record(idle_na=-5.0), VDD)


def test_burst_line_is_read_once():
    print("the burst command's figure, then missing, doubled and garbled lines")
    assert standby.parse_burst("source: gc_ctrl power report\nburst_pj = 31.5\n") == pytest.approx(31.5)
    for text in ("source: nothing\n", "burst_pj = 1\nburst_pj = 2\n", "burst_pj = many\n",
                 "burst_pj = -3\n"):
        with pytest.raises(standby.StandbyError):
            standby.parse_burst(text)


def test_burst_count_covers_a_millisecond():
    print("bursts at 50 us, 1 ms and 1 s")
    assert standby.bursts_for(50e-6) == 20
    assert standby.bursts_for(250e-6) == 4
    assert standby.bursts_for(1.0) == 4
    assert standby.interval_label(50e-6) == "50us"
    assert standby.interval_label(10e-3) == "10ms"
    assert standby.interval_label(2.5) == "2.5s"
