"""Figures of the forced-code read, for the crossing runs only"""

import sys

import numpy as np

from meetmargin import wave
from meetmargin.macro import crossings
from meetmargin.sense import COLUMNS, REPLICA, SenseError, judged_read

# Cycles of the forced deck that read row 0 (ones) and row 1 (zeros).
READS = {2: 1, 3: 0}


def figures(waves):
    """Misread columns, the smallest signed margin and the replica latch inputs at the forced code."""
    vdd = float(np.median(waves["v(vdd)"]))
    threshold = vdd / 2
    rises = crossings(waves.time, waves["v(clk)"], threshold, rising=True)
    if len(rises) <= max(READS):
        raise SenseError(f"{len(rises)} rising clock edges, the reads need {max(READS) + 1}")
    period = float(np.median(np.diff(rises)))

    # both reads in every column
    results = {}
    wrong = np.zeros(COLUMNS, dtype=bool)
    smallest = np.inf
    codes = []
    for cycle, level in READS.items():
        inputs, reads, margins, misread, code = judged_read(waves, rises, period, cycle, level, vdd)
        smallest = min(smallest, float(margins.min()))
        wrong |= misread
        name = "one" if level else "zero"
        results[f"replica_{name}_mv"] = float(inputs[REPLICA]) * 1e3
        results[f"replica_{name}_wrong"] = int(misread[REPLICA])
        results[f"data_{name}_wrong"] = int(misread[:REPLICA].sum())
        codes.append(code)
    if codes[0] != codes[1]:
        raise SenseError(f"the two reads use different codes {codes}")

    results.update(errors=int(wrong.sum()), min_input_mv=smallest * 1e3, cal_code=codes[0])
    return results


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    return wave.post("forced_read", argv, wave.read_raw, figures, (SenseError,))


if __name__ == "__main__":
    sys.exit(main())
