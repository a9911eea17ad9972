#!/usr/bin/env python3
"""Production trim of mismatched dice, then their codes at the supply and temperature extremes.

Each die is one fixed mismatch seed of signoff sim --samples. At each process corner every die is
converted at 5.2 and 5.6 pF from the calibration preset at the trim point (1.2 V, VDDD 1.2 V,
27 C), solved with tools/trim.py's own solve, converted and solved again, and then converted at
its frozen codes at 1.08 and 1.32 V and 0 and 60 C. The bench `dice` (benches/design.toml) runs
one die: it reads the die's codes from a table keyed on its seed.
"""

import argparse
import csv
import os
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import trim  # noqa: E402

ROOT = trim.ROOT
CONFIG = "benches/design.toml"
BENCH = "dice"
DECK = "benches/trimmed.spice"
# the codes the bench reads, rewritten before each pass (a copy of each stays beside its runs)
TABLE = "build/dice/codes.csv"

DICE = 8
SEED = 1
TRIM_POINT = ("vdd=1.2", "vddd=1.2", "temp=27")
# the trimmed rows' extremes: vdd moves, VDDD stays at the corner's value
EXTREMES = ("vdd=1.08,1.32", "temp=0,60")
WINDOWS = {"code_5p2": (92, 108), "code_5p6": (292, 308)}


class DiceError(Exception):
    pass


# the table of codes by die

def write_dice_table(path, table):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    lines = ["process,seed,otrim,gtrim"]
    lines += [f"{process},{seed},{s.otrim},{s.gtrim}" for (process, seed), s in sorted(table.items())]
    path.write_text("\n".join(lines) + "\n")


def read_dice_table(path):
    """{(process, seed): Setting}; a missing, garbled or repeated row fails."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise DiceError(f"{path}: {error.strerror}") from error
    rows = list(csv.reader(line for line in text.splitlines() if line.strip()))
    if not rows or rows[0] != ["process", "seed", "otrim", "gtrim"]:
        raise DiceError(f"{path}: the first line must be 'process,seed,otrim,gtrim'")
    table = {}
    for number, row in enumerate(rows[1:], start=2):
        if len(row) != 4 or not all(re.fullmatch(r"\d+", field) for field in row[1:]):
            raise DiceError(f"{path}, line {number}: cannot read {','.join(row)!r}")
        key = (row[0], int(row[1]))
        otrim, gtrim = int(row[2]), int(row[3])
        if key in table or otrim > trim.OTRIM_MAX or gtrim > trim.GTRIM_MAX:
            raise DiceError(f"{path}, line {number}: {','.join(row)!r} is out of range or repeated")
        table[key] = trim.Setting(otrim, gtrim)
    return table


# one die: the command bench

def bench(table_path):
    try:
        process = os.environ["SIGNOFF_PROCESS"]
        seed = int(os.environ["SIGNOFF_SEED"])
        folder = Path(os.environ["SIGNOFF_DIR"])
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
        kit = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2"
    except KeyError as error:
        raise DiceError(f"{error.args[0]} is not set: run this as a signoff command bench with --samples") from None
    table = read_dice_table(table_path)
    if (process, seed) not in table:
        raise DiceError(f"{table_path} has no codes for die {seed} at {process}")
    setting = table[(process, seed)]
    deck = trim.frozen_deck(ROOT / DECK, setting, header, netlist, process)
    log = trim.run_ngspice(folder, deck, kit, f"{DECK} on die {seed} at {process}")
    values = trim.figures("\n".join(line for line in log.splitlines() if re.match(r"^\w+ = \S+$", line)))
    for name in WINDOWS:
        if name not in values:
            raise DiceError(f"{DECK} printed no {name} on die {seed} at {process}")
    print(f"die_seed = {seed}")
    print(f"die_otrim = {setting.otrim}")
    print(f"die_gtrim = {setting.gtrim}")
    for name in WINDOWS:
        print(f"{name} = {values[name]:.10g}")


# every die: the make target

def simulate(out, table, at, jobs):
    """Each die of `table` through the dice bench at `at`: {(process, seed, where): figures},
    and the runs that gave none."""
    write_dice_table(ROOT / TABLE, table)
    write_dice_table(out.parent / f"{out.name}_codes.csv", table)
    processes = sorted({process for process, _ in table})
    command = ["signoff", "sim", CONFIG, BENCH, "--corner", ",".join(processes),
               "--samples", str(DICE), "--seed", str(SEED), "-j", str(jobs), "--out", str(out)]
    for item in at:
        command += ["--at", item]
    with (out.parent / f"{out.name}.log").open("w") as log:
        subprocess.run(command, cwd=ROOT, stdout=log, stderr=subprocess.STDOUT)
    results, failed = {}, []
    runs = sorted((out / "spec" / BENCH).glob("*_sample_*"))
    if not runs:
        raise DiceError(f"signoff sim made no runs of {BENCH} in {out} (see {out.name}.log)")
    for run in runs:
        where = run.name.split("_sample_")[0]
        process = where.split("_")[0]
        try:
            values = trim.figures((run / "command.log").read_text())
            seed = int(values["die_seed"])
            results[(process, seed, where)] = {name: int(values[name]) for name in WINDOWS}
        except (OSError, KeyError, ValueError, trim.TrimError) as error:
            failed.append(f"{run.name}: {error}")
    return results, failed


def solve_all(table, results, report, failed):
    """The next table from each die's codes; a die that cannot be solved is dropped and listed."""
    solved = {}
    for (process, seed), setting in sorted(table.items()):
        found = [codes for (p, s, _), codes in results.items() if (p, s) == (process, seed)]
        if len(found) != 1:
            failed.append(f"{process} die {seed}: {len(found)} trim-point runs")
            continue
        codes = found[0]
        report.setdefault((process, seed), []).append((setting, codes["code_5p2"], codes["code_5p6"]))
        try:
            solved[(process, seed)] = trim.solve(setting, codes["code_5p2"], codes["code_5p6"])
        except trim.TrimError as error:
            failed.append(f"{process} die {seed}: {error}")
    return solved


def misses(extremes):
    """Every (process, seed, where, name, code) outside its window."""
    found = []
    for (process, seed, where), codes in sorted(extremes.items()):
        for name, (low, high) in WINDOWS.items():
            if not low <= codes[name] <= high:
                found.append((process, seed, where, name, codes[name]))
    return found


def write_record(path, passes, frozen, extremes, missed, failed):
    lines = ["| process | die | preset codes | first solve | its codes | frozen |", "|---|---|---|---|---|---|"]
    for (process, seed), steps in sorted(passes.items()):
        first = steps[0]
        second = steps[1] if len(steps) > 1 else None
        final = frozen.get((process, seed))
        lines.append(f"| {process} | {seed} | {first[1]} / {first[2]} | "
                     + (f"{second[0].otrim} / {second[0].gtrim} | {second[1]} / {second[2]} | " if second else "- | - | ")
                     + (f"{final.otrim} / {final.gtrim} |" if final else "- |"))
    # codes at the extremes, a column for each supply and temperature, 5.2 / 5.6 pF
    places = sorted({where.split("_", 1)[1] for _, _, where in extremes})
    lines += ["", "| process | die | " + " | ".join(places) + " |", "|---|---|" + "---|" * len(places)]
    for process, seed in sorted({(p, s) for p, s, _ in extremes}):
        cells = []
        for place in places:
            codes = extremes.get((process, seed, f"{process}_{place}"))
            if codes is None:
                cells.append("no run")
                continue
            text = f"{codes['code_5p2']} / {codes['code_5p6']}"
            inside = all(WINDOWS[n][0] <= codes[n] <= WINDOWS[n][1] for n in WINDOWS)
            cells.append(text if inside else f"**{text}** (miss)")
        lines.append(f"| {process} | {seed} | " + " | ".join(cells) + " |")
    lines += ["", f"misses: {len(missed)}"] + [f"- {p} die {s} at {w.split('_', 1)[1]}: {n} = {c}"
                                               for p, s, w, n, c in missed]
    lines += ["", f"runs that failed: {len(failed)}"] + [f"- {item}" for item in failed]
    Path(path).write_text("\n".join(lines) + "\n")


def run(out, jobs):
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    failed, passes = [], {}
    preset = {(process, SEED * 10000 + k): trim.Setting(trim.OTRIM_CAL, trim.GTRIM_MID)
              for process in trim.PROCESSES for k in range(1, DICE + 1)}
    first, failed_runs = simulate(out / "pass1", preset, TRIM_POINT, jobs)
    failed += failed_runs
    middle = solve_all(preset, first, passes, failed)
    second, failed_runs = simulate(out / "pass2", middle, TRIM_POINT, jobs)
    failed += failed_runs
    frozen = solve_all(middle, second, passes, failed)
    extremes, failed_runs = simulate(out / "extremes", frozen, EXTREMES, jobs)
    failed += failed_runs
    expected = len(frozen) * 4
    if len(extremes) != expected:
        failed.append(f"{len(extremes)} extreme runs of the {expected} asked for")
    missed = misses(extremes)
    write_record(out / "dice.md", passes, frozen, extremes, missed, failed)
    print((out / "dice.md").read_text())
    return 1 if failed else 0


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    sub = parser.add_subparsers(dest="what", required=True)
    one = sub.add_parser("bench", help="one die at its codes, as a signoff command bench")
    one.add_argument("--table", default=TABLE)
    every = sub.add_parser("run", help="trim every die and convert it at the extremes")
    every.add_argument("-j", "--jobs", type=int, default=3)
    args = parser.parse_args(argv)
    try:
        if args.what == "bench":
            bench(args.table)
            return 0
        return run(ROOT / "build/dice", args.jobs)
    except (DiceError, trim.TrimError) as error:
        print(f"trim-dice: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
