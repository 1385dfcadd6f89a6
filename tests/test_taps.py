"""Tests of the reference taps measurement"""

import pytest

from meetmargin import taps

VDD = 1.8
LSB = 0.032
HALF = 0.016
CURRENT = 16e-6


def table(path, bump=None, half_current=None, skip=None, text=None):
    """Write a DC deck table of an ideal string, with one tap raised by bump = (code, volts)."""
    lines = ["half code vref current"]
    for half in (0, 1):
        for code in range(16):
            if skip == (half, code):
                continue
            level = VDD - (15 - code) * LSB - half * HALF
            if bump and bump[0] == code:
                level += bump[1]
            current = half_current if half and half_current else CURRENT
            lines.append(f"{half} {code} {level:.6g} {current:.6g}")
    if text:
        lines.append(text)
    path.write_text("\n".join(lines) + "\n")
    return path


def test_ideal_string(tmp_path):
    print("checking an ideal string")
    results = taps.figures(taps.read(table(tmp_path / "taps.txt")))
    assert results["lsb_mv"] == pytest.approx(32.0, abs=0.01)
    assert results["lsb_min_mv"] == pytest.approx(32.0, abs=0.01)
    assert results["span_mv"] == pytest.approx(480.0, abs=0.01)
    assert results["half_mv"] == pytest.approx(16.0, abs=0.01)
    assert results["on_ua"] == pytest.approx(16.0, abs=0.01)


@pytest.mark.parametrize("code", [2, 13])
def test_largest_step_anywhere(tmp_path, code):
    print(f"checking a tap raised 5 mV at code {code}")
    results = taps.figures(taps.read(table(tmp_path / "taps.txt", bump=(code, 0.005))))
    assert results["lsb_mv"] == pytest.approx(37.0, abs=0.01)
    assert results["lsb_min_mv"] == pytest.approx(27.0, abs=0.01)


def test_current_picks_largest(tmp_path):
    print("checking the string current with half on drawing more")
    results = taps.figures(taps.read(table(tmp_path / "taps.txt", half_current=20e-6)))
    assert results["on_ua"] == pytest.approx(20.0, abs=0.01)


def test_falling_step_fails(tmp_path):
    print("checking a tap below the one under it")
    with pytest.raises(taps.TapsError):
        taps.figures(taps.read(table(tmp_path / "taps.txt", bump=(7, -0.04))))


def test_missing_code_fails(tmp_path):
    print("checking a table without code 9, half off")
    with pytest.raises(taps.TapsError):
        taps.figures(taps.read(table(tmp_path / "taps.txt", skip=(0, 9))))


@pytest.mark.parametrize("text", ["0 3 nan 1e-5", "0 3 1.5", "0 3 1.5x 1e-5"])
def test_garbled_line_fails(tmp_path, text):
    print(f"checking the garbled line {text!r}")
    with pytest.raises(taps.TapsError):
        taps.read(table(tmp_path / "taps.txt", text=text))


def test_missing_file_fails(tmp_path, capsys):
    print("checking a missing table")
    assert taps.main([str(tmp_path / "none.txt")]) == 1


def test_main_prints_figures(tmp_path, capsys):
    print("checking the printed figures")
    assert taps.main([str(table(tmp_path / "taps.txt"))]) == 0
    assert "lsb_mv = 32" in capsys.readouterr().out
