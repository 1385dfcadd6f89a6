"""Retention of the macro at the calibrated reference"""

import math
import os
import re
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

from meetmargin import wave
from meetmargin.macro import DECISION

ROOT = Path(__file__).resolve().parent.parent
PERIOD = 50e-9
EDGE = 0.3e-9
ROWS = 16
COLUMNS = 17
PROBE = 3

# A written 1 sits up to about 0.1 V above vdd: the background of ones above vdd, the
# same level as the decks' background parameter in benches/bench_cells.sp.
BACKGROUND = 0.1

# First hold record, long enough for a stored 0 to reach its trip at 27 C. The hold is
# then run again over one and a half times the first crossing, to place it finely.
HOLD = 60.0
POINTS = 4000

# The hold deck's own gmin. At the configuration's 1e-15 S, gmin across the drain junction
# supplies about 40 % of a stored 0's pull-up at 27 C.
HOLD_GMIN = 1e-18

STARTED = time.monotonic()

SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"


class RetentionError(RuntimeError):
    """A simulation failed or its record does not hold what the figures need."""


def log(message):
    print(f"retention: {time.monotonic() - STARTED:6.0f} s: {message}", file=sys.stderr, flush=True)


def storage_node(row, column):
    return f"xmacro.xarray.xr{row}.xc{column}.sn"


def pwl(levels, vdd):
    """PWL source text for a level per cycle, moving at the falling edge before each cycle."""
    points = [(0.0, levels[0] * vdd)]
    for cycle, level in enumerate(levels):
        when = (cycle + 0.5) * PERIOD
        points += [(when, points[-1][1]), (when + EDGE, level * vdd)]
    return "pwl(" + " ".join(f"{time:.4e} {value:.4g}" for time, value in points) + ")"


def macro_deck(title, program, vdd, code, half, initial, control):
    """A deck that runs gc_macro through a program of cycles, one dict of levels a cycle.

    A cycle's dict may also hold its own code and half, in place of the given ones.
    """
    names = ["ce", "we", "rfsh", "rwe", "a0", "a1", "a2", "a3", "rdin", "din"]
    lines = [title,
             f".include {os.environ['SIGNOFF_HEADER']}",
             f".include {os.environ['SIGNOFF_NETLIST']}",
             f".include {ROOT / 'circuits/gc_macro.sp'}",
             f".include {ROOT / 'benches/bench_cells.sp'}",
             "vsupply vdd 0 {vdd}",
             f"vclock clock_source 0 pulse(0 {vdd} {PERIOD} {EDGE} {EDGE} {PERIOD / 2 - EDGE} {PERIOD})",
             "rclock clock_source clock_in 1k",
             "xclock clock_in clk vdd 0 clock_buffer"]

    # inputs, through real drivers
    for name in names:
        levels = [cycle.get(name, 0) for cycle in program]
        lines.append(f"vs{name} s{name} 0 {pwl(levels, vdd)}")
        lines.append(f"xb{name} s{name} {name} vdd 0 input_buffer")
    # reference code, the given one unless a cycle names its own
    for bit in range(4):
        levels = [(cycle.get("code", code) >> bit) & 1 for cycle in program]
        lines.append(f"vscode{bit} scode{bit} 0 {pwl(levels, vdd)}")
        lines.append(f"xbcode{bit} scode{bit} code{bit} vdd 0 input_buffer")
    levels = [cycle.get("half", half) for cycle in program]
    lines.append(f"vshalf shalf 0 {pwl(levels, vdd)}")
    lines.append("xbhalf shalf half vdd 0 input_buffer")

    # macro, every data column from one din
    outputs = " ".join(f"dout{index}" for index in range(16))
    lines.append(f"xmacro clk ce we rfsh rwe a0 a1 a2 a3 {'din ' * 16}rdin code0 code1 code2 code3 "
                 f"half {outputs} rdout vdd 0 gc_macro")
    for index in range(16):
        lines.append(f"cdout{index} dout{index} 0 10f")
    lines.append("cdoutr rdout 0 10f")

    # storage nodes set at the start
    for node, level in initial.items():
        lines.append(f".ic v({node})={level:.4f}")
    # the header carries the configuration's options, chgtol among them
    lines += [".option klu", ".control", *control, ".endc", ".end", ""]
    return "\n".join(lines)


def run(deck, name, workdir):
    """Run one deck with ngspice in workdir and return its log; fail on any error."""
    path = workdir / f"{name}.sp"
    path.write_text(deck)
    (workdir / ".spiceinit").write_text(SPICEINIT)
    log(f"simulating {name}")
    result = subprocess.run(["ngspice", "-b", path.name], cwd=workdir, capture_output=True,
                            text=True)
    text = result.stdout + result.stderr
    (workdir / f"{name}.log").write_text(text)
    if result.returncode != 0 or re.search(r"^\s*error", text, re.IGNORECASE | re.MULTILINE):
        raise RetentionError(f"{name}: ngspice failed, see {workdir / (name + '.log')}")
    return text


def calibrate(workdir, vdd):
    """Write the pattern, read both replicas near their trips, and place the code between them.

    The 1 is read at code 8 and the 0 at code 15, near where gc_ctrl's search ends for each,
    because the step that the held reference takes as it is sampled grows with the code.
    """
    program = [dict(ce=1, we=1, din=1, rdin=1)]
    program.append(dict(ce=1, we=1, din=0, rdin=0, a0=1))
    program.append(dict())
    program.append(dict(ce=1, code=8))
    program.append(dict(ce=1, a0=1, code=15))
    program.append(dict())
    reads = (3, 4)
    written = 3 * PERIOD

    # rows 2 to 15 start out holding ones a little above vdd, the harder background
    background = {storage_node(row, column): vdd + BACKGROUND for row in range(2, ROWS)
                  for column in range(COLUMNS)}
    stop = (len(program) + 1) * PERIOD
    nodes = [storage_node(0, PROBE), storage_node(1, PROBE)]
    save = ["v(clk)", "v(xmacro.sae)", "v(xmacro.xcol16.rhold)", "v(xmacro.xcol16.vhold)", "v(xmacro.vref)",
            "v(xmacro.xref.t0)", "v(xmacro.xref.t15)"] + [f"v({node})" for node in nodes]
    control = ["save " + " ".join(save), f"tran 0.1n {stop:.4e} 0 0.5n", "write calibrate.raw"]
    run(macro_deck("retention calibration", program, vdd, 8, 0, background, control), "calibrate",
        workdir)
    waves = wave.read_raw(workdir / "calibrate.raw")

    # each replica as its latch sees it: VREF plus the difference of the held inputs, as SAE
    # starts the decision
    levels = []
    for cycle in reads:
        start = (cycle + 1) * PERIOD
        when = first_rise(waves, "v(xmacro.sae)", DECISION * vdd, start, start + PERIOD / 2)
        levels.append({name: float(waves.at(f"v(xmacro.{name})", when))
                       for name in ("xcol16.rhold", "xcol16.vhold", "vref", "xref.t0", "xref.t15")})
    one, zero = (level["vref"] + level["xcol16.rhold"] - level["xcol16.vhold"] for level in levels)
    tap0 = np.mean([level["xref.t0"] for level in levels])
    lsb = np.mean([(level["xref.t15"] - level["xref.t0"]) / 15 for level in levels])
    code, half = place(one, zero, tap0, lsb)
    held = {"one": float(waves.at(f"v({nodes[0]})", written)),
            "zero": float(waves.at(f"v({nodes[1]})", written))}
    log(f"replica 1 at {one:.4f} V ({(one - tap0) / lsb:.2f} LSB), replica 0 at {zero:.4f} V "
        f"({(zero - tap0) / lsb:.2f} LSB), LSB {lsb * 1e3:.2f} mV, "
        f"code {code} half {half}, SN {held['one']:.3f} V and {held['zero']:.3f} V")
    return code, half, one, zero, held


def first_rise(waves, name, level, start, stop):
    values = waves[name]
    mask = (waves.time >= start) & (waves.time <= stop)
    index = np.flatnonzero(mask[:-1] & (values[:-1] <= level) & (values[1:] > level))
    if len(index) == 0:
        raise RetentionError(f"{name} never rises between {start * 1e9:.0f} and {stop * 1e9:.0f} ns")
    return float(waves.time[index[0] + 1])


def place(one, zero, tap0, lsb):
    """Code and half nearest the replica midpoint, in half-LSB steps from tap 0 with half off.

    Each level is first held to the range that gc_ctrl's search resolves, half a step beyond
    the lowest and highest settings, so that a 0 above tap 15 counts as gc_ctrl sees it.
    """
    if not lsb > 0:
        raise RetentionError("the reference taps do not rise")
    positions = np.clip([2 * (one - tap0) / lsb, 2 * (zero - tap0) / lsb], -1.5, 30.5)
    steps = int(np.clip(np.floor(positions.mean() + 0.5), -1, 30))
    return (steps + 1) // 2, steps % 2


def trip_level(workdir, vdd, code, half, low, high, background, name):
    """Storage level at which a read flips, from one read of row 0 holding a ramp of levels.

    Each data column of row 0 holds one level of the ramp, and rows 1 to 15 hold the fixed
    background level in every column, so that each column's bitline sees the same unselected
    cells whatever level is under test. The replica column holds the background too.
    """
    levels = np.linspace(low, high, 16)
    initial = {storage_node(row, column): background for row in range(1, ROWS)
               for column in range(COLUMNS)}
    initial.update({storage_node(0, column): float(levels[column]) for column in range(16)})
    initial[storage_node(0, 16)] = background
    program = [dict(ce=1), dict()]
    control = ["save v(clk) " + " ".join(f"v(dout{index})" for index in range(16)),
               f"tran 0.1n {2.5 * PERIOD:.4e} 0 0.5n", f"write {name}.raw"]
    run(macro_deck(f"retention {name}", program, vdd, code, half, initial, control), name, workdir)
    waves = wave.read_raw(workdir / f"{name}.raw")
    sample = 1.5 * PERIOD - 1e-9
    reads = np.array([waves.at(f"v(dout{index})", sample) > vdd / 2 for index in range(16)])
    if reads[0] or not reads[-1]:
        raise RetentionError(f"{name}: levels from {low:.3f} to {high:.3f} V do not bracket the trip "
                             f"(reads {reads.astype(int)})")
    if not all(reads[index] <= reads[index + 1] for index in range(15)):
        raise RetentionError(f"{name}: reads are not monotonic in the storage level: "
                             f"{reads.astype(int)}")
    first = int(np.argmax(reads))
    log(f"{name}: a read flips between SN {levels[first - 1]:.4f} and {levels[first]:.4f} V")
    return float(levels[first - 1]), float(levels[first])


def trip(workdir, vdd, code, half, background, name):
    """Trip level against one background: a coarse ramp, then a fine one around its flip."""
    low, high = trip_level(workdir, vdd, code, half, 0.5, vdd + 0.1, background, f"{name}_coarse")
    margin = (high - low) / 2
    low, high = trip_level(workdir, vdd, code, half, low - margin, high + margin, background,
                           f"{name}_fine")
    return (low + high) / 2


def hold(workdir, one, zero, record, name="hold"):
    """Storage nodes of lone cells held from their written levels, idle and under write disturb."""
    lines = ["retention hold",
             f".include {os.environ['SIGNOFF_HEADER']}",
             f".include {os.environ['SIGNOFF_NETLIST']}",
             "vsupply vdd 0 {vdd}",
             "* idle: WBL at 0 V, wordlines and RBL at vdd",
             "xone vdd 0 vdd vdd vdd 0 gc_cell",
             "xzero vdd 0 vdd vdd vdd 0 gc_cell",
             "* write disturb: writes of 1 in the other rows hold WBL at vdd (bound)",
             "xdisturb vdd vdd vdd vdd vdd 0 gc_cell",
             f".ic v(xone.sn)={one:.4f} v(xzero.sn)={zero:.4f} v(xdisturb.sn)={zero:.4f}",
             ".control",
             f"option gmin={HOLD_GMIN:g}",
             "save v(xone.sn) v(xzero.sn) v(xdisturb.sn)",
             f"tran {record / POINTS:.4e} {record:.4e} 0 {record / POINTS:.4e}",
             f"write {name}.raw", ".endc", ".end", ""]
    run("\n".join(lines), name, workdir)
    return wave.read_raw(workdir / f"{name}.raw")


def crossing(time, values, level, falling):
    """First time values pass level, or None within the record."""
    passed = values < level if falling else values > level
    index = np.flatnonzero(passed)
    if len(index) == 0:
        return None
    if index[0] == 0:
        return 0.0
    before, after = index[0] - 1, index[0]
    fraction = (level - values[before]) / (values[after] - values[before])
    return float(time[before] + fraction * (time[after] - time[before]))


def crossings(hold_waves, trip_one, trip_zero):
    """First crossing of its trip by each stored level, None where it holds through the record.

    A 1 is lost when it falls below the trip found against a background of ones, and a 0
    when it rises above the trip found against a background of zeros.
    """
    time = hold_waves.time
    return {
        "one": crossing(time, hold_waves["v(xone.sn)"], trip_one, falling=True),
        "zero": crossing(time, hold_waves["v(xzero.sn)"], trip_zero, falling=False),
        "zero_disturb": crossing(time, hold_waves["v(xdisturb.sn)"], trip_zero, falling=False),
    }


def figures(hold_waves, trip_one, trip_zero, held_one, held_zero):
    """Retention times in us, and the resting 1's margin above its trip in mV.

    A stored 1 that rests above its trip never limits retention. A stored 0 that never
    reaches its trip within the record is an error, because the record then gives no time.
    """
    times = crossings(hold_waves, trip_one, trip_zero)
    record = float(hold_waves.time[-1])
    for name in ("zero", "zero_disturb"):
        if times[name] is None:
            raise RetentionError(f"the stored {name.replace('_', ' ')} holds past the "
                                 f"{record:.3g} s record, so the record gives no retention")
    one = times["one"] if times["one"] is not None else math.inf
    idle = min(one, times["zero"])
    disturb = min(one, times["zero_disturb"])
    resting = float(hold_waves["v(xone.sn)"][-1])
    return {
        "retention_us": min(idle, disturb) * 1e6,
        "retention_idle_us": idle * 1e6,
        "retention_disturb_us": disturb * 1e6,
        "one_margin_mv": (resting - trip_one) * 1e3,
        "trip_one_v": trip_one,
        "trip_zero_v": trip_zero,
        "sn_one_v": held_one,
        "sn_zero_v": held_zero,
    }


def hold_to_crossing(workdir, held, trip_one, trip_zero):
    """Hold over the long record, then again over 1.5 times the first crossing."""
    waves = hold(workdir, held["one"], held["zero"], HOLD, "hold_long")
    times = [value for value in crossings(waves, trip_one, trip_zero).values() if value]
    if not times:
        return waves
    record = 1.5 * min(times)
    log(f"first crossing near {min(times):.4g} s, holding again over {record:.4g} s")
    return hold(workdir, held["one"], held["zero"], record)


def main():
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_TEMP"):
        if name not in os.environ:
            log(f"{name} is not set; run this through signoff")
            return 2
    workdir = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    try:
        # calibrate on the replica levels
        code, half, one, zero, held = calibrate(workdir, vdd)

        # trip levels of a data cell at that code, each against its worst background:
        # unselected ones lift a bitline that a 1 must pull down, and zeros leave a 0 alone
        trip_one = trip(workdir, vdd, code, half, vdd + BACKGROUND, "trip_one")
        trip_zero = trip(workdir, vdd, code, half, held["zero"], "trip_zero")

        # hold the written levels
        waves = hold_to_crossing(workdir, held, trip_one, trip_zero)
        results = figures(waves, trip_one, trip_zero, held["one"], held["zero"])
    except (RetentionError, wave.WaveError) as error:
        log(f"error: {error}")
        return 1
    results.update(cal_code=code - half / 2, replica_one_v=one, replica_zero_v=zero)
    for name, value in results.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
