"""Standby power of the macro on its model"""

import math
import os
import re
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from meetmargin import model, model_params, retention, wave

PERIOD = retention.PERIOD

# refresh setting, code 11 with half (10.5 LSB), as in the refresh bench
CODE = (11, 1)
# a decayed row 0 that a refresh must restore, as in the refresh bench
DECAYED = -0.04

# idle record after the refresh, and the window that averages it
IDLE_RECORD = 2e-6
IDLE_WINDOW = (1e-6, 2e-6)
# The idle phase needs no fine step once the clock has stopped, and 1 ns keeps the refresh's
# own edges refined by the error control.
MAXIMUM_STEP = 1e-9

INTERVAL = 50e-6
# intervals of the datasheet's standby plot, with half the 27 C retention added
PLOT_INTERVALS = (20e-6, 50e-6, 100e-6, 200e-6, 500e-6, 1e-3, 10e-3, 100e-3, 1.0)
# bursts a record holds: enough for 1 ms, at least 4 and at most 20
BURSTS = (4, 20, 1e-3)

# mismatched lone cells whose leakage gives the retention spread, and the model runs at once
SAMPLES = 32
MODEL_RUNS = 4

STARTED = time.monotonic()


class StandbyError(RuntimeError):
    """A simulation or model run failed, or its record does not hold what the figures need."""


def log(message):
    print(f"standby: {time.monotonic() - STARTED:6.0f} s: {message}", file=sys.stderr, flush=True)


def refresh_and_idle(workdir, vdd):
    """Energy of one row refresh, every row ones, then the macro's idle power.

    Row 0 starts decayed and is refreshed in the only clock pulse, so the refresh also sets
    the column latches. The clock then stays low with ce low, as in the idle bench.
    """
    program = [dict(ce=1, rfsh=1, din=1, dinh=1, rdin=1), dict()]
    initial = {retention.storage_node(row, column): vdd + retention.BACKGROUND
               for row in range(retention.ROWS) for column in range(retention.COLUMNS)}
    for column in range(retention.COLUMNS):
        initial[retention.storage_node(0, column)] = vdd + DECAYED
    outputs = [f"v(dout{index})" for index in range(16)] + ["v(rdout)"]
    nodes = [f"v({retention.storage_node(0, column)})" for column in range(retention.COLUMNS)]

    # set every output latch as a read of ones leaves it
    # The operating point may otherwise leave a latch at its metastable point, which then
    # draws about 1 mA until the first read sets it and counts in the refresh energy.
    latches = {}
    for column in range(retention.COLUMNS):
        latches[f"xmacro.xcol{column}.q"] = vdd
        latches[f"xmacro.xcol{column}.qb"] = 0.0

    control = ["save v(clk) i(vmacro) " + " ".join(outputs + nodes),
               f"tran 0.1n {IDLE_RECORD:.4e} 0 {MAXIMUM_STEP:.4e}", "write standby.raw"]
    deck = retention.macro_deck("meetmargin standby: one refresh, then idle", program, vdd, *CODE,
                                initial, control, own_supply=True, clock_cycles=1,
                                nodeset=latches)
    retention.run(deck, "standby", workdir)
    waves = wave.read_raw(workdir / "standby.raw")
    return refresh_figures(waves, vdd)


def refresh_figures(waves, vdd):
    """Refresh energy and idle power from the record, each only if the refresh did its job."""
    restored = sum(float(waves.at(f"v({retention.storage_node(0, column)})", 2 * PERIOD - 1e-9)) > vdd
                   for column in range(retention.COLUMNS))
    names = [f"v(dout{index})" for index in range(16)] + ["v(rdout)"]
    ones = sum(float(waves.at(name, 2 * PERIOD - 1e-9)) > vdd / 2 for name in names)
    if restored != retention.COLUMNS or ones != retention.COLUMNS:
        raise StandbyError(f"the refresh restored {restored} and read {ones} of "
                           f"{retention.COLUMNS} cells of row 0")
    energy = charge(waves, 0.5 * PERIOD, 2 * PERIOD) * vdd * 1e12
    idle = charge(waves, *IDLE_WINDOW) / (IDLE_WINDOW[1] - IDLE_WINDOW[0]) * vdd * 1e6
    if not energy > 0:
        raise StandbyError(f"the refresh drew {energy:.4g} pJ")
    if not idle > 0:
        raise StandbyError("the supply delivered no net charge over the idle window")
    log(f"refresh {energy:.3f} pJ, idle {idle:.4f} uW")
    return energy, idle


def charge(waves, start, stop):
    """Charge drawn from the macro's supply between two times."""
    mask = (waves.time >= start) & (waves.time <= stop)
    if mask.sum() < 2:
        raise StandbyError(f"the record holds no points between {start:.3g} and {stop:.3g} s")
    return -float(np.trapezoid(waves["i(vmacro)"][mask], waves.time[mask]))


def burst_energy():
    """gc_ctrl's energy over one refresh burst, from the burst command."""
    command = [sys.executable, "-m", "meetmargin.burst"]
    log("running python3 -m meetmargin.burst")
    result = subprocess.run(command, capture_output=True, text=True)
    for line in (result.stdout + result.stderr).strip().splitlines():
        log(f"burst: {line}")
    if result.returncode != 0:
        raise StandbyError(f"python3 -m meetmargin.burst exited with {result.returncode}, so the "
                           "clock's energy per burst is unknown")
    return parse_burst(result.stdout)


def parse_burst(text):
    found = re.findall(r"^burst_pj = (\S+)\s*$", text, re.MULTILINE)
    if len(found) != 1:
        raise StandbyError(f"the burst command printed {len(found)} burst_pj lines, one expected")
    try:
        value = float(found[0])
    except ValueError:
        raise StandbyError(f"burst_pj = {found[0]} is not a number") from None
    if not (math.isfinite(value) and value > 0):
        raise StandbyError(f"burst_pj = {value} is not an energy")
    return value


def bursts_for(interval):
    low, high, record = BURSTS
    return int(min(high, max(low, math.ceil(record / interval))))


def standby_power(workdir, params, interval, code, half):
    """Model standby power with every row refreshed once each interval, and its read errors."""
    image = workdir / "standby_tb.vvp"
    if not image.is_file():
        image = model.build(workdir, "standby_tb", model.ROOT / "model/standby_tb.sv")
    name = f"model_standby_{interval * 1e6:.6g}us"
    text = model.simulate(image, params, {"code": code, "half": half,
                                          "interval_ns": f"{interval * 1e9:.6g}",
                                          "bursts": bursts_for(interval)}, name, workdir)
    power = model.figure(text, "standby_uw", name)
    errors = int(model.figure(text, "errors", name))
    log(f"refresh every {interval * 1e6:.6g} us: {power:.4f} uW, {errors} rows read wrong")
    return power, errors


def interval_label(interval):
    if interval >= 1:
        return f"{interval:.4g}s"
    if interval >= 1e-3:
        return f"{interval * 1e3:.4g}ms"
    return f"{interval * 1e6:.4g}us"


def mismatch_deck(vdd, count):
    """Mismatched lone cells, each swept with WBL at 0 V and then at vdd.

    The header keeps the kit's mismatch off (MC_MM_SWITCH = 0). The deck sets it again after
    the header, so that each instance draws its own devices from the run's fixed seed.
    """
    top = vdd + model_params.LEAK_ABOVE
    lines = ["meetmargin standby: mismatched lone cells", *model_params.header(),
             ".param MC_MM_SWITCH=1", "vsupply vdd 0 {vdd}", "vwbl wbl 0 0"]
    for index in range(count):
        lines += [f"xcell{index} vdd wbl vdd vdd vdd 0 gc_cell", f"vsn{index} xcell{index}.sn 0 1"]
    lines += [".control", f"option gmin={retention.HOLD_GMIN:g}"]
    for label, level in (("idle", "0"), ("disturb", "{vdd}")):
        if label == "disturb":
            lines.append(f"alter vwbl dc = {vdd}")
        for index in range(count):
            lines += [f"dc vsn{index} 0 {top:.4f} {model_params.LEAK_STEP:g}",
                      f"wrdata mismatch_{label}_{index}.txt -i(vsn{index})"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def mismatch_spread(workdir, vdd, params, code, half, count=SAMPLES):
    """Model retention of count mismatched cells: the shortest, the mean and the sigma."""
    model_params.run(mismatch_deck(vdd, count), "mismatch", workdir)
    paths = []
    for index in range(count):
        sample = dict(params)
        for label in ("idle", "disturb"):
            data = model_params.read_columns(workdir / f"mismatch_{label}_{index}.txt", 2)
            sample[f"leak_{label}"] = (data[:, 0], data[:, 1])
        path = workdir / f"mismatch_{index}.txt"
        model_params.write(path, sample, [f"mismatched cell {index}"])
        paths.append(path)

    # hold each cell on the model, four Icarus runs at a time on one image
    model.hold_image(workdir)

    def shortest(index):
        holds = [model.hold_retention(workdir, paths[index], code, half, disturb=disturb,
                                      tag=f"_{index}") for disturb in (False, True)]
        return min(holds)

    with ThreadPoolExecutor(max_workers=MODEL_RUNS) as pool:
        times = np.array(list(pool.map(shortest, range(count)))) * 1e6
    if np.ptp(times) == 0:
        raise StandbyError(f"all {count} mismatched cells hold alike, so the mismatch is not on")
    return times


def main():
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_TEMP"):
        if name not in os.environ:
            log(f"{name} is not set; run this through signoff")
            return 2
    workdir = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    results = {}
    try:
        # gc_ctrl's clock per burst first, since it is cheap
        burst = burst_energy()

        # the macro's energy and leakage beside the retention of this corner on transistors
        # The two decks are independent, so the bench runs them at once, one thread each, and
        # its time falls from their sum to the longer of them.
        retention.spiceinit(workdir)
        with ThreadPoolExecutor(max_workers=2) as pool:
            macro_energy = pool.submit(refresh_and_idle, workdir, vdd)
            code, half, _, _, held, (trip_one, trip_zero), record = retention.calibrate(workdir,
                                                                                        vdd)
            refresh, idle = macro_energy.result()
        waves = retention.hold_to_crossing(workdir, held, trip_one, trip_zero)
        hold = retention.figures(waves, trip_one, trip_zero, held["one"], held["zero"])
        path = retention.model_file(workdir, vdd, code, half, held, record)
        params = model_params.read(path)
        params.update(e_refresh_pj=refresh, p_idle_uw=idle, e_burst_pj=burst)
        path = workdir / "model_standby.txt"
        model_params.write(path, params, [f"standby model at {vdd} V", "refresh, idle and burst "
                                          "energy from this run's own decks and burst command"])
        retention_s = hold["retention_us"] * 1e-6
        log(f"retention {hold['retention_us']:.6g} us on transistors")

        # standby power on the model
        standby, errors = standby_power(workdir, path, INTERVAL, code, half)
        if errors:
            raise StandbyError(f"{errors} rows read wrong with refresh every {INTERVAL * 1e6:g} us")
        half_power, errors = standby_power(workdir, path, retention_s / 2, code, half)
        if errors:
            raise StandbyError(f"{errors} rows read wrong with refresh at half the retention")
        rows = []
        for interval in PLOT_INTERVALS:
            power, errors = standby_power(workdir, path, interval, code, half)
            rows.append((interval, power, errors))
            results[f"standby_uw_at_{interval_label(interval)}"] = power
        rows.append((retention_s / 2, half_power, 0))
        with open(workdir / "standby_intervals.csv", "w") as table:
            table.write("interval_s,standby_uw,rows_read_wrong\n")
            for interval, power, errors in sorted(rows):
                table.write(f"{interval:.6g},{power:.6g},{errors}\n")

        # retention spread from the kit's mismatch
        spread = mismatch_spread(workdir, vdd, params, code, half)
    except (StandbyError, retention.RetentionError, model_params.ModelError, model.ModelRunError,
            wave.WaveError) as error:
        log(f"error: {error}")
        return 1

    results = {
        "standby_uw": standby,
        "standby_half_uw": half_power,
        "refresh_interval_half_us": retention_s / 2 * 1e6,
        "refresh_pj": refresh,
        "idle_uw": idle,
        "burst_pj": burst,
        "retention_us": hold["retention_us"],
        "spread_shortest_us": float(spread.min()),
        "spread_mean_us": float(spread.mean()),
        "spread_sigma_us": float(spread.std(ddof=1)),
        **results,
    }
    for name, value in results.items():
        print(f"{name} = {value:.6g}")
    return 0


# Run the imported copy of this module, whose errors are the ones main catches.
if __name__ == "__main__":
    from meetmargin.standby import main as shared_main
    sys.exit(shared_main())
