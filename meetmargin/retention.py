"""Retention of the macro at the calibrated reference"""

import math
import os
import re
import subprocess
import sys
import time
from pathlib import Path

import numpy as np
from scipy import interpolate, optimize

from meetmargin import model, model_params, wave
from meetmargin.macro import DECISION

ROOT = Path(__file__).resolve().parent.parent
PERIOD = 50e-9
EDGE = 0.3e-9
ROWS = 16
COLUMNS = 17
# cells whose written levels start the hold: a 1 in row 0 and a 0 in row 1
PROBE_ONE = 3
PROBE_ZERO = 11

# Background of ones above vdd, the decks' background parameter in benches/bench_cells.sp.
# The row written_level holds a written 1 at or below it at every corner.
BACKGROUND = 0.1

# First hold record, long enough for a stored 0 to reach its trip at 27 C. The hold is
# then run again over one and a half times the first crossing, to place it finely.
HOLD = 60.0
POINTS = 4000

# The hold deck's own gmin. At the configuration's 1e-15 S, gmin across the drain junction
# supplies about 40 % of a stored 0's pull-up at 27 C.
HOLD_GMIN = 1e-18

# Storage levels of the trip read, from vdd, and how many in each half of row 0
RAMP = (-0.8, 0.1)
RAMP_POINTS = 8

# Settings at which the ramp is read in the calibration deck, around the midpoints that this
# calibration places at the six corners (7.5 to 9 LSB)
CANDIDATES = [(8, 1), (9, 1), (9, 0), (10, 1)]

STARTED = time.monotonic()

SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"


class RetentionError(RuntimeError):
    """A simulation failed or its record does not hold what the figures need."""


def log(message):
    print(f"retention: {time.monotonic() - STARTED:6.0f} s: {message}", file=sys.stderr, flush=True)


def storage_node(row, column):
    """A storage node as the extracted array names it, which is flat below gc_array."""
    return f"xmacro.xarray.xr{row}_xc{column}_sn"


def pwl(levels, vdd):
    """PWL source text for a level per cycle, moving at the falling edge before each cycle."""
    points = [(0.0, levels[0] * vdd)]
    for cycle, level in enumerate(levels):
        when = (cycle + 0.5) * PERIOD
        points += [(when, points[-1][1]), (when + EDGE, level * vdd)]
    return "pwl(" + " ".join(f"{time:.4e} {value:.4g}" for time, value in points) + ")"


def clock_source(vdd, cycles):
    """Clock source text: free-running, or a number of pulses and then low."""
    if cycles is None:
        return f"vclock clock_source 0 pulse(0 {vdd} {PERIOD} {EDGE} {EDGE} {PERIOD / 2 - EDGE} {PERIOD})"
    points = [(0.0, 0.0)]
    for cycle in range(cycles):
        rise = (cycle + 1) * PERIOD
        points += [(rise, 0.0), (rise + EDGE, vdd), (rise + PERIOD / 2, vdd),
                   (rise + PERIOD / 2 + EDGE, 0.0)]
    return "vclock clock_source 0 pwl(" + " ".join(f"{time:.4e} {value:.4g}" for time, value in points) + ")"


def macro_deck(title, program, vdd, code, half, initial, control, own_supply=False,
               clock_cycles=None, nodeset=None):
    """A deck that runs gc_macro through a program of cycles, one dict of levels a cycle.

    A cycle's dict may also hold its own code and half, in place of the given ones. din
    drives data columns 0 to 7 and dinh columns 8 to 15. With own_supply the macro draws
    from vmacro alone, so that its energy can be read apart from the drivers'. With
    clock_cycles the clock stops low after that many pulses. nodeset guides the operating
    point to the given levels.
    """
    names = ["ce", "we", "rfsh", "rwe", "a0", "a1", "a2", "a3", "rdin", "din", "dinh"]
    lines = [title,
             f".include {os.environ['SIGNOFF_HEADER']}",
             f".include {os.environ['SIGNOFF_NETLIST']}",
             f".include {ROOT / 'circuits/gc_macro.sp'}",
             f".include {ROOT / 'benches/bench_cells.sp'}",
             "vsupply vdd 0 {vdd}",
             *(["vmacro vdd_macro 0 {vdd}"] if own_supply else []),
             clock_source(vdd, clock_cycles),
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

    # macro, data columns 0 to 7 from din and 8 to 15 from dinh
    outputs = " ".join(f"dout{index}" for index in range(16))
    lines.append(f"xmacro clk ce we rfsh rwe a0 a1 a2 a3 {'din ' * 8}{'dinh ' * 8}rdin code0 code1 "
                 f"code2 code3 half {outputs} rdout {'vdd_macro' if own_supply else 'vdd'} 0 gc_macro")
    for index in range(16):
        lines.append(f"cdout{index} dout{index} 0 10f")
    lines.append("cdoutr rdout 0 10f")

    # storage nodes set at the start
    for node, level in initial.items():
        lines.append(f".ic v({node})={level:.4f}")
    for node, level in (nodeset or {}).items():
        lines.append(f".nodeset v({node})={level:.4f}")
    # the header carries the configuration's options, chgtol among them
    lines += [".option klu", ".control", *control, ".endc", ".end", ""]
    return "\n".join(lines)


def spiceinit(workdir):
    """Write ngspice's start-up file into workdir, unless it is there already.

    Decks that run at once in one folder then never read it while it is rewritten.
    """
    path = workdir / ".spiceinit"
    if not path.is_file() or path.read_text() != SPICEINIT:
        path.write_text(SPICEINIT)


def run(deck, name, workdir):
    """Run one deck with ngspice in workdir and return its log; fail on any error."""
    path = workdir / f"{name}.sp"
    path.write_text(deck)
    spiceinit(workdir)
    log(f"simulating {name}")
    result = subprocess.run(["ngspice", "-b", path.name], cwd=workdir, capture_output=True,
                            text=True)
    text = result.stdout + result.stderr
    (workdir / f"{name}.log").write_text(text)
    if result.returncode != 0 or re.search(r"^\s*error", text, re.IGNORECASE | re.MULTILINE):
        raise RetentionError(f"{name}: ngspice failed, see {workdir / (name + '.log')}")
    return text


def calibrate(workdir, vdd):
    """Calibrate on the replicas, then read the trip ramp at the settings near the midpoint.

    Rows 0 and 1 take the replica pattern, ones in data columns 0 to 7 and zeros in 8 to
    15, so that each half of the array holds one background through every row. The 1 is
    read at code 8 and the 0 at code 15, near where gc_ctrl's search ends for each, because
    the step that the held reference takes as it is sampled grows with the code. Row 2 holds
    the trip ramp and is then read once at each setting of CANDIDATES. The code placed
    between the replicas picks its read, so one deck serves both, and a code outside the
    candidates is read again in a deck of its own.
    """
    program = [dict(ce=1, we=1, din=1, dinh=0, rdin=1)]
    program.append(dict(ce=1, we=1, din=1, dinh=0, rdin=0, a0=1))
    program.append(dict(ce=1, code=8))
    program.append(dict(ce=1, a0=1, code=15))
    for code, half in CANDIDATES:
        program.append(dict(ce=1, a1=1, code=code, half=half))
    program.append(dict())
    reads = (2, 3)
    written = 3 * PERIOD - 1e-9

    levels, initial = ramp(vdd, 2)
    stop = (len(program) + 0.5) * PERIOD
    nodes = [storage_node(0, PROBE_ONE), storage_node(1, PROBE_ZERO)]
    save = ["v(clk)", "v(xmacro.sae)", "v(xmacro.wbl0)", "v(rdout)", "v(xmacro.xcol16.rhold)", "v(xmacro.xcol16.vhold)", "v(xmacro.vref)",
            "v(xmacro.xref.t0)", "v(xmacro.xref.t15)"] + [f"v({node})" for node in nodes]
    save += ramp_save()
    control = ["save " + " ".join(save), f"tran 0.1n {stop:.4e} 0 0.5n", "write calibrate.raw"]
    run(macro_deck("retention calibration", program, vdd, 8, 0, initial, control), "calibrate",
        workdir)
    waves = wave.read_raw(workdir / "calibrate.raw")

    # each replica as its latch sees it: VREF plus the difference of the held inputs, as SAE
    # starts the decision
    found = []
    for cycle in reads:
        start = (cycle + 1) * PERIOD
        when = first_rise(waves, "v(xmacro.sae)", DECISION * vdd, start, start + PERIOD / 2)
        found.append({name: float(waves.at(f"v(xmacro.{name})", when))
                      for name in ("xcol16.rhold", "xcol16.vhold", "vref", "xref.t0", "xref.t15")})
    one, zero = (level["vref"] + level["xcol16.rhold"] - level["xcol16.vhold"] for level in found)
    tap0 = np.mean([level["xref.t0"] for level in found])
    lsb = np.mean([(level["xref.t15"] - level["xref.t0"]) / 15 for level in found])
    code, half = place(one, zero, tap0, lsb)
    held = {"one": float(waves.at(f"v({nodes[0]})", written)),
            "zero": float(waves.at(f"v({nodes[1]})", written))}
    log(f"replica 1 at {one:.4f} V ({(one - tap0) / lsb:.2f} LSB), replica 0 at {zero:.4f} V "
        f"({(zero - tap0) / lsb:.2f} LSB), LSB {lsb * 1e3:.2f} mV, "
        f"code {code} half {half}, SN {held['one']:.3f} V and {held['zero']:.3f} V")

    # trips from the read at the placed code, or from a deck of their own
    if (code, half) in CANDIDATES:
        cycle = len(reads) + 2 + CANDIDATES.index((code, half))
        trips = trips_from_read(waves, vdd, levels, cycle)
        record = (waves, levels, cycle, [cycle, *reads])
    else:
        log(f"code {code} half {half} is not among the candidate reads, reading the ramp again")
        trips, record = trip_deck(workdir, vdd, code, half)
    held["wbl_high_ns"] = model_params.high_time(waves, "v(xmacro.wbl0)", vdd / 2, PERIOD / 2,
                                                 1.5 * PERIOD) * 1e9
    return code, half, one, zero, held, trips, record


# Trip ramp in one row: columns 0 to 7 over ones in every other row, 8 to 15 over zeros. A
# stored 0 sits at 0.83 to 1.06 V over the corners, and an unselected 0 anywhere in that
# range is off, so the zeros' background is fixed.
BACKGROUND_ZERO = 0.9
GROUPS = {"one": range(0, 8), "zero": range(8, 16)}


def ramp(vdd, row):
    """Ramp levels and the initial storage levels with the ramp in one row."""
    levels = vdd + np.linspace(*RAMP, RAMP_POINTS)
    initial = {}
    for other in range(ROWS):
        for column in range(COLUMNS):
            initial[storage_node(other, column)] = (BACKGROUND_ZERO if column in GROUPS["zero"]
                                                    else vdd + BACKGROUND)
    for columns in GROUPS.values():
        for index, column in enumerate(columns):
            initial[storage_node(row, column)] = float(levels[index])
    return levels, initial


def ramp_save():
    names = [f"v(dout{index})" for index in range(16)]
    names += [f"v(xmacro.xcol{index}.rhold) v(xmacro.xcol{index}.vhold)" for index in range(16)]
    return names


def trips_from_read(waves, vdd, levels, cycle):
    """Trip of a 1 and of a 0 from the read of the ramp row in one cycle."""
    start = (cycle + 1) * PERIOD
    when = first_rise(waves, "v(xmacro.sae)", DECISION * vdd, start, start + PERIOD / 2)
    sample = (cycle + 1.5) * PERIOD - 1e-9
    found = {}
    for name, columns in GROUPS.items():
        reads = np.array([waves.at(f"v(dout{column})", sample) > vdd / 2 for column in columns])
        inputs = np.array([float(waves.at(f"v(xmacro.xcol{column}.rhold)", when))
                           - float(waves.at(f"v(xmacro.xcol{column}.vhold)", when))
                           for column in columns])
        found[name] = trip_from_ramp(levels, reads, inputs, name)
    return found["one"], found["zero"]


def trip_deck(workdir, vdd, code, half):
    """Trips from one read of the ramp in row 0 at the given code."""
    levels, initial = ramp(vdd, 0)
    program = [dict(ce=1), dict()]
    control = ["save v(clk) v(xmacro.sae) " + " ".join(ramp_save()),
               f"tran 0.1n {2.5 * PERIOD:.4e} 0 0.5n", "write trip.raw"]
    run(macro_deck("retention trip", program, vdd, code, half, initial, control), "trip", workdir)
    waves = wave.read_raw(workdir / "trip.raw")
    return trips_from_read(waves, vdd, levels, 0), (waves, levels, 0, [0])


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


def trip_from_ramp(levels, reads, inputs, name):
    """Trip level from the decisions along a rising ramp and their latch inputs.

    The reads must go from 0 to 1 once as the level rises. Within the bracketing pair the
    trip is where the latch input, interpolated monotonically over the two levels on each
    side of the flip (below the read device's threshold the inputs stay flat), crosses
    the input at which the latch changed its decision: zero, or the mean of the pair's inputs
    when their signs do not straddle zero (the latch's own offset).
    """
    if reads[0] or not reads[-1]:
        raise RetentionError(f"trip {name}: levels from {levels[0]:.3f} to {levels[-1]:.3f} V "
                             f"do not bracket the trip (reads {reads.astype(int)})")
    if not all(reads[index] <= reads[index + 1] for index in range(len(reads) - 1)):
        raise RetentionError(f"trip {name}: reads are not monotonic in the storage level: "
                             f"{reads.astype(int)}")
    first = int(np.argmax(reads))
    low, high = float(levels[first - 1]), float(levels[first])
    before, after = float(inputs[first - 1]), float(inputs[first])
    window = slice(max(first - 2, 0), min(first + 2, len(levels)))
    steps = np.diff(inputs[window])
    if not (np.all(steps > 0) or np.all(steps < 0)):
        raise RetentionError(f"trip {name}: latch inputs are not monotonic around the flip: "
                             + " ".join(f"{value * 1e3:+.1f}" for value in inputs) + " mV")
    threshold = 0.0 if before * after < 0 else (before + after) / 2
    curve = interpolate.PchipInterpolator(levels[window], inputs[window] - threshold)
    level = optimize.brentq(curve, low, high, xtol=1e-5)
    log(f"trip {name}: a read flips between SN {low:.4f} and {high:.4f} V, "
        f"latch inputs {before * 1e3:+.1f} and {after * 1e3:+.1f} mV, trip at {level:.4f} V")
    return level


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
    """Hold over the long record, then again over 1.5 times its last crossing.

    The idle 0 can cross well after the disturbed one (fs at 70 C), so the second record
    must reach past every level that crossed in the first.
    """
    waves = hold(workdir, held["one"], held["zero"], HOLD, "hold_long")
    times = [value for value in crossings(waves, trip_one, trip_zero).values() if value]
    if not times:
        return waves
    record = 1.5 * max(times)
    log(f"crossings near {min(times):.4g} to {max(times):.4g} s, holding again over {record:.4g} s")
    return hold(workdir, held["one"], held["zero"], record)


def model_file(workdir, vdd, code, half, held, record):
    """Model parameters from this run: the lone cell and DAC decks, and the calibration deck's
    written levels and trip read."""
    params = {"vdd": vdd, "temp": float(os.environ["SIGNOFF_TEMP"])}
    params.update(model_params.cells(workdir, vdd))
    params.update(model_params.dac(workdir, vdd))
    waves, levels, cycle, reads = record
    tap = float(params[f"vref_half{half}"][1][code])
    params.update(model_params.ramp_read(waves, vdd, levels, cycle, tap))
    params.update(sn_one=held["one"], sn_zero=held["zero"], wbl_high_ns=held["wbl_high_ns"],
                  access_ns=model_params.access_time(waves, vdd, reads) * 1e9,
                  background_ones=vdd + BACKGROUND, background_zeros=BACKGROUND_ZERO)
    path = workdir / "model_params.txt"
    model_params.write(path, params, [
        f"gc_macro model parameters of the retention bench at {vdd} V, {params['temp']:g} C",
        "energy is not simulated here"])
    return path


def model_figures(workdir, path, code, half, retention_us):
    """Retention of the model, idle and under write disturb, and its error in percent."""
    idle = model.hold_retention(workdir, path, code, half, disturb=False)
    disturb = model.hold_retention(workdir, path, code, half, disturb=True)
    retention = min(idle, disturb) * 1e6
    return {
        "model_retention_us": retention,
        "model_retention_idle_us": idle * 1e6,
        "model_retention_disturb_us": disturb * 1e6,
        "model_error_pct": model_error(retention, retention_us),
    }


def model_error(model_us, transistor_us):
    """|model - transistor| / transistor in percent."""
    if not (math.isfinite(transistor_us) and transistor_us > 0):
        raise RetentionError(f"the transistor retention {transistor_us} us gives no reference")
    if not (math.isfinite(model_us) and model_us > 0):
        raise RetentionError(f"the model retention {model_us} us is not a time")
    return abs(model_us - transistor_us) / transistor_us * 100


def main():
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_TEMP"):
        if name not in os.environ:
            log(f"{name} is not set; run this through signoff")
            return 2
    workdir = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    try:
        # calibrate, and find the trips of a data cell at that code, each against its worst
        # background: unselected ones lift a bitline that a 1 must pull down, and zeros
        # leave a 0 alone
        code, half, one, zero, held, (trip_one, trip_zero), record = calibrate(workdir, vdd)

        # hold the written levels
        waves = hold_to_crossing(workdir, held, trip_one, trip_zero)
        results = figures(waves, trip_one, trip_zero, held["one"], held["zero"])

        # the same hold on the model, from tables of this run
        path = model_file(workdir, vdd, code, half, held, record)
        results.update(model_figures(workdir, path, code, half, results["retention_us"]))
    except (RetentionError, wave.WaveError, model_params.ModelError, model.ModelRunError) as error:
        log(f"error: {error}")
        return 1
    results.update(cal_code=code - half / 2, replica_one_v=one, replica_zero_v=zero)
    for name, value in results.items():
        print(f"{name} = {value:.6g}")
    return 0


# Run the imported copy of this module, the one that model_params shares, so that its errors
# are the ones main catches.
if __name__ == "__main__":
    from meetmargin.retention import main as shared_main
    sys.exit(shared_main())
