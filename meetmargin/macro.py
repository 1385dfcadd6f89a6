"""Macro bench figures"""

import sys
from collections import namedtuple

import numpy as np

from meetmargin import wave

ROWS = 16
COLUMNS = 16

# Read data is taken this long before the falling edge that ends the access.
SAMPLE_GUARD = 1e-9

# WWLB counts as back at vdd, and WBL as moving, at this share of vdd.
WRITE_LEVEL = 0.9

# VREF counts as settled within this share of an LSB of its level at the rising edge.
SETTLED_LSB = 1 / 8

# The latch decides as SAE turns its tail on, while a read 1 still falls at about 1 V/ns,
# so the latch inputs are read where SAE crosses this share of vdd, not at its middle.
DECISION = 0.3

Cycle = namedtuple("Cycle", "start end ce we rfsh rwe addr din rdin code half cal_done")


class MacroError(RuntimeError):
    """The record does not hold what the figures need."""


def crossings(time, values, level, rising, start=None, stop=None):
    """Interpolated times at which values cross level in one direction, within [start, stop]."""
    above = values > level
    if rising:
        index = np.flatnonzero(~above[:-1] & above[1:])
    else:
        index = np.flatnonzero(above[:-1] & ~above[1:])
    low, high = values[index], values[index + 1]
    fraction = (level - low) / (high - low)
    times = time[index] + fraction * (time[index + 1] - time[index])
    if start is not None:
        times = times[times >= start]
    if stop is not None:
        times = times[times <= stop]
    return times


def bit(waves, name, when, threshold):
    """Logic level of a vector at the given times."""
    return waves.at(name, when) > threshold


def word(waves, prefix, width, when, threshold):
    """Unsigned word from vectors prefix0 .. prefix<width-1> at one time."""
    return sum(int(bit(waves, f"v({prefix}{index})", when, threshold)) << index
               for index in range(width))


def decode(waves, vdd):
    """State of the macro's inputs at every rising clock edge."""
    time = waves.time
    threshold = vdd / 2
    rises = crossings(time, waves["v(clk)"], threshold, rising=True)
    if len(rises) < 2:
        raise MacroError("fewer than two rising clock edges in the record")
    period = float(np.median(np.diff(rises)))
    cycles = []
    for number, start in enumerate(rises):
        end = rises[number + 1] if number + 1 < len(rises) else start + period
        if end > time[-1]:
            break
        state = {name: bool(bit(waves, f"v({name})", start, threshold))
                 for name in ("ce", "we", "rfsh", "rwe", "rdin", "half", "cal_done")}
        cycles.append(Cycle(start, end, state["ce"], state["we"], state["rfsh"], state["rwe"],
                            word(waves, "a", 4, start, threshold),
                            word(waves, "din", COLUMNS, start, threshold),
                            state["rdin"], word(waves, "code", 4, start, threshold),
                            state["half"], state["cal_done"]))
    return cycles, period


def read_word(waves, when, threshold):
    """Latched data of the 16 data columns."""
    return word(waves, "dout", COLUMNS, when, threshold)


def access_time(waves, cycle, period, threshold):
    """Selected RWLB falling to the last data output settling, or None if no output moved."""
    time = waves.time
    window = (cycle.start, cycle.start + period / 2)
    wordline = crossings(time, waves[f"v(xmacro.rwlb{cycle.addr})"], threshold, False, *window)
    if len(wordline) == 0:
        raise MacroError(f"read of row {cycle.addr} at {cycle.start * 1e9:.1f} ns: "
                         "its read wordline never falls")
    settled = []
    for index in range(COLUMNS):
        name = f"v(dout{index})"
        moves = np.concatenate([crossings(time, waves[name], threshold, True, *window),
                                crossings(time, waves[name], threshold, False, *window)])
        if len(moves):
            settled.append(moves.max())
    if not settled:
        return None
    return max(settled) - wordline[0]


def sense_levels(waves, cycle, period, vdd):
    """Replica latch inputs (held bitline and reference), VREF and the end taps as SAE rises."""
    rises = crossings(waves.time, waves["v(xmacro.sae)"], DECISION * vdd, True,
                      cycle.start, cycle.start + period / 2)
    if len(rises) == 0:
        return None
    when = rises[0]
    return {name: float(waves.at(f"v(xmacro.{name})", when))
            for name in ("xcol16.rhold", "xcol16.vhold", "vref", "xref.t0", "xref.t15")}


def vref_settling(waves, cycle, falls):
    """VREF in the low phase before a read: time from the falling edge to within SETTLED_LSB
    of its level at the rising edge, and its largest excursion below that level."""
    earlier = falls[falls < cycle.start]
    if len(earlier) == 0:
        return None
    fall = earlier[-1]
    time = waves.time
    inside = (time >= fall) & (time <= cycle.start)
    vref = waves["v(xmacro.vref)"][inside]
    final = float(waves.at("v(xmacro.vref)", cycle.start))
    lsb = float(waves.at("v(xmacro.xref.t15)", cycle.start)
                - waves.at("v(xmacro.xref.t0)", cycle.start)) / 15
    outside = np.flatnonzero(np.abs(vref - final) > SETTLED_LSB * lsb)
    settle = time[inside][outside[-1]] - fall if len(outside) else 0.0
    return settle, final - float(vref.min())


def write_gap(waves, cycle, period, vdd):
    """WWLB back at vdd to the first WBL that was driven high starting to fall."""
    time = waves.time
    window = (cycle.start, cycle.start + period / 2)
    level = WRITE_LEVEL * vdd
    name = f"v(xmacro.wwlb{cycle.addr})"
    falls = crossings(time, waves[name], level, False, *window)
    if len(falls) == 0:
        raise MacroError(f"write of row {cycle.addr} at {cycle.start * 1e9:.1f} ns: "
                         "its write wordline never falls")
    back = crossings(time, waves[name], level, True, falls[0], window[1])
    if len(back) == 0:
        raise MacroError(f"write of row {cycle.addr} at {cycle.start * 1e9:.1f} ns: "
                         "its write wordline is still low at the falling edge")
    gaps = []
    for line in ("wbl0", "wbl1", "wbl16"):
        released = crossings(time, waves[f"v(xmacro.{line})"], level, False, *window)
        if len(released):
            gaps.append(released[-1] - back[-1])
    return min(gaps) if gaps else None


def figures(waves):
    """All printed figures of the macro bench, in printed units."""
    vdd = float(np.median(waves["v(vdd)"]))
    threshold = vdd / 2
    time = waves.time
    cycles, period = decode(waves, vdd)

    # reset release and the end of calibration
    released = crossings(time, waves["v(rst_n)"], threshold, True)
    if len(released) == 0:
        raise MacroError("reset is never released")
    done = crossings(time, waves["v(cal_done)"], threshold, True, released[0])
    if len(done) == 0:
        raise MacroError("calibration never ends")
    cal_cycles = sum(1 for cycle in cycles if released[0] < cycle.start <= done[0])
    finished = crossings(time, waves["v(done)"], threshold, True, done[0])
    if len(finished) == 0:
        raise MacroError("the pattern sequence never finishes")

    # cal_fail is registered with cal_done, so read it a nanosecond after cal_done rises
    cal_fail = int(bit(waves, "v(cal_fail)", done[0] + 1e-9, threshold))

    # VREF before every cycle that reads it
    falls = crossings(time, waves["v(clk)"], threshold, rising=False)
    settling = [vref_settling(waves, cycle, falls) for cycle in cycles
                if cycle.ce and not cycle.we and cycle.start > released[0]]
    settling = [value for value in settling if value is not None]
    if not settling:
        raise MacroError("no read after reset has a falling clock edge before it")

    # calibration reads of the replica 1 (row 0) and 0 (row 1)
    replica = {0: [], 1: []}
    for cycle in cycles:
        if cycle.ce and not cycle.cal_done and not (cycle.we or cycle.rfsh) and cycle.addr in replica:
            levels = sense_levels(waves, cycle, period, vdd)
            if levels is None:
                raise MacroError(f"calibration read at {cycle.start * 1e9:.1f} ns has no SAE")
            replica[cycle.addr].append(levels)
    if not replica[0] or not replica[1]:
        raise MacroError("calibration reads no replica 1 or no replica 0")

    # user traffic against what was written
    memory = {}
    errors = 0
    reads = 0
    refreshes = 0
    access = []
    final = []
    gaps = []
    for cycle in cycles:
        if not (cycle.ce and cycle.cal_done):
            continue
        if cycle.we or cycle.rfsh:
            gap = write_gap(waves, cycle, period, vdd)
            if gap is not None:
                gaps.append(gap)
        if cycle.we:
            memory[cycle.addr] = cycle.din
            continue
        expected = memory.get(cycle.addr)
        latched = read_word(waves, cycle.start + period / 2 - SAMPLE_GUARD, threshold)
        if cycle.rfsh:
            if expected is not None:
                refreshes += 1
                errors += bin(latched ^ expected).count("1")
            continue
        if expected is None:
            raise MacroError(f"row {cycle.addr} is read at {cycle.start * 1e9:.1f} ns "
                             "before it was written")
        reads += 1
        errors += bin(latched ^ expected).count("1")
        delay = access_time(waves, cycle, period, threshold)
        if delay is not None:
            access.append(delay)
        levels = sense_levels(waves, cycle, period, vdd)
        if levels is not None:
            final.append((levels, cycle.half))
    if reads == 0:
        raise MacroError("no user read after calibration")
    if not access:
        raise MacroError("no read moved a data output, so no access time")
    if not gaps:
        raise MacroError("no write drove a bitline high, so no end-of-write gap")

    # Replica levels as the replica latch sees them: VREF plus the difference of its held
    # inputs, at the last read of each search, which lies next to that replica's trip. The
    # step that the held reference takes as it is sampled grows with the code, so it is
    # taken at each read's own code rather than at the calibrated one.
    def level(levels):
        return levels["vref"] + levels["xcol16.rhold"] - levels["xcol16.vhold"]

    one = level(replica[0][-1])
    zero = level(replica[1][-1])
    held = float(np.median([levels["vref"] for levels, _ in final]))
    step = float(np.median([levels["xcol16.vhold"] - levels["vref"] for levels, _ in final]))
    lsb = float(np.median([(levels["xref.t15"] - levels["xref.t0"]) / 15 for levels, _ in final]))
    if not lsb > 0:
        raise MacroError("the reference string's taps do not rise")
    base = float(np.median([levels["xref.t0"] + half * lsb / 2 for levels, half in final]))

    results = {
        "bit_errors": errors,
        "reads": reads,
        "refresh_reads": refreshes,
        "t_access_ns": max(access) * 1e9,
        "cal_cycles": cal_cycles,
        "cal_error_lsb": abs(held - (one + zero) / 2) / lsb,
        "replica_one_lsb": (one - base) / lsb,
        "replica_zero_lsb": (zero - base) / lsb,
        "lsb_mv": lsb * 1e3,
        "sample_step_mv": step * 1e3,
        "write_gap_ns": min(gaps) * 1e9,
        "cal_fail": cal_fail,
        "vref_settle_ns": max(settle for settle, _ in settling) * 1e9,
        "vref_dip_mv": max(dip for _, dip in settling) * 1e3,
    }
    for name, value in results.items():
        if not np.isfinite(value):
            raise MacroError(f"{name} is not finite")
    return results


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    return wave.post("macro", argv, wave.read_raw, figures, (MacroError,))


if __name__ == "__main__":
    sys.exit(main())
