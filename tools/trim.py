#!/usr/bin/env python3
"""Two-point production trim of Ditcap.

Converts 5.2 and 5.6 pF at each process corner (1.2 V, 27 C) from the calibration preset, solves
the offset and gain trims, converts again at the solved codes, solves once more and writes the
table that the corner runs freeze. The second pass's chain goes on with ratiometric readings on
input 2; the mean of their reference counts (RCODE, half-counts), carried to the frozen GTRIM,
is the table's RREF. Production takes four readings to average their noise; a transient
simulation is silent, so make trim takes one (see READINGS).

The solve uses only ratios that the process does not move: the array is BASE_UNITS + OTRIM unit
cells, and one GTRIM step changes the sink current by GAIN_STEP of its mid-code value.
"""

import argparse
import csv
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]

BASE_UNITS = 1592
OTRIM_MAX = 1023
GTRIM_MID = 16
GTRIM_MAX = 31
CODE_MAX = 1023

# one GTRIM step over the sink current at GTRIM 16 (sink bench, every corner)
GAIN_STEP = 0.0036

# counter pedestal less the trip latency (synchroniser, phase-line flop, comparator delay)
PEDESTAL = 32
LATENCY = 8

# calibration preset: Cr about 4.5 pF at typical, so that 5.2 and 5.6 pF are on scale at
# cap x0.9 and x1.1
OTRIM_CAL = 321

LOW_PF, HIGH_PF = 5.2, 5.6
LOW_CODE, HIGH_CODE = 100, 300
ZERO_PF = 5.0
COUNTS_PER_PF = 500.0

PROCESSES = ("tt", "ss", "ff")

# the ratiometric readings of the second pass, and the range of a reference count (12 bits).
# Production averages four readings' noise; the simulation has none, and its four readings
# differed by at most one half-count (1003, 1003, 1002, 1003 at tt, 1100 and 915 in each at ss and
# ff: make trim on the circuit of commit 9163ccf), so one reading stands for their mean at a
# quarter of the cost (each is about 2 CPU-minutes); the trimcal bench still takes four with
# --at readings=4
READINGS = 1
RCODE_MAX = 4095
RREF_MAX = 8191


class TrimError(Exception):
    pass


@dataclass(frozen=True)
class Setting:
    otrim: int
    gtrim: int
    # A_R at the trim point in half-counts; 0 where no ratiometric reading was taken
    rref: int = 0


def check_code(name, code):
    if not isinstance(code, int) or isinstance(code, bool):
        raise TrimError(f"{name}: {code!r} is not a code")
    if code <= 0:
        raise TrimError(f"{name} = {code}: the conversion clipped at 0, so it measures nothing")
    if code >= CODE_MAX:
        raise TrimError(f"{name} = {code}: the conversion overflowed, so it measures nothing")


def solve(setting, code_low, code_high):
    """The trim codes that put LOW_PF at LOW_CODE and HIGH_PF at HIGH_CODE, from two codes taken
    at `setting`."""
    check_code(f"code at {LOW_PF} pF", code_low)
    check_code(f"code at {HIGH_PF} pF", code_high)
    if code_high <= code_low:
        raise TrimError(f"code at {HIGH_PF} pF ({code_high}) is not above the code at {LOW_PF} pF ({code_low})")

    # counts per pF now, and the gain step that brings it to COUNTS_PER_PF
    slope = (code_high - code_low) / (HIGH_PF - LOW_PF)
    scale = slope / COUNTS_PER_PF * (1 + (setting.gtrim - GTRIM_MID) * GAIN_STEP)
    gtrim = GTRIM_MID + round((scale - 1) / GAIN_STEP)
    if not 0 <= gtrim <= GTRIM_MAX:
        raise TrimError(f"gain trim {gtrim} is outside 0 to {GTRIM_MAX} (slope {slope:.1f} counts/pF)")
    new_slope = slope * (1 + (setting.gtrim - GTRIM_MID) * GAIN_STEP) / (1 + (gtrim - GTRIM_MID) * GAIN_STEP)

    # the array seen by the ramp, and the one that puts the zero where it belongs at the new gain
    offset = PEDESTAL - LATENCY
    array_now = LOW_PF - (code_low + offset) / slope
    array_new = ZERO_PF - offset / new_slope
    if array_now <= 0:
        raise TrimError(f"the codes {code_low} and {code_high} leave no array capacitance")
    units = (BASE_UNITS + setting.otrim) * array_new / array_now
    otrim = round(units) - BASE_UNITS
    if not 0 <= otrim <= OTRIM_MAX:
        raise TrimError(f"offset trim {otrim} is outside 0 to {OTRIM_MAX}")
    return Setting(otrim, gtrim)


def rref_from_readings(rcodes, measured, frozen, count=READINGS):
    """RREF: the mean reference count of the `count` readings taken at `measured`, carried to the
    frozen GTRIM. The count goes as 1 / I, and one GTRIM step moves I by GAIN_STEP of its mid-code
    value."""
    if len(rcodes) != count:
        raise TrimError(f"{len(rcodes)} ratiometric readings, not {count}")
    for number, rcode in enumerate(rcodes, start=1):
        if not isinstance(rcode, int) or isinstance(rcode, bool):
            raise TrimError(f"reading {number}: RCODE {rcode!r} is not a count")
        if not 0 < rcode < RCODE_MAX:
            raise TrimError(f"reading {number}: RCODE {rcode} is clipped, so it measures nothing")
    mean = sum(rcodes) / len(rcodes)
    carried = mean * (1 + (measured.gtrim - GTRIM_MID) * GAIN_STEP) / (1 + (frozen.gtrim - GTRIM_MID) * GAIN_STEP)
    rref = int(carried + 0.5)
    if not 0 < rref <= RREF_MAX:
        raise TrimError(f"RREF {rref} is outside 1 to {RREF_MAX}")
    return rref


TABLE_HEADER = ["process", "otrim", "gtrim", "rref"]


def read_table(path):
    """{process: Setting} from a trim table; a missing, short or garbled table fails."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise TrimError(f"{path}: {error.strerror}") from error
    rows = list(csv.reader(line for line in text.splitlines() if line.strip()))
    if not rows or rows[0] != TABLE_HEADER:
        raise TrimError(f"{path}: the first line must be '{','.join(TABLE_HEADER)}'")
    table = {}
    for number, row in enumerate(rows[1:], start=2):
        if len(row) != len(TABLE_HEADER) or not all(re.fullmatch(r"\d+", cell) for cell in row[1:]):
            raise TrimError(f"{path}, line {number}: cannot read {','.join(row)!r}")
        otrim, gtrim, rref = (int(cell) for cell in row[1:])
        if otrim > OTRIM_MAX or gtrim > GTRIM_MAX or not 0 < rref <= RREF_MAX or row[0] in table:
            raise TrimError(f"{path}, line {number}: {','.join(row)!r} is out of range or repeated")
        table[row[0]] = Setting(otrim, gtrim, rref)
    return table


def lookup(path, process):
    table = read_table(path)
    if process not in table:
        raise TrimError(f"{path} has no row for process {process!r}")
    return table[process]


def write_table(path, table):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    lines = [",".join(TABLE_HEADER)] + [f"{name},{s.otrim},{s.gtrim},{s.rref}" for name, s in table.items()]
    path.write_text("\n".join(lines) + "\n")


def figures(text):
    """name = number lines of a run, as a dict; a name given twice fails."""
    found = {}
    for name, value in re.findall(r"(?m)^\s*(\w+)\s*=\s*(\S+)\s*$", text):
        if name in found:
            raise TrimError(f"{name} is printed twice")
        try:
            found[name] = float(value)
        except ValueError:
            raise TrimError(f"{name} = {value} is not a number") from None
    return found


# the production trim point at every process corner; the lock's ss and ff corners sit at their
# own supply and temperature, so the calibration moves them here
TRIM_POINT = {"vdd": "1.2", "vddd": "1.2", "temp": "27"}


def calibration_command(process, setting, out, readings=0):
    """signoff sim on the trimcal bench at `process`, the trim point and `setting`, its chain
    going on with `readings` ratiometric readings."""
    command = ["signoff", "sim", "trim/calibration.toml", "trimcal", "--corner", process]
    for name, value in TRIM_POINT.items():
        command += ["--at", f"{name}={value}"]
    command += ["--at", f"otrim={setting.otrim}", "--at", f"gtrim={setting.gtrim}",
                "--at", f"readings={readings}", "--out", str(out)]
    return command


def convert_pair(process, setting, out, readings=0):
    """Codes at LOW_PF and HIGH_PF at `setting`, and the RCODE of each ratiometric reading after
    them, from the trimcal bench through signoff sim."""
    done = subprocess.run(calibration_command(process, setting, out, readings), cwd=ROOT, capture_output=True,
                          text=True)
    log = done.stdout + done.stderr
    Path(f"{out}.log").write_text(log)
    if done.returncode != 0:
        raise TrimError(f"trimcal at {process} failed:\n{log}")
    values = summary(log, "trimcal")
    codes = [whole(values, name, process) for name in ("code_5p2", "code_5p6")]
    rcodes = [whole(values, f"rcode_r{number}", process) for number in range(1, readings + 1)]
    return codes, rcodes


def summary(text, bench):
    """The figures of signoff sim's line 'BENCH CORNER: name=value, ...'; exactly one such line."""
    lines = [line for line in text.splitlines() if re.match(rf"{bench} \S[^:]*: ", line)]
    if len(lines) != 1:
        raise TrimError(f"expected one result line of {bench}, found {len(lines)}:\n{text}")
    values = {}
    for item in lines[0].split(": ", 1)[1].split(", "):
        name, _, value = item.partition("=")
        values[name] = value
    return values


def whole(values, name, process):
    value = values.get(name)
    if value is None or not re.fullmatch(r"-?\d+", value):
        raise TrimError(f"trimcal at {process} gave no single whole {name} (got {value!r})")
    return int(value)


def trim_process(process, out):
    start = Setting(OTRIM_CAL, GTRIM_MID)
    first, _ = convert_pair(process, start, out / f"{process}_pass1")
    middle = solve(start, *first)
    second, rcodes = convert_pair(process, middle, out / f"{process}_pass2", READINGS)
    solved = solve(middle, *second)
    final = Setting(solved.otrim, solved.gtrim, rref_from_readings(rcodes, middle, solved))
    report = (f"{process}: preset OTRIM/GTRIM {start.otrim}/{start.gtrim} gives {first[0]} and {first[1]}; "
              f"first solve {middle.otrim}/{middle.gtrim} gives {second[0]} and {second[1]} "
              f"(residual {second[0] - LOW_CODE:+d} and {second[1] - HIGH_CODE:+d}) and RCODE "
              f"{' '.join(str(rcode) for rcode in rcodes)}; frozen {final.otrim}/{final.gtrim}, RREF {final.rref}")
    return final, report


SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
osdi {kit}/libs.tech/ngspice/osdi/mosvar.osdi
osdi {kit}/libs.tech/ngspice/osdi/psp103.osdi
osdi {kit}/libs.tech/ngspice/osdi/psp103_nqs.osdi
osdi {kit}/libs.tech/ngspice/osdi/r3_cmc.osdi
"""


def inline(text, depth=0):
    """Deck text with the project's own includes read in, since ngspice does not expand $ROOT
    inside a model's strings."""
    if depth > 8:
        raise TrimError("includes nest deeper than 8")
    text = text.replace("$ROOT", str(ROOT)).replace("$PDK_ROOT", os.environ["PDK_ROOT"])
    out = []
    for line in text.splitlines():
        found = re.match(r"(?i)^\.include\s+(\S+)\s*$", line)
        if found and found[1].startswith(str(ROOT) + "/"):
            try:
                out.append(inline(Path(found[1]).read_text(), depth + 1))
            except OSError as error:
                raise TrimError(f"{found[1]}: {error.strerror}") from error
        else:
            out.append(line)
    return "\n".join(out)


def frozen_deck(deck, setting, header, netlist, process="tt", params=None):
    """The deck with signoff's header and cells, the frozen codes and whether the corner's process
    is typical (where the specification judges the untrimmed code) ahead of its body; a caller's
    params line, where given, comes right after the title."""
    lines = Path(deck).read_text().splitlines()
    if not lines or lines[0].startswith((".", "*")):
        raise TrimError(f"{deck} has no title line")
    body = inline("\n".join(lines[1:]))
    return "\n".join([lines[0]] + ([] if params is None else [params]) + [
        f".include {header}",
        f".include {netlist}",
        f".param otrim_frozen={setting.otrim} gtrim_frozen={setting.gtrim} rref_frozen={setting.rref}",
        f".param process_typical={1 if process == 'tt' else 0}",
        body,
    ]) + "\n"


def run_ngspice(folder, text, kit, label):
    """ngspice in batch on the deck text in folder (run.sp, with the kit's models in its
    .spiceinit); the run's log. A non-zero exit or an Error line in the log fails."""
    folder = Path(folder)
    (folder / ".spiceinit").write_text(SPICEINIT.format(kit=kit))
    (folder / "run.sp").write_text(text)
    with (folder / "run.log").open("w") as out:
        done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=out, stderr=subprocess.STDOUT)
    log = (folder / "run.log").read_text()
    errors = [line for line in log.splitlines() if re.match(r"\s*(Error|ERROR)\b", line)]
    if done.returncode != 0 or errors:
        raise TrimError(f"ngspice failed on {label} (see {folder / 'run.log'}):\n" + "\n".join(errors[:5]))
    return log


def run_frozen(deck, table):
    """A command bench: the deck at this corner's frozen codes; prints its figures."""
    try:
        process = os.environ["SIGNOFF_PROCESS"]
        folder = Path(os.environ["SIGNOFF_DIR"])
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
        kit = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2"
    except KeyError as error:
        raise TrimError(f"{error.args[0]} is not set: run this as a signoff command bench") from None
    setting = lookup(table, process)
    log = run_ngspice(folder, frozen_deck(deck, setting, header, netlist, process), kit, f"{deck} at {process}")
    values = figures("\n".join(line for line in log.splitlines() if re.match(r"^\w+ = \S+$", line)))
    if not values:
        raise TrimError(f"{deck} printed no figure at {process}")
    for name, value in values.items():
        print(f"{name} = {value:.10g}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    sub = parser.add_subparsers(dest="what", required=True)
    run = sub.add_parser("run", help="convert, solve and write the table")
    run.add_argument("--out", default="build/trim/codes.csv")
    bench = sub.add_parser("bench", help="run a deck at the frozen codes, as a signoff command bench")
    bench.add_argument("deck")
    bench.add_argument("--table", default="trim/codes.csv")
    args = parser.parse_args(argv)

    try:
        if args.what == "bench":
            run_frozen(args.deck, args.table)
            return 0
        out = Path(args.out)
        work = out.parent / "runs"
        work.mkdir(parents=True, exist_ok=True)
        with ThreadPoolExecutor(max_workers=len(PROCESSES)) as pool:
            results = list(pool.map(lambda process: trim_process(process, work), PROCESSES))
        for _, report in results:
            print(report)
        write_table(out, {process: result[0] for process, result in zip(PROCESSES, results)})
        print(f"wrote {out}")
        return 0
    except TrimError as error:
        print(f"trim: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
