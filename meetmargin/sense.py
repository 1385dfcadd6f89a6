"""Sense path figures of the mismatch bench"""

import sys

import numpy as np

from meetmargin import wave
from meetmargin.macro import DECISION, crossings

COLUMNS = 17

# Cycles of the bench that read row 0 (ones) and row 1 (zeros) at the calibrated code.
FINAL_READS = {12: 1, 13: 0}

# Read data is taken this long before the falling edge that ends the access.
SAMPLE_GUARD = 1e-9


class SenseError(RuntimeError):
    """The record does not hold what the figures need."""


def output(column):
    return "v(rdout)" if column == 16 else f"v(dout{column})"


def figures(waves):
    """Columns that misread either level, and the smallest latch input towards the right read."""
    vdd = float(np.median(waves["v(vdd)"]))
    threshold = vdd / 2
    rises = crossings(waves.time, waves["v(clk)"], threshold, rising=True)
    if len(rises) <= max(FINAL_READS):
        raise SenseError(f"{len(rises)} rising clock edges, the final reads need "
                         f"{max(FINAL_READS) + 1}")
    period = float(np.median(np.diff(rises)))

    wrong = np.zeros(COLUMNS, dtype=bool)
    smallest = np.inf
    codes = []
    for cycle, level in FINAL_READS.items():
        start = rises[cycle]
        sense = crossings(waves.time, waves["v(sae)"], DECISION * vdd, True, start,
                          start + period / 2)
        if len(sense) == 0:
            raise SenseError(f"the read of cycle {cycle} has no SAE")
        sample = start + period / 2 - SAMPLE_GUARD
        for column in range(COLUMNS):
            # sign towards the right read
            # A 1 must hold the bitline below the reference and a 0 above it, so an input
            # on the wrong side is negative.
            difference = (waves.at(f"v(xcol{column}.vhold)", sense[0])
                          - waves.at(f"v(xcol{column}.rhold)", sense[0]))
            if not level:
                difference = -difference
            smallest = min(smallest, difference)
            read = waves.at(output(column), sample) > threshold
            wrong[column] |= read != bool(level)
        codes.append(sum(int(waves.at(f"v(code{bit})", start) > threshold) << bit
                         for bit in range(4))
                     - 0.5 * int(waves.at("v(half)", start) > threshold))
    if codes[0] != codes[1]:
        raise SenseError(f"the final reads use different codes {codes}")
    return {"errors": int(wrong.sum()), "min_input_mv": smallest * 1e3, "cal_code": codes[0]}


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    return wave.post("sense", argv, wave.read_raw, figures, (SenseError,))


if __name__ == "__main__":
    sys.exit(main())
