"""Sense path figures of the mismatch bench"""

import sys

import numpy as np

from meetmargin import wave
from meetmargin.macro import DECISION, crossings

COLUMNS = 17
REPLICA = 16

# Cycles of the bench that read row 0 and row 1 at the calibrated code, and their rows
FINAL_READS = {12: 0, 13: 1}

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


def wordline_end(waves, rises, period, cycle, row, vdd):
    """When the row select falls through 0.9 vdd, just before the restore pfet conducts."""
    start = rises[cycle]
    found = crossings(waves.time, waves[f"v(rsel{row})"], 0.9 * vdd, False, start,
                      start + period / 2)
    if len(found) == 0:
        raise SenseError(f"the read of cycle {cycle} never ends its wordline")
    return found[0]


def write_end(waves, rises, vdd):
    """When WWLB of row 0 rises at the end of its write, before the searches."""
    ends = crossings(waves.time, waves["v(wwlb0)"], 0.1 * vdd, True, rises[0], rises[2])
    if len(ends) == 0:
        raise SenseError("row 0 has no write before the searches")
    return ends[0]


def written_level(waves, rises, vdd):
    """Highest written 1 of row 0 above vdd, and the largest step it took as WWLB rose."""
    end = write_end(waves, rises, vdd)
    nodes = [f"v(xcell0_{column}.sn)" for column in range(COLUMNS)]
    during = np.array([waves.at(node, end) for node in nodes])
    after = np.array([waves.at(node, rises[2]) for node in nodes])
    return float(after.max() - vdd), float((after - during).max())


def written_data(waves, rises, vdd):
    """Levels that each column of row 0 was written with, from din and rdin as WWLB rose.

    Row 1 is always written with zeros. Row 0 holds a 1 in the replica column and, by the
    deck's parameter, ones or zeros in the data columns.
    """
    end = write_end(waves, rises, vdd)
    data = waves.at("v(din)", end) > vdd / 2
    replica = waves.at("v(rdin)", end) > vdd / 2
    return np.array([replica if column == REPLICA else data for column in range(COLUMNS)])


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

    level is the stored level of every column, or one level for each column. A column that
    misreads counts as negative even when its input lies on the right side, because its
    latch offset then outweighs the input.
    """
    inputs, reads = read_cycle(waves, rises, period, cycle, vdd)
    level = np.broadcast_to(np.asarray(level, dtype=bool), inputs.shape)
    margins = np.where(level, inputs, -inputs)
    misread = reads != level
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
    stored = {0: written_data(waves, rises, vdd), 1: np.zeros(COLUMNS, dtype=bool)}
    wrong = np.zeros(COLUMNS, dtype=bool)
    smallest = {1: [], 0: []}
    codes = []
    replica = []
    for cycle, row in FINAL_READS.items():
        inputs, reads, margins, misread, code = judged_read(waves, rises, period, cycle,
                                                            stored[row], vdd)
        replica.append((inputs[REPLICA], reads[REPLICA]))
        smallest[1].extend(margins[stored[row]])
        smallest[0].extend(margins[~stored[row]])
        wrong |= misread
        codes.append(code)
    if not smallest[1]:
        raise SenseError("row 0 holds no written 1 to read")
    smallest = {level: min(values) for level, values in smallest.items()}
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

    # raised read wordline as the wordline ends, row 0 against row 1 of zeros
    # The samples freeze only once the wordline has ended, so RWLB is back at vdd by SAE.
    # A row of zeros is still drifting down then, so this is where the two lie furthest apart.
    raised = {row: waves.at(f"v(rwlb{row})", wordline_end(waves, rises, period, cycle, row, vdd))
              for cycle, row in FINAL_READS.items()}
    written, step = written_level(waves, rises, vdd)

    results = {"errors": int(wrong.sum()), "min_input_mv": min(smallest.values()) * 1e3,
               "min_input_one_mv": smallest[1] * 1e3, "min_input_zero_mv": smallest[0] * 1e3,
               "cal_code": codes[0], "row0_ones": int(stored[0][:REPLICA].sum()),
               "raised_ones_v": float(raised[0]), "raised_zeros_v": float(raised[1]),
               "raised_spread_mv": abs(float(raised[0] - raised[1])) * 1e3,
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
