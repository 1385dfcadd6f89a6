"""Tests of the reference DAC measurement"""

import math
from pathlib import Path

import numpy as np
import pytest

from meetmargin import dac, wave

CASES = Path(__file__).parent / "cases"
VDD = 1.8
STEP = 60e-9
EDGE = 0.5e-9
SAMPLE = 0.05e-9
LSB = 0.036
HALF = 0.018
ON = 15e-6
OFF = 2e-9
RECHARGE = 20e-6


def schedule(second_fall=False):
    """The testbench's order of states: (step index, ce, half, code).

    The code counts up one a step from ce's first rise, as the four pulse sources do.
    """
    states = [(0, 0, 0, 0), (2, 1, 0, 0)]
    states += [(2 + code, 1, 0, code) for code in range(1, 16)]
    states += [(18, 0, 0, 0), (19, 0, 1, 1), (20, 1, 1, 2)]
    states += [(18 + code, 1, 1, code) for code in range(3, 16)]
    states += [(34, 1, 1, 0), (35, 1, 1, 1)]
    if second_fall:
        states += [(36, 0, 1, 1), (38, 1, 1, 1)]
        return states, 39
    return states, 36


def level(code, half, lsb=LSB, bump=None):
    value = VDD - (15 - code) * lsb - (HALF if half else 0.0)
    if bump and code >= bump[0] and (len(bump) < 3 or bump[2] == half):
        value += bump[1]
    return value


def synthetic(taus=None, bump=None, on=None, recharge=None, second_fall=False):
    """A record in which VREF settles exponentially to known levels after every event.

    on and recharge map a state's number to its supply current, with ce high and in
    the 10 ns after ce falls.
    """
    states, steps = schedule(second_fall)
    time = np.arange(0, steps * STEP + SAMPLE / 2, SAMPLE)
    vref = np.full_like(time, VDD)
    supply = np.full_like(time, OFF)
    controls = {name: np.zeros_like(time) for name in dac.CONTROLS}
    value = VDD
    for number, (index, ce, half, code) in enumerate(states):
        start = index * STEP
        stop = states[number + 1][0] * STEP if number + 1 < len(states) else time[-1] + SAMPLE
        mask = (time >= start) & (time < stop)
        target = level(code, half, bump=bump) if ce else VDD
        tau = taus[number] if taus else 2e-9
        vref[mask] = target + (value - target) * np.exp(-(time[mask] - start) / tau)
        value = target + (value - target) * math.exp(-(stop - start) / tau)
        supply[mask] = (on or {}).get(number, ON) if ce else OFF
        if number and states[number - 1][1] and not ce:
            current = (recharge or {}).get(number, RECHARGE)
            supply[mask & (time >= start + 1e-9) & (time < start + 11e-9)] = current
        bits = {"ce": ce, "half": half}
        bits.update({f"code{bit}": (code >> bit) & 1 for bit in range(4)})
        for name, bit in bits.items():
            controls[name][mask] = bit * VDD

    # give the controls real edges centred on each event
    for name, values in controls.items():
        controls[name] = np.convolve(values, np.ones(int(EDGE / SAMPLE)) / int(EDGE / SAMPLE), "same")

    names = ["time", "v(vref)", "v(vdd)"] + [f"v({name})" for name in dac.CONTROLS] + ["i(vdac)"]
    columns = [time, vref, np.full_like(time, VDD)] + [controls[name] for name in dac.CONTROLS] + [-supply]
    return wave.Waves(names, np.column_stack(columns))


def write(path, waves):
    header = " ".join(f"{name:>18}" for name in ["time"] + waves.names[1:])
    rows = "\n".join(" ".join(f"{value:18.10e}" for value in row) for row in waves.data)
    path.write_text(header + "\n" + rows + "\n")


def test_steps_pick_largest_and_smallest():
    print("steps of an uneven ladder, large step first and last")
    rising = np.array([0.0, 0.05, 0.08, 0.11])
    assert dac.steps(rising) == pytest.approx([0.05, 0.03, 0.03])
    for levels in (np.array([0.0, 0.05, 0.07, 0.10]), np.array([0.0, 0.03, 0.05, 0.10])):
        step = dac.steps(levels)
        assert step.max() == pytest.approx(0.05)
        assert step.min() == pytest.approx(0.02)


@pytest.mark.parametrize("sign", [1, -1])
def test_settle_time_of_exponential(sign):
    print(f"settling of an exponential step, sign {sign}")
    time = np.arange(0, 100e-9, 0.01e-9)
    start, tau, size, tolerance = 10e-9, 3e-9, 0.5, 0.004
    values = np.where(time < start, 1.0, 1.0 + sign * size * (1 - np.exp(-(time - start) / tau)))
    final = 1.0 + sign * size
    expected = tau * math.log(size / tolerance)
    measured = dac.settle_time(time, values, start, 100e-9, final, tolerance)
    assert measured == pytest.approx(expected, rel=1e-3)


def test_settle_time_counts_last_excursion():
    print("a late glitch sets the settling time")
    time = np.arange(0, 60e-9, 0.01e-9)
    values = np.zeros_like(time)
    values[(time > 30e-9) & (time < 31e-9)] = 0.01
    assert dac.settle_time(time, values, 5e-9, 60e-9, 0.0, 0.004) == pytest.approx(26e-9, abs=0.02e-9)
    assert dac.settle_time(time, np.zeros_like(time), 5e-9, 60e-9, 0.0, 0.004) == 0.0


def test_segments_decode_code_bits():
    print("code0 is the LSB and each event is one piece")
    waves = synthetic()
    pieces = dac.segments(waves.time, dac.logic(waves))
    states, _ = schedule()
    assert len(pieces) == len(states)
    for piece, (index, ce, half, code) in zip(pieces, states):
        assert (piece.ce, piece.half, piece.code) == (bool(ce), bool(half), code)
        assert piece.start == pytest.approx(index * STEP, abs=EDGE)


def test_figures_of_synthetic_record():
    print("figures of a record with known levels, currents and time constants")
    tau = 2e-9
    result = dac.figures(synthetic())
    assert result["lsb_mv"] == pytest.approx(36.0, rel=1e-4)
    assert result["lsb_min_mv"] == pytest.approx(36.0, rel=1e-4)
    assert result["span_mv"] == pytest.approx(540.0, rel=1e-4)
    assert result["half_mv"] == pytest.approx(18.0, rel=1e-4)
    assert result["off_na"] == pytest.approx(2.0, rel=1e-6)
    assert result["on_ua"] == pytest.approx(15.0, rel=1e-6)
    assert result["energy_pj"] == pytest.approx(VDD * ON * 50e-9 * 1e12, rel=1e-3)
    assert result["recharge_pj"] == pytest.approx(VDD * RECHARGE * 10e-9 * 1e12, rel=1e-2)

    # the worst events are 15 LSB steps, ce's first rise and the wrap from 15 to 0
    expected = tau * math.log(15 * LSB / (LSB / 8)) * 1e9
    assert result["settle_ns"] == pytest.approx(expected, rel=0.02)


@pytest.mark.parametrize("first", [True, False])
def test_settle_picks_slowest_event(first):
    print(f"slow event {'first' if first else 'last'}")
    states, _ = schedule()
    taus = [1e-9] * len(states)
    slow = 1 if first else len(states) - 2
    taus[slow] = 3e-9
    size = abs(level(states[slow][3], states[slow][2]) - level(states[slow - 1][3], states[slow - 1][2]))
    if not states[slow - 1][1]:
        size = VDD - level(states[slow][3], states[slow][2])
    expected = 3e-9 * math.log(size / (LSB / 8)) * 1e9
    assert dac.figures(synthetic(taus))["settle_ns"] == pytest.approx(expected, rel=0.02)


@pytest.mark.parametrize("bump", [(3, 0.004), (12, -0.004)])
def test_uneven_steps_both_orders(bump):
    print(f"one step moved by {bump[1] * 1e3:+.0f} mV at code {bump[0]}")
    result = dac.figures(synthetic(bump=bump))
    assert result["lsb_mv"] == pytest.approx(36.0 + max(bump[1], 0) * 1e3, rel=1e-4)
    assert result["lsb_min_mv"] == pytest.approx(36.0 + min(bump[1], 0) * 1e3, rel=1e-4)


@pytest.mark.parametrize("bump", [(1, 0.004), (15, 0.004), (1, -0.004), (15, -0.004)])
def test_lsb_covers_every_step(bump):
    print(f"step into code {bump[0]} moved by {bump[1] * 1e3:+.0f} mV")
    result = dac.figures(synthetic(bump=bump))
    assert result["lsb_mv"] == pytest.approx(36.0 + max(bump[1], 0) * 1e3, rel=1e-4)
    assert result["lsb_min_mv"] == pytest.approx(36.0 + min(bump[1], 0) * 1e3, rel=1e-4)


def test_lsb_ignores_half_on():
    print("a large step with half high leaves lsb_mv alone")
    result = dac.figures(synthetic(bump=(8, 0.01, True)))
    assert result["lsb_mv"] == pytest.approx(36.0, rel=1e-4)


@pytest.mark.parametrize("first", [True, False])
def test_on_current_picks_largest(first):
    print(f"larger string current {'first' if first else 'last'}")
    states, _ = schedule()
    number = 3 if first else len(states) - 1
    result = dac.figures(synthetic(on={number: 19e-6}))
    assert result["on_ua"] == pytest.approx(19.0, rel=1e-6)


@pytest.mark.parametrize("first", [True, False])
def test_energy_picks_largest_access(first):
    print(f"larger access energy after the {'first' if first else 'second'} rise of ce")
    states, _ = schedule()
    number = 1 if first else [index for index, state in enumerate(states) if state[0] == 20][0]
    result = dac.figures(synthetic(on={number: 18e-6}))
    assert result["energy_pj"] == pytest.approx(VDD * 18e-6 * 50e-9 * 1e12, rel=1e-3)


@pytest.mark.parametrize("first", [True, False])
def test_recharge_picks_largest(first):
    print(f"larger recharge after the {'first' if first else 'second'} fall of ce")
    states, _ = schedule(second_fall=True)
    falls = [number for number in range(1, len(states)) if states[number - 1][1] and not states[number][1]]
    assert len(falls) == 2
    currents = {falls[0]: 30e-6, falls[1]: 10e-6} if first else {falls[0]: 10e-6, falls[1]: 30e-6}
    result = dac.figures(synthetic(recharge=currents, second_fall=True))
    assert result["recharge_pj"] == pytest.approx(VDD * 30e-6 * 10e-9 * 1e12, rel=1e-2)


def test_nan_in_vref_fails(tmp_path, capsys, monkeypatch):
    print("record with a NaN in VREF")
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    waves = synthetic()
    waves.data[len(waves.time) // 2, waves.names.index("v(vref)")] = float("nan")
    path = tmp_path / "dac.txt"
    write(path, waves)
    assert dac.main([str(path)]) == 1
    captured = capsys.readouterr()
    assert "v(vref) holds a value that is not finite" in captured.err
    assert " = " not in captured.out


def test_main_prints_figures(tmp_path, capsys, monkeypatch):
    print("command line on a written record")
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    path = tmp_path / "dac.txt"
    write(path, synthetic())
    assert dac.main([str(path)]) == 0
    lines = capsys.readouterr().out.splitlines()
    printed = dict(line.split(" = ") for line in lines if " = " in line)
    assert set(printed) == {"lsb_mv", "lsb_min_mv", "span_mv", "half_mv", "settle_ns",
                            "off_na", "on_ua", "energy_pj", "recharge_pj"}
    assert float(printed["lsb_mv"]) == pytest.approx(36.0, rel=1e-4)


def test_main_reads_from_signoff_dir(tmp_path, capsys, monkeypatch):
    print("relative path taken from SIGNOFF_DIR")
    write(tmp_path / "dac.txt", synthetic())
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert dac.main(["dac.txt"]) == 0
    assert "span_mv = 540" in capsys.readouterr().out


def test_missing_file_fails(tmp_path, capsys, monkeypatch):
    print("missing record")
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert dac.main([str(tmp_path / "absent.txt")]) == 1
    captured = capsys.readouterr()
    assert "is missing" in captured.err
    assert " = " not in captured.out


def test_garbled_file_fails(capsys, monkeypatch):
    print("garbled record")
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert dac.main([str(CASES / "dac_garbled.txt")]) == 1
    captured = capsys.readouterr()
    assert "error" in captured.err
    assert " = " not in captured.out


def test_missing_vector_fails(tmp_path, capsys):
    print("record without the supply current")
    waves = synthetic()
    keep = [index for index, name in enumerate(waves.names) if name != "i(vdac)"]
    path = tmp_path / "dac.txt"
    write(path, wave.Waves([waves.names[index] for index in keep], waves.data[:, keep]))
    assert dac.main([str(path)]) == 1
    assert "no vector i(vdac)" in capsys.readouterr().err


def test_missing_code_fails():
    print("record that stops before the counter wraps with half on")
    waves = synthetic()
    cut = waves.time < 34 * STEP
    short = wave.Waves(waves.names, waves.data[cut])
    with pytest.raises(dac.DacError, match="code 0 with half on"):
        dac.figures(short)


def test_usage_error(capsys):
    print("no argument")
    assert dac.main([]) == 2
    assert "usage" in capsys.readouterr().err
