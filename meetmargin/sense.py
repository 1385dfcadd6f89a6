"""Sense path figures of the mismatch bench"""

import sys

import numpy as np

from meetmargin import wave
from meetmargin.macro import DECISION, crossings

COLUMNS = 17
REPLICA = 16

# Cycles of the bench that read row 0 (ones) and row 1 (zeros) at the calibrated code.
FINAL_READS = {12: 1, 13: 0}

# Cycles of the two replica searches, which bound the replica latch's offset
SEARCH_READS = range(2, 12)

# Read data is taken this long before the falling edge that ends the access.
SAMPLE_GUARD = 1e-9


class SenseError(RuntimeError):
    """The record does not hold what the figures need."""


def output(column):
    return "v(rdout)" if column == REPLICA else f"v(dout{column})"


def sense_time(waves, rises, period, cycle, vdd):
    start = rises[cycle]
    sense = crossings(waves.time, waves["v(sae)"], DECISION * vdd, True, start,
                      start + period / 2)
    if len(sense) == 0:
        raise SenseError(f"the read of cycle {cycle} has no SAE")
    return sense[0]


def written_level(waves, rises, vdd):
    """Highest written 1 of row 0 above vdd, and the largest step it took as WWLB rose."""
    time = waves.time
    ends = crossings(time, waves["v(wwlb0)"], 0.1 * vdd, True, rises[0], rises[2])
    if len(ends) == 0:
        raise SenseError("row 0 has no write before the searches")
    nodes = [f"v(xcell0_{column}.sn)" for column in range(COLUMNS)]
    during = np.array([waves.at(node, ends[0]) for node in nodes])
    after = np.array([waves.at(node, rises[2]) for node in nodes])
    return float(after.max() - vdd), float((after - during).max())


def read_cycle(waves, rises, period, cycle, vdd):
    """Latch inputs at SAE (vhold - rhold, positive reads 1) and the latched outputs of one read."""
    start = rises[cycle]
    sense = sense_time(waves, rises, period, cycle, vdd)
    sample = start + period / 2 - SAMPLE_GUARD
    inputs = np.array([waves.at(f"v(xcol{column}.vhold)", sense)
                       - waves.at(f"v(xcol{column}.rhold)", sense)
                       for column in range(COLUMNS)])
    reads = np.array([waves.at(output(column), sample) > vdd / 2 for column in range(COLUMNS)])
    return inputs, reads


def judged_read(waves, rises, period, cycle, level, vdd):
    """Latch inputs, signed margins, misread columns and the code in half LSB of one read.

    A column that misreads counts as negative even when its input lies on the right side,
    because its latch offset then outweighs the input.
    """
    inputs, reads = read_cycle(waves, rises, period, cycle, vdd)
    margins = inputs if level else -inputs
    misread = reads != bool(level)
    margins = np.where(misread, -np.abs(margins), margins)
    start = rises[cycle]
    threshold = vdd / 2
    code = (sum(int(waves.at(f"v(code{bit})", start) > threshold) << bit for bit in range(4))
            - 0.5 * int(waves.at("v(half)", start) > threshold))
    return inputs, reads, margins, misread, code


def figures(waves):
    """Columns that misread either level, the smallest signed margins and the replica offset bounds."""
    vdd = float(np.median(waves["v(vdd)"]))
    threshold = vdd / 2
    rises = crossings(waves.time, waves["v(clk)"], threshold, rising=True)
    last = max(max(FINAL_READS), max(SEARCH_READS))
    if len(rises) <= last:
        raise SenseError(f"{len(rises)} rising clock edges, the final reads need {last + 1}")
    period = float(np.median(np.diff(rises)))

    # final reads in every column
    wrong = np.zeros(COLUMNS, dtype=bool)
    smallest = {}
    codes = []
    replica = []
    for cycle, level in FINAL_READS.items():
        inputs, reads, margins, misread, code = judged_read(waves, rises, period, cycle, level, vdd)
        replica.append((inputs[REPLICA], reads[REPLICA]))
        smallest[level] = float(margins.min())
        wrong |= misread
        codes.append(code)
    if codes[0] != codes[1]:
        raise SenseError(f"the final reads use different codes {codes}")

    # bound the replica latch's offset by its own decisions
    # The latch reads 1 when its input exceeds its offset, so every read of 0 puts the
    # offset above that read's input and every read of 1 below it.
    for cycle in SEARCH_READS:
        inputs, reads = read_cycle(waves, rises, period, cycle, vdd)
        replica.append((inputs[REPLICA], reads[REPLICA]))
    zeros = [value for value, read in replica if not read]
    ones = [value for value, read in replica if read]

    # raised read wordline at SAE, row 0 of ones against row 1 of zeros
    raised = {level: waves.at(f"v(rwlb{1 - level})", sense_time(waves, rises, period, cycle, vdd))
              for cycle, level in FINAL_READS.items()}
    written, step = written_level(waves, rises, vdd)

    results = {"errors": int(wrong.sum()), "min_input_mv": min(smallest.values()) * 1e3,
               "min_input_one_mv": smallest[1] * 1e3, "min_input_zero_mv": smallest[0] * 1e3,
               "cal_code": codes[0], "raised_ones_v": float(raised[1]),
               "raised_zeros_v": float(raised[0]),
               "raised_spread_mv": abs(float(raised[1] - raised[0])) * 1e3,
               "written_one_mv": written * 1e3, "coupling_step_mv": step * 1e3}
    if zeros:
        results["replica_offset_above_mv"] = max(zeros) * 1e3
    if ones:
        results["replica_offset_below_mv"] = min(ones) * 1e3
    if zeros and ones and max(zeros) > min(ones):
        print("sense: the replica latch's decisions do not follow one offset", file=sys.stderr)
    return results


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    return wave.post("sense", argv, wave.read_raw, figures, (SenseError,))


if __name__ == "__main__":
    sys.exit(main())
