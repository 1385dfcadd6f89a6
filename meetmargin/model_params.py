"""Block simulations and parameter file of the gc_macro model

The parameter file is plain text, one item a line, and # starts a comment line:

    name value      a scalar
    name x y        one point of a table, x rising down the file

| Name | Kind | Meaning |
|---|---|---|
| vdd, temp | scalar | Corner the file was made at (V, C) |
| sn_one, sn_zero | scalar | Written storage levels once WWLB is back at vdd (V) |
| access_ns | scalar | Rising clk to the last dout edge of a read (ns) |
| wbl_high_ns | scalar | Time a write of 1 holds its WBL above vdd/2 (ns) |
| background_ones, background_zeros | scalar | Unselected storage level under rbl_ones and rbl_zeros (V) |
| e_read_pj, e_write_pj, e_refresh_pj | scalar | Supply energy of one access (pJ), optional |
| p_idle_uw | scalar | Macro supply power with the clock stopped (uW), optional |
| e_burst_pj | scalar | gc_ctrl's energy over one refresh burst (pJ), optional |
| leak_idle, leak_disturb | table | SN (V) against current out of SN (A), WBL at 0 V and at vdd |
| c_sn | table | SN (V) against its small-signal capacitance (F) |
| rbl_ones, rbl_zeros | table | SN (V) against the read bitline at SAE (V) over that background |
| vref_half0, vref_half1 | table | code against the DAC tap (V) |

The read bitline is given as the DAC's static tap plus the held latch input difference at
SAE, so that a read compares it with the vref tables as the latch compares its inputs.
"""

import math
import os
import sys
import time
from pathlib import Path

import numpy as np
from scipy import interpolate

from meetmargin import retention, taps, wave

# leakage table step and span above vdd (SN never rises 0.3 V above vdd)
LEAK_STEP = 0.005
LEAK_ABOVE = 0.4
CAP_STEP = 0.05
# read bitline table step between the ramp's levels
RBL_STEP = 0.005

# read setting of the ramp deck, near the midpoints that calibration places
RAMP_CODE = (11, 1)

# frequency of the small-signal capacitance
CAP_FREQUENCY = 1e6

SCALARS = ("vdd", "temp", "sn_one", "sn_zero", "access_ns", "wbl_high_ns", "background_ones",
           "background_zeros", "e_read_pj", "e_write_pj", "e_refresh_pj", "p_idle_uw",
           "e_burst_pj")
TABLES = ("leak_idle", "leak_disturb", "c_sn", "rbl_ones", "rbl_zeros", "vref_half0",
          "vref_half1")
REQUIRED = ("vdd", "sn_one", "sn_zero", "access_ns", "wbl_high_ns", "background_ones",
            "background_zeros") + TABLES

STARTED = time.monotonic()


class ModelError(RuntimeError):
    """A block simulation failed, or a parameter file is missing or garbled."""


def log(message):
    print(f"model_params: {time.monotonic() - STARTED:6.0f} s: {message}", file=sys.stderr,
          flush=True)


def run(deck, name, workdir):
    """Run one deck with ngspice in workdir and return its log; fail on any error."""
    try:
        return retention.run(deck, name, workdir)
    except retention.RetentionError as error:
        raise ModelError(str(error)) from error


def header():
    return [f".include {os.environ['SIGNOFF_HEADER']}", f".include {os.environ['SIGNOFF_NETLIST']}"]


def read_columns(path, count):
    """Rows of count numbers from a wrdata or echo table; fail on anything else."""
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"{path} is missing")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != count:
            raise ModelError(f"{path}:{number}: {len(fields)} fields, {count} expected")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise ModelError(f"{path}:{number}: cannot read {line!r}") from None
    if not rows:
        raise ModelError(f"{path} holds no data")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise ModelError(f"{path}: a value is not finite")
    return data


def cell_deck(vdd, name="cells", instances=(("idle", "0"), ("disturb", "vdd")), extra=()):
    """Lone gc_cells with SN forced, swept for leakage and probed for capacitance.

    Each instance's storage node is driven from a source of its own, WWLB, RWLB and RBL at
    vdd as in a hold, and WBL as given. The hold deck's own gmin applies.
    """
    top = vdd + LEAK_ABOVE
    lines = [f"meetmargin model: lone cell leakage and capacitance", *header(), *extra,
             "vsupply vdd 0 {vdd}"]
    for label, wbl in instances:
        lines.append(f"x{label} vdd {wbl} vdd vdd vdd 0 gc_cell")
        lines.append(f"vsn_{label} x{label}.sn 0 dc 1 ac 1")
    lines += [".control", f"option gmin={retention.HOLD_GMIN:g}"]
    for label, _ in instances:
        lines += [f"dc vsn_{label} 0 {top:.4f} {LEAK_STEP:g}",
                  f"wrdata {name}_{label}.txt -i(vsn_{label})"]
    label = instances[0][0]
    lines += [f'echo "" > {name}_cap.txt', "setplot const", "let level = 0",
              f"while level < {top + CAP_STEP / 2:.4f}",
              f"  alter @vsn_{label}[dc] = level",
              f"  ac lin 1 {CAP_FREQUENCY:g} {CAP_FREQUENCY:g}",
              f"  let cap = -imag(i(vsn_{label})) / (2 * pi * {CAP_FREQUENCY:g})",
              f"  echo $&level $&cap >> {name}_cap.txt",
              "  setplot const", f"  let level = level + {CAP_STEP:g}", "end",
              ".endc", ".end", ""]
    return "\n".join(lines)


def cells(workdir, vdd):
    """Leakage against SN with WBL at 0 V and at vdd, and C_SN against SN."""
    run(cell_deck(vdd), "cells", workdir)
    found = {}
    for label in ("idle", "disturb"):
        data = read_columns(workdir / f"cells_{label}.txt", 2)
        found[f"leak_{label}"] = (data[:, 0], data[:, 1])
    data = read_columns(workdir / "cells_cap.txt", 2)
    if not np.all(data[:, 1] > 0):
        raise ModelError("C_SN is not positive at every level")
    found["c_sn"] = (data[:, 0], data[:, 1])
    log(f"C_SN {data[:, 1].min() * 1e15:.2f} to {data[:, 1].max() * 1e15:.2f} fF, idle leakage "
        f"{np.interp(vdd, *found['leak_idle']) * 1e15:+.3f} fA at vdd")
    return found


def dac(workdir, vdd):
    """DAC taps with half on and off, ref_dac alone and unloaded as in benches/dac.sp."""
    lines = ["meetmargin model: reference taps", *header(),
             "vdac vdd 0 {vdd}",
             "xdac vref code0 code1 code2 code3 half ce vdd 0 ref_dac",
             "vce ce_src 0 {vdd}", "rce ce_src ce 1k"]
    for name in ("half", "code0", "code1", "code2", "code3"):
        lines += [f"v{name} {name}_src 0 0", f"r{name} {name}_src {name} 1k"]
    lines += [".csparam supply={vdd}", ".control", 'echo "half code vref current" > taps.txt',
              "setplot const", "let setting = 0", "while setting < 32",
              "  let shifted = floor(setting / 16)",
              "  let tap = setting - 16 * shifted",
              "  alter @vhalf[dc] = supply * shifted",
              "  alter @vcode0[dc] = supply * (tap - 2 * floor(tap / 2))",
              "  alter @vcode1[dc] = supply * (floor(tap / 2) - 2 * floor(tap / 4))",
              "  alter @vcode2[dc] = supply * (floor(tap / 4) - 2 * floor(tap / 8))",
              "  alter @vcode3[dc] = supply * floor(tap / 8)",
              "  op", "  let level = v(vref)", "  let current = -i(vdac)",
              '  echo "$&shifted $&tap $&level $&current" >> taps.txt',
              "  setplot const", "  let setting = setting + 1", "end", ".endc", ".end", ""]
    run("\n".join(lines), "taps", workdir)
    try:
        levels = taps.read(workdir / "taps.txt")
        found = {f"vref_half{half}": (np.arange(taps.CODES), taps.transfer(levels, half))
                 for half in (0, 1)}
    except taps.TapsError as error:
        raise ModelError(str(error)) from None
    if np.any(np.diff(found["vref_half0"][1]) <= 0):
        raise ModelError("VREF does not rise with every code")
    return found


def bitline_tables(levels, inputs, taps_level, vdd):
    """Read bitline against SN over one background, from one read of the ramp.

    inputs holds each ramp column's held latch input difference (RBL side less VREF side) at
    SAE. The points are resampled along a monotone curve between the ramp's levels.
    """
    levels = np.asarray(levels, dtype=float)
    bitline = taps_level + np.asarray(inputs, dtype=float)
    if len(levels) < 2 or np.any(np.diff(levels) <= 0):
        raise ModelError("the ramp's levels do not rise")
    if not np.all(np.isfinite(bitline)):
        raise ModelError("a held latch input is not finite")
    curve = interpolate.PchipInterpolator(levels, bitline)
    grid = np.arange(levels[0], levels[-1] + RBL_STEP / 2, RBL_STEP)
    return grid, curve(grid)


def ramp_read(waves, vdd, levels, cycle, tap):
    """Bitline tables over ones and zeros from the ramp row read in one cycle."""
    start = (cycle + 1) * retention.PERIOD
    when = retention.first_rise(waves, "v(xmacro.sae)", retention.DECISION * vdd, start,
                                start + retention.PERIOD / 2)
    found = {}
    for name, columns in retention.GROUPS.items():
        inputs = [float(waves.at(f"v(xmacro.xcol{column}.rhold)", when))
                  - float(waves.at(f"v(xmacro.xcol{column}.vhold)", when)) for column in columns]
        table = "rbl_ones" if name == "one" else "rbl_zeros"
        found[table] = bitline_tables(levels, inputs, tap, vdd)
    return found


def high_time(waves, name, level, start, stop):
    """Time a vector spends above level within [start, stop], which must hold one pulse."""
    mask = (waves.time >= start) & (waves.time <= stop)
    time = waves.time[mask]
    values = waves[name][mask]
    rise = retention.crossing(time, values, level, falling=False)
    if rise is None:
        raise ModelError(f"{name} never rises above {level:.3f} V")
    after = time >= rise
    fall = retention.crossing(time[after], values[after], level, falling=True)
    if fall is None:
        raise ModelError(f"{name} stays above {level:.3f} V")
    return fall - rise


def access_time(waves, vdd, cycles):
    """Rising clk to the last output edge of a read, in the first of cycles whose read moves
    an output. A read that latches what the one before it did moves none."""
    for cycle in cycles:
        start = (cycle + 1) * retention.PERIOD - retention.PERIOD / 4
        stop = (cycle + 1.5) * retention.PERIOD
        clock = retention.first_rise(waves, "v(clk)", vdd / 2, start, stop)
        mask = (waves.time >= clock) & (waves.time <= stop)
        last = None
        for name in [f"v(dout{column})" for column in range(16)] + ["v(rdout)"]:
            if name not in waves:
                continue
            moved = np.flatnonzero(np.diff(waves[name][mask] > vdd / 2))
            if len(moved):
                when = float(waves.time[mask][moved[-1] + 1])
                last = when if last is None or when > last else last
        if last is not None:
            return last - clock
    raise ModelError(f"no output moves in the reads of cycles {list(cycles)}, so they give no "
                     "access time")


def energy(waves, source, vdd, cycle, periods):
    """Supply energy over periods from the ce rise of the access in one cycle."""
    start = (cycle + 0.5) * retention.PERIOD
    stop = start + periods * retention.PERIOD
    mask = (waves.time >= start) & (waves.time <= stop)
    charge = -np.trapezoid(waves[source][mask], waves.time[mask])
    if not charge > 0:
        raise ModelError(f"the access of cycle {cycle} draws no charge from {source}")
    return charge * vdd * 1e12


def macro(workdir, vdd, tap):
    """One deck on gc_macro: a write, a read of the SN ramp and a refresh, then an idle cycle.

    Each access is charged from its own ce rise to the next one, and the refresh also takes
    the idle cycle's precharge, so the read's precharge falls to the refresh. Idle cycles
    between the accesses would cost about 13 CPU s each.
    """
    row, ramp_row = 1, 0
    code, half = RAMP_CODE
    program = [dict(ce=1, we=1, din=1, dinh=0, rdin=1, a0=1), dict(ce=1), dict(ce=1, rfsh=1, a0=1),
               dict()]
    write, read, refresh = 0, 1, 2
    levels, initial = retention.ramp(vdd, ramp_row)
    probes = [retention.storage_node(row, retention.PROBE_ONE),
              retention.storage_node(row, retention.PROBE_ZERO)]
    save = ["v(clk)", "v(xmacro.sae)", "v(xmacro.wbl0)", "i(vmacro)"]
    save += [f"v({node})" for node in probes] + retention.ramp_save()
    stop = (len(program) + 0.5) * retention.PERIOD
    control = ["save " + " ".join(save), f"tran 0.1n {stop:.4e} 0 0.5n", "write macro.raw"]
    run(retention.macro_deck("meetmargin model: write, ramp read and refresh", program, vdd, code,
                             half, initial, control, own_supply=True), "macro", workdir)
    waves = wave.read_raw(workdir / "macro.raw")

    written = (write + 2) * retention.PERIOD - 1e-9
    found = ramp_read(waves, vdd, levels, read, tap)
    found.update(
        sn_one=float(waves.at(f"v({probes[0]})", written)),
        sn_zero=float(waves.at(f"v({probes[1]})", written)),
        wbl_high_ns=high_time(waves, "v(xmacro.wbl0)", vdd / 2, (write + 0.5) * retention.PERIOD,
                              (write + 1.5) * retention.PERIOD) * 1e9,
        access_ns=access_time(waves, vdd, [read]) * 1e9,
        e_write_pj=energy(waves, "i(vmacro)", vdd, write, 1),
        e_read_pj=energy(waves, "i(vmacro)", vdd, read, 1),
        e_refresh_pj=energy(waves, "i(vmacro)", vdd, refresh, 1.5),
        background_ones=vdd + retention.BACKGROUND,
        background_zeros=retention.BACKGROUND_ZERO)
    log(f"written 1 at {found['sn_one']:.3f} V and 0 at {found['sn_zero']:.3f} V, WBL high "
        f"{found['wbl_high_ns']:.1f} ns, access {found['access_ns']:.2f} ns, write "
        f"{found['e_write_pj']:.2f} pJ, read {found['e_read_pj']:.2f} pJ, refresh "
        f"{found['e_refresh_pj']:.2f} pJ")
    return found


def write(path, params, notes=()):
    """Write a parameter file, scalars first, then each table."""
    lines = [f"# {note}" for note in notes]
    for name in SCALARS:
        if name in params:
            lines.append(f"{name} {params[name]:.9g}")
    for name in TABLES:
        if name not in params:
            continue
        xs, ys = params[name]
        lines += [f"{name} {x:.9g} {y:.9g}" for x, y in zip(xs, ys)]
    Path(path).write_text("\n".join(lines) + "\n")


def read(path):
    """Parameters of a file written by write, checked as the model checks them."""
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"{path} is missing")
    params = {}
    points = {name: [] for name in TABLES}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        fields = line.split()
        if not fields or fields[0].startswith("#"):
            continue
        try:
            values = [float(field) for field in fields[1:]]
        except ValueError:
            raise ModelError(f"{path}:{number}: cannot parse {line!r}") from None
        if len(values) == 1 and fields[0] in SCALARS:
            params[fields[0]] = values[0]
        elif len(values) == 2 and fields[0] in TABLES:
            points[fields[0]].append(values)
        else:
            raise ModelError(f"{path}:{number}: cannot parse {line!r}")
    for name, rows in points.items():
        if rows:
            data = np.array(rows)
            if np.any(np.diff(data[:, 0]) <= 0):
                raise ModelError(f"{path}: {name} does not rise in its first column")
            params[name] = (data[:, 0], data[:, 1])
    missing = [name for name in REQUIRED if name not in params]
    if missing:
        raise ModelError(f"{path} gives no {', '.join(missing)}")
    return params


def simulate(workdir, vdd):
    """Every block simulation of the model at this corner."""
    params = {"vdd": vdd, "temp": float(os.environ.get("SIGNOFF_TEMP", "nan"))}
    params.update(cells(workdir, vdd))
    params.update(dac(workdir, vdd))
    code, half = RAMP_CODE
    params.update(macro(workdir, vdd, float(params[f"vref_half{half}"][1][code])))
    return params


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        print("usage: python3 -m meetmargin.model_params OUTFILE", file=sys.stderr)
        return 2
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD"):
        if name not in os.environ:
            log(f"{name} is not set; run this through signoff")
            return 2
    workdir = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    output = Path(argv[0])
    if not output.is_absolute():
        output = workdir / output
    try:
        params = simulate(workdir, vdd)
    except (ModelError, retention.RetentionError, wave.WaveError) as error:
        log(f"error: {error}")
        return 1
    corner = os.environ.get("SIGNOFF_CORNER", "?")
    write(output, params, [f"gc_macro model parameters, corner {corner}, {vdd} V, "
                            f"{params['temp']:g} C", "written by python3 -m meetmargin.model_params"])
    log(f"wrote {output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
