#!/usr/bin/env python3
"""Crossing runs of meetmargin"""

import argparse
import concurrent.futures
import json
import math
import os
import re
import subprocess
import sys
import threading
from dataclasses import asdict, dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
WORK = ROOT / "build" / "crossings"
DOC = ROOT / "doc" / "crossings.md"

MACRO = "signoff/meetmargin.toml"
ARRAY = "signoff/gc_array.toml"
MACRO_CROSSINGS = "crossings/meetmargin.toml"
ARRAY_CROSSINGS = "crossings/gc_array.toml"


@dataclass
class Crossing:
    name: str
    process: str
    vdd: float
    temp: float
    passives: str
    corner: str
    at: dict = field(default_factory=dict)
    own_corner: bool = False

    def describe(self):
        return f"{self.process}, {self.vdd:.2f} V, {self.temp:g} C, passives {self.passives}"


# Locked corners run off their own condition through --at. The passives cannot be set apart
# from the locked corner on the command line, so those two crossings are corners of the
# configurations in crossings/, which include the locked ones and which CI never reads.
CROSSINGS = [
    Crossing("ss_1v98_0c", "ss", 1.98, 0, "high", "ss", {"vdd": 1.98, "temp": 0}),
    Crossing("ff_1v62_70c", "ff", 1.62, 70, "low", "ff", {"vdd": 1.62, "temp": 70}),
    Crossing("sf_1v98_0c", "sf", 1.98, 0, "typical", "sf", {"vdd": 1.98, "temp": 0}),
    Crossing("fs_1v98_0c", "fs", 1.98, 0, "typical", "fs", {"vdd": 1.98, "temp": 0}),
    Crossing("ff_passives_high", "ff", 1.98, 70, "high", "ff_passives_high", own_corner=True),
    Crossing("ss_passives_low", "ss", 1.62, 0, "low", "ss_passives_low", own_corner=True),
]


# A bench that fails at a crossing is also run at the nearest locked corner, to tell the
# crossing apart from the corner.
COMPARISONS = {
    "refresh": Crossing("ss_locked", "ss", 1.62, 0, "high (locked ss corner, for comparison)", "ss"),
}


@dataclass
class Limit:
    """A bound on one printed figure, from a locked row or from the plan's budgets."""
    figure: str
    low: float = None
    high: float = None
    source: str = ""

    def holds(self, value):
        return (self.low is None or value >= self.low) and (self.high is None or value <= self.high)

    def words(self):
        bound = f"at least {self.low:g}" if self.low is not None else f"at most {self.high:g}"
        return f"{bound} ({self.source})"


@dataclass
class Bench:
    name: str
    block: str
    config: str
    crossing_config: str
    rows: list
    limits: list
    note: str = ""


# Rows are judged by signoff itself where its row reads the bench's figure at the chosen
# corner. A row that holds only with samples is left out by --samples 0, so its limit is
# compared here instead, as are the plan's budgets for a bench that no row reads.
BENCHES = [
    Bench("dac", "ref_dac", MACRO, MACRO_CROSSINGS, ["dac_lsb"], []),
    Bench("dac_settle", "ref_dac", MACRO, MACRO_CROSSINGS, [],
          [Limit("lsb_mv", high=40, source="row dac_lsb's limit"),
           Limit("settle_ns", high=20, source="row dac_settling's limit"),
           Limit("on_ua", high=20, source="plan's ref_dac budget, no row")],
          "dac_settling is an open item at the locked ss corner too"),
    Bench("idle", "gc_macro with the clock stopped", MACRO, MACRO_CROSSINGS, ["idle_power"],
          [Limit("idle_uw", low=0, source="a supply power below zero means that the bench "
                 "did not resolve it")],
          "idle_power is an open item at the locked ff corner too. The bench prints no "
          "figure for a record whose net charge is not drawn from the supply, so such a "
          "run fails by itself"),
    Bench("refresh", "gc_macro", MACRO, MACRO_CROSSINGS, ["refresh_restored"],
          [Limit("ones", low=17, source="row 0 read back after its refresh, the bench's own count")],
          "refresh_energy holds at 1.8 V and 27 C only, so energy_pj is recorded and not judged. "
          "The bench reads at a fixed code 11 with half (10.5 LSB, the tt midpoint)"),
    Bench("sense_mc", "sense path", MACRO, MACRO_CROSSINGS, [],
          [Limit("errors", high=0, source="row sense_mismatch's limit, nominal sample")]),
    Bench("array_window", "gc_array (extracted)", ARRAY, ARRAY_CROSSINGS, ["array_window"], [],
          "ss is the corner of the smallest window at the locked corners too"),
]

# calibration at one end of the ranges, reads at the other
@dataclass
class Calibration:
    name: str
    vdd: float
    temp: float
    read_temp: float
    read_supplies: list

    def steps(self):
        """Read temperatures from one step off the calibration towards the far end, far end excluded."""
        sign = 1 if self.read_temp > self.temp else -1
        return list(range(int(self.temp) + sign * TEMP_STEP, int(self.read_temp), sign * TEMP_STEP))


CALIBRATION_PROCESSES = ["tt", "ss", "ff"]
CALIBRATIONS = [
    Calibration("cold", 1.62, 0, 70, [1.98, 1.62]),
    Calibration("hot", 1.98, 70, 0, [1.62, 1.98]),
]
TEMP_STEP = 10
FORCED_LIMIT = Limit("errors", high=0, source="row sense_mismatch's limit, nominal sample")

PRINT_LOCK = threading.Lock()


def say(text):
    with PRINT_LOCK:
        print(f"crossings: {text}", flush=True)


@dataclass
class Record:
    key: str
    block: str
    bench: str
    crossing: str
    command: str
    cpu_s: float = math.nan
    exit_code: int = None
    figures: dict = field(default_factory=dict)
    rows: list = field(default_factory=list)
    netlists: str = ""
    fault: str = ""
    judged: list = field(default_factory=list)
    passed: bool = False
    note: str = ""


def format_at(at):
    return [word for name, value in at.items() for word in ("--at", f"{name}={value:g}")]


def run_signoff(key, config, bench, corner, at, reuse):
    """Run one signoff sim, or take its record from an earlier identical run."""
    folder = WORK / key
    command = ["signoff", "sim", config, bench, "--corner", corner, *format_at(at),
               "--samples", "0", "-j", "1", "--out", str(folder.relative_to(ROOT))]
    text = " ".join(command)
    stored = WORK / f"{key}.json"
    log = WORK / f"{key}.log"
    if reuse and stored.exists() and log.exists():
        kept = json.loads(stored.read_text())
        if kept.get("command") == text and kept.get("exit_code") is not None:
            say(f"{key}: kept from an earlier run ({kept['cpu_s']:.0f} CPU s)")
            return Record(key, "", bench, "", text, kept["cpu_s"], kept["exit_code"]), log.read_text()
    say(f"{key}: running {text}")

    # measure CPU time of signoff and of every simulation that it waits for
    with open(log, "w") as stream:
        process = subprocess.Popen(command, cwd=ROOT, stdout=stream, stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
    process.returncode = os.waitstatus_to_exitcode(status)
    record = Record(key, "", bench, "", text, usage.ru_utime + usage.ru_stime, process.returncode)
    stored.write_text(json.dumps(asdict(record), indent=1))
    return record, log.read_text()


def number(word):
    """A printed figure, kept as text where signoff gave a range of values."""
    if word == "none":
        return None
    try:
        return float(word)
    except ValueError:
        return word


ROW_OF_ZEROS = "row0_data=0"


def parse(record, output, bench):
    """Take the figures, row verdicts and netlist words from signoff's output."""
    summary = re.compile(rf"^{re.escape(bench)} (.+?): (.*)$")
    chosen = None
    for line in output.splitlines():
        if line.startswith("row "):
            found = re.match(r"^row (\S+), (.+?): (.*)$", line)
            if found:
                record.rows.append(list(found.groups()))
        elif line.startswith("Not a sign-off."):
            record.netlists = line.split("Not a sign-off.", 1)[1].split(";")[0].strip()
        elif found := summary.match(line):
            # sense_mc also runs with row 0's data at zero (row calibration_zeros_row), as the
            # power-up refresh leaves it, and that run's figures are taken where it is printed.
            if chosen is not None and ROW_OF_ZEROS not in found.group(1):
                continue
            chosen = found.group(1)
            words = found.group(2)
            pairs = re.findall(r"(\w+)=(\S+?)(?:,|$)", words)
            if pairs:
                record.figures = {name: number(value) for name, value in pairs}
            else:
                record.fault = words
    if record.exit_code not in (0, 1) or not record.figures and not record.fault:
        lines = [line for line in output.splitlines() if line.strip()]
        record.fault = record.fault or (lines[-1] if lines else "signoff printed nothing")


def judge(record, rows, limits):
    """Pass only when every row and limit of the bench was measured and held."""
    verdicts = []
    if record.fault:
        verdicts.append((False, f"run failed: {record.fault}"))
    for name in rows:
        found = [row for row in record.rows if row[0] == name]
        if not found:
            verdicts.append((False, f"row {name} was not judged"))
            continue
        _, status, words = found[0]
        verdicts.append((status.startswith("met"), f"row {name} {status.split(' on ')[0]}: {words}"))
    for limit in limits:
        value = record.figures.get(limit.figure)
        if not isinstance(value, float):
            verdicts.append((False, f"{limit.figure} not printed as one number ({value}), "
                             f"against {limit.figure} {limit.words()}"))
        else:
            verdicts.append((limit.holds(value), f"{limit.figure} = {value:g}, {limit.words()}"))
    record.judged = [[ok, words] for ok, words in verdicts]
    record.passed = bool(verdicts) and all(ok for ok, _ in verdicts)
    return record


def finish(record, output, bench, rows, limits, block, crossing, note=""):
    # read signoff's output, and fail the run when it cannot be read
    try:
        parse(record, output, bench)
    except (ValueError, IndexError) as error:
        record.fault = f"the script could not read signoff's output ({error})"
    record.block, record.crossing, record.note = block, crossing, note
    judge(record, rows, limits)
    (WORK / f"{record.key}.json").write_text(json.dumps(asdict(record), indent=1))
    verdict = "pass" if record.passed else "FAIL"
    say(f"{record.key}: {verdict}, {record.cpu_s:.0f} CPU s, "
        + ", ".join(f"{name}={show(value)}" for name, value in record.figures.items()))
    return record


def crossing_run(bench, crossing, reuse):
    config = bench.crossing_config if crossing.own_corner else bench.config
    key = f"{bench.name}.{crossing.name}"
    record, output = run_signoff(key, config, bench.name, crossing.corner, crossing.at, reuse)
    return finish(record, output, bench.name, bench.rows, bench.limits, bench.block,
                  crossing.describe(), bench.note)


def forced_code(value):
    """Code and half of a printed cal_code (code minus half an LSB with half set)."""
    code = math.ceil(value)
    return code, int(round(2 * (code - value)))


def calibration_chain(process, calibration, reuse):
    """Calibrate at one end, read at the other with that code, and step the temperature on a failure."""
    condition = {"vdd": calibration.vdd, "temp": calibration.temp}
    found = run_signoff(f"cal.{process}.{calibration.name}", MACRO, "sense_mc", process, condition, reuse)
    found = finish(*found, "sense_mc", [], [FORCED_LIMIT], "sense path",
                   f"{process}, {calibration.vdd:.2f} V, {calibration.temp:g} C, calibration")
    chain = {"process": process, "calibration": calibration, "search": found, "code": None,
             "reads": [], "survived": {}}
    value = found.figures.get("cal_code")
    if found.fault or value is None:
        return chain
    code, half = forced_code(value)
    chain["code"] = [code, half]

    # read at the far end first, and step from the calibration only where that fails
    for supply in calibration.read_supplies:
        far = read_forced(process, calibration, supply, calibration.read_temp, code, half, reuse)
        chain["reads"].append(far)
        if far.passed:
            chain["survived"][supply] = abs(calibration.read_temp - calibration.temp)
            continue
        survived = None
        for temp in calibration.steps():
            step = read_forced(process, calibration, supply, temp, code, half, reuse)
            chain["reads"].append(step)
            if not step.passed:
                break
            survived = abs(temp - calibration.temp)
        chain["survived"][supply] = survived
    return chain


def read_forced(process, calibration, supply, temp, code, half, reuse):
    at = {"vdd": supply, "temp": temp, "code": code, "half": half}
    prefix = "" if calibration.name == "cold" else f"{calibration.name}_"
    key = f"cal.{process}.{prefix}read_{supply:g}v_{temp:g}c"
    record, output = run_signoff(key, MACRO_CROSSINGS, "sense_forced", process, at, reuse)
    return finish(record, output, "sense_forced", [], [FORCED_LIMIT], "sense path",
                  f"{process}, {supply:.2f} V, {temp:g} C, code {code} half {half}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--reuse", action="store_true",
                        help="keep the record of a run whose command has not changed")
    parser.add_argument("--only", default="", help="run only keys that contain this text")
    parser.add_argument("-j", "--jobs", type=int, default=2, help="simulations at once")
    args = parser.parse_args()
    WORK.mkdir(parents=True, exist_ok=True)

    # queue the calibration chains, whose length depends on their reads, then every crossing run
    with concurrent.futures.ThreadPoolExecutor(args.jobs) as pool:
        chains = [pool.submit(calibration_chain, process, calibration, args.reuse)
                  for calibration in CALIBRATIONS for process in CALIBRATION_PROCESSES
                  if args.only in f"cal.{process}.{calibration.name}"]
        runs = [pool.submit(crossing_run, bench, crossing, args.reuse)
                for bench in BENCHES for crossing in CROSSINGS
                if args.only in f"{bench.name}.{crossing.name}"]
        runs += [pool.submit(crossing_run, bench, COMPARISONS[bench.name], args.reuse)
                 for bench in BENCHES if bench.name in COMPARISONS
                 if args.only in f"{bench.name}.{COMPARISONS[bench.name].name}"]
        runs = [future.result() for future in runs]
        chains = [future.result() for future in chains]

    if args.only:
        say("a partial run (--only) leaves doc/crossings.md as it was")
        return 0
    DOC.write_text(render(runs, chains))
    failed = [record for record in runs if not record.passed]
    say(f"wrote {DOC.relative_to(ROOT)}: {len(runs) - len(failed)} of {len(runs)} crossing runs pass")
    return 0


def show(value):
    if value is None:
        return "none"
    return f"{value:.4g}" if isinstance(value, float) else str(value)


def cell(text):
    return str(text).replace("|", r"\|")


def figures_text(record):
    return ", ".join(f"{name} {show(value)}" for name, value in record.figures.items()) or "none"


def result_text(record):
    word = "pass" if record.passed else "**fail**"
    return f"{word}: " + "; ".join(words for _, words in record.judged)


def render(runs, chains):
    lines = [
        "# Crossing runs",
        "",
        "This file is generated by scripts/crossings.py (`make crossings`). Change the script, "
        "not this file.",
        "",
        "The locked corners pair slow transistors with a low supply and cold, and fast ones with a "
        "high supply and hot. The crossings below pair them the other way round, and set the "
        "passives against the transistors, so that every block's shortest bench is seen once at "
        "the combinations that the ranges of 1.62 to 1.98 V and 0 to 70 C allow. They are run "
        "by `make crossings`, outside CI, and every run is written down here, failures included.",
        "",
        "## Crossings",
        "",
        "| Crossing | Process | vdd | Temperature | Passives | Selected by |",
        "|---|---|---|---|---|---|",
    ]
    for crossing in CROSSINGS:
        how = (f"corner {crossing.corner} of the configurations in crossings/" if crossing.own_corner
               else f"locked corner {crossing.corner}, " + " ".join(format_at(crossing.at)))
        lines.append(f"| {crossing.name} | {crossing.process} | {crossing.vdd:.2f} V | "
                     f"{crossing.temp:g} C | {crossing.passives} | {how} |")
    lines += [
        "",
        "`signoff sim` sets the supply and temperature of a locked corner with `--at`, but has no "
        "way to set res and cap apart from the corner. The two passive crossings are therefore "
        "corners of crossings/meetmargin.toml and crossings/gc_array.toml, which include the "
        "configurations in signoff/ and add corners of their own. Every run is one nominal sample "
        "(`--samples 0`), one thread.",
        "",
        "## Shortest benches at each crossing",
        "",
        "CPU time is user plus system time of `signoff sim` and every simulation it ran. "
        "A row of the specification table is judged by `signoff sim` itself. A limit named "
        "otherwise is compared by the script with the figure that the bench printed.",
        "",
        "| Block | Bench | Crossing | Command | CPU s | Figures | Result |",
        "|---|---|---|---|---|---|---|",
    ]
    for record in runs:
        lines.append(f"| {cell(record.block)} | {record.bench} | {cell(record.crossing)} | "
                     f"`{record.command}` | {record.cpu_s:.0f} | {cell(figures_text(record))} | "
                     f"{cell(result_text(record))} |")
    notes = sorted({f"{record.bench}: {record.note}" for record in runs if record.note})
    netlists = sorted({f"{record.bench}: {record.netlists}" for record in runs if record.netlists})
    lines += ["", "The netlists of each bench, as `signoff sim` reported them. A block that is not named "
              "as a schematic (gc_array in the macro benches) is simulated from its extracted layout.", ""]
    lines += [f"- {line}" for line in netlists]
    if notes:
        lines += ["", "Notes on the limits:", ""]
        lines += [f"- {line}." for line in notes]

    lines += calibration_section(chains)

    failed = [record for record in runs if not record.passed]
    failed += [record for chain in chains for record in [chain["search"], *chain["reads"]]
               if not record.passed]
    records = runs + [record for chain in chains for record in [chain["search"], *chain["reads"]]]
    total = sum(record.cpu_s for record in records) / 60
    lines += ["", "## Failures", ""]
    if failed:
        lines.append("Each of these runs failed or missed its limit, and none has been mended. "
                     "The rows that they miss stand in signoff/pending.")
        lines.append("")
        for record in failed:
            lines.append(f"- {record.bench} at {record.crossing}: "
                         + "; ".join(words for ok, words in record.judged if not ok)
                         + f" (`{record.command}`)")
    else:
        lines.append("Every run passed.")
    lines += ["", f"The {len(records)} runs took {total:.0f} CPU minutes in all."]
    return "\n".join(lines) + "\n"


def calibration_section(chains):
    lines = [
        "",
        "## Calibration at one end of the ranges, reads at the other",
        "",
        "ngspice cannot change the temperature within a run, so the calibration and the read "
        "are two runs of the sense path. The sense path bench (sense_mc) searches the code in its "
        "own control loop, in gc_ctrl's order, first at 1.62 V and 0 C and then, the other way "
        "round, at 1.98 V and 70 C. signoff sim runs it there with row 0's data columns full of "
        "ones and again at zero (the row calibration_zeros_row), and the figures and code are those "
        "of the run at zero, the row that the macro's power-up refresh leaves. Its code and half are then forced in "
        "crossings/sense_forced.sp, which places the sense deck's netlist (benches/sense_path.sp) with a control section "
        "that writes ones into row 0 and zeros into row 1 and reads each once at that code. "
        "Every column is read, so both replica levels and a data row of each level are judged, "
        "and a read passes when no column misreads. Figures in mV are the latch inputs at SAE, "
        "positive towards a 1.",
        "",
        "Each code is read at the far end of the temperature range, at both ends of the supply "
        f"range. Where such a read fails, the read temperature is stepped away from the "
        f"calibration temperature in {TEMP_STEP} C steps at that supply until a read fails.",
        "",
        "| Process | Run | Condition | Command | CPU s | Figures | Result |",
        "|---|---|---|---|---|---|---|",
    ]
    for chain in chains:
        for record in [chain["search"], *chain["reads"]]:
            kind = "calibration" if record is chain["search"] else "read"
            lines.append(f"| {chain['process']} | {kind} | {cell(record.crossing)} | `{record.command}` | "
                         f"{record.cpu_s:.0f} | {cell(figures_text(record))} | {cell(result_text(record))} |")
    lines += [
        "",
        "The largest temperature step that a code survives, which the datasheet's rule on "
        "raising cal_req rests on, is therefore:",
        "",
        "| Process | Calibrated at | Code found | Read supply | Largest step survived |",
        "|---|---|---|---|---|",
    ]
    for chain in chains:
        calibration = chain["calibration"]
        where = f"{calibration.vdd:.2f} V, {calibration.temp:g} C"
        if chain["code"] is None:
            lines.append(f"| {chain['process']} | {where} | none, the calibration run failed | | not measured |")
            continue
        code, half = chain["code"]
        span = abs(calibration.read_temp - calibration.temp)
        for supply in calibration.read_supplies:
            survived = chain["survived"].get(supply)
            if survived is None:
                words = f"less than {TEMP_STEP} C" if supply in chain["survived"] else "not measured"
            elif survived >= span:
                words = f"{survived:g} C, the whole range (the temperatures between were not run)"
            else:
                words = f"{survived:g} C (a step of {survived + TEMP_STEP:g} C fails)"
            lines.append(f"| {chain['process']} | {where} | {code - half / 2:g} LSB (code {code}, half {half}) | "
                         f"{supply:.2f} V | {words} |")
    return lines


if __name__ == "__main__":
    sys.exit(main())
