"""Reference DAC figures"""

import math
import sys
from collections import namedtuple

import numpy as np

from meetmargin import wave

CONTROLS = ("ce", "half", "code0", "code1", "code2", "code3")
CODES = 16

# Input edges closer together than this are one event.
MERGE = 2e-9

# Final values are read this long before the next event, so that its edge is not seen.
GUARD = 0.5e-9

# Window after ce rises that the access energy covers.
ACCESS = 50e-9

Segment = namedtuple("Segment", "start end ce half code")


class DacError(RuntimeError):
    """The record does not hold what the figures need."""


def logic(waves):
    """Digital state of every control, high above vdd/2, as a boolean array per name."""
    threshold = waves["v(vdd)"] / 2
    return {name: waves[f"v({name})"] > threshold for name in CONTROLS}


def segments(time, states, merge=MERGE):
    """Split the record at input events and return the held state of each piece."""
    changes = np.zeros(len(time), dtype=bool)
    for values in states.values():
        changes[1:] |= values[1:] != values[:-1]
    starts = [0]
    for index in np.flatnonzero(changes):
        if time[index] - time[starts[-1]] > merge:
            starts.append(index)
    ends = starts[1:] + [len(time) - 1]

    pieces = []
    for start, end in zip(starts, ends):
        # take the state just before the next event, after every bit of this one has moved
        held = max(start, end - 1)
        code = sum(int(states[f"code{bit}"][held]) << bit for bit in range(4))
        pieces.append(Segment(time[start], time[end], bool(states["ce"][held]),
                              bool(states["half"][held]), code))
    return pieces


def final_value(time, values, end, window=1e-9, guard=GUARD):
    """Mean of values over the window that ends guard before end."""
    mask = (time >= end - guard - window) & (time <= end - guard)
    if not mask.any():
        return float(np.interp(end - guard, time, values))
    return float(values[mask].mean())


def settle_time(time, values, start, end, final, tolerance, guard=GUARD):
    """Time from start until values stay within tolerance of final, up to end - guard."""
    mask = (time > start) & (time <= end - guard)
    indices = np.flatnonzero(mask)
    if len(indices) == 0:
        raise DacError(f"no samples between {start:.4g} s and {end:.4g} s")
    outside = np.abs(values[indices] - final) > tolerance
    if not outside.any():
        return 0.0
    last = indices[np.flatnonzero(outside)[-1]]
    if last == indices[-1]:
        return float(time[last] - start)

    # interpolate the crossing into the band
    error = np.abs(values[last:last + 2] - final)
    fraction = (error[0] - tolerance) / (error[0] - error[1])
    crossing = time[last] + fraction * (time[last + 1] - time[last])
    return float(crossing - start)


def code_levels(time, vref, pieces, half):
    """Settled VREF of every code with ce high and the given half, averaged over repeats."""
    levels = []
    for code in range(CODES):
        held = [final_value(time, vref, piece.end) for piece in pieces
                if piece.ce and piece.half == half and piece.code == code]
        if not held:
            state = "on" if half else "off"
            raise DacError(f"code {code} with half {state} is never held with ce high")
        levels.append(np.mean(held))
    return np.array(levels)


def steps(levels):
    """Step from each code to the next."""
    return np.diff(levels)


def energy(time, power, start, stop):
    """Energy drawn between start and stop."""
    mask = (time >= start) & (time <= stop)
    grid = np.concatenate(([start], time[mask], [stop]))
    return float(np.trapezoid(np.interp(grid, time, power), grid))


def figures(waves):
    """All printed figures of the dac testbench, in printed units."""
    time = waves.time
    vref = waves["v(vref)"]
    supply = -waves["i(vdac)"]
    power = supply * waves["v(vdd)"]
    for name in waves.names:
        if not np.all(np.isfinite(waves[name])):
            raise DacError(f"{name} holds a value that is not finite")
    pieces = segments(time, logic(waves))

    # transfer curve
    off = code_levels(time, vref, pieces, half=False)
    on = code_levels(time, vref, pieces, half=True)
    step = steps(off)
    lsb = (off[-1] - off[0]) / (CODES - 1)
    if lsb <= 0:
        raise DacError("VREF does not rise with the code")

    # settling after every event that leaves ce high
    settle = max(settle_time(time, vref, piece.start, piece.end,
                             final_value(time, vref, piece.end), lsb / 8)
                 for piece in pieces[1:] if piece.ce)

    # standby current from the first piece, which starts from the operating point
    first = pieces[0]
    if first.ce:
        raise DacError("the record must start with ce low")
    middle = (first.start + first.end) / 2
    standby = supply[(time >= middle) & (time <= first.end - GUARD)].mean()

    # string current at the end of every piece with ce high
    string = max(final_value(time, supply, piece.end, window=5e-9)
                 for piece in pieces if piece.ce)

    # energy of each access, and of recharging VREF from ce's fall to its next rise
    rises = [piece.start for before, piece in zip(pieces, pieces[1:])
             if piece.ce and not before.ce]
    falls = [piece.start for before, piece in zip(pieces, pieces[1:])
             if before.ce and not piece.ce]
    if not rises:
        raise DacError("ce never rises")
    access = max(energy(time, power, rise, rise + ACCESS) for rise in rises)
    recharge = 0.0
    for fall in falls:
        following = [rise for rise in rises if rise > fall]
        stop = following[0] if following else time[-1]
        recharge = max(recharge, energy(time, power, fall, stop))

    results = {
        "lsb_mv": step.max() * 1e3,
        "lsb_min_mv": step.min() * 1e3,
        "span_mv": (off[-1] - off[0]) * 1e3,
        "half_mv": np.mean(off - on) * 1e3,
        "settle_ns": settle * 1e9,
        "off_na": standby * 1e9,
        "on_ua": string * 1e6,
        "energy_pj": access * 1e12,
        "recharge_pj": recharge * 1e12,
    }
    for name, value in results.items():
        if not math.isfinite(value):
            raise DacError(f"{name} is not finite")
    return results


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    return wave.post("dac", argv, wave.read, figures, (DacError,))


if __name__ == "__main__":
    sys.exit(main())
