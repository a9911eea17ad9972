#!/usr/bin/env python3
"""A gate-level sequencer deck as a signoff command bench.

    seq_current.py DECK --figure NAME [--figure NAME ...] [--flag NAME ...]

Writes signoff's header ($SIGNOFF_HEADER) and the deck's body, with $ROOT and $PDK_ROOT
expanded, to run.sp in $SIGNOFF_DIR, runs ngspice there and prints each figure the deck printed
as `name = value`. Every figure and every flag must be printed exactly once as a number, and
every flag must read 1 (a state the figures depend on, such as PDA high). A non-zero exit of
ngspice, an Error line in its log, a missing, repeated or unparsed figure, or a flag that is not
1 exits with status 1 and says why.
"""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]

SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
osdi {kit}/libs.tech/ngspice/osdi/mosvar.osdi
osdi {kit}/libs.tech/ngspice/osdi/psp103.osdi
osdi {kit}/libs.tech/ngspice/osdi/psp103_nqs.osdi
osdi {kit}/libs.tech/ngspice/osdi/r3_cmc.osdi
"""

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class BenchError(Exception):
    pass


def deck_text(deck, header, root, pdk_root):
    """The deck with the header included after its title line and $ROOT, $PDK_ROOT expanded."""
    lines = Path(deck).read_text().splitlines()
    if not lines or lines[0].startswith((".", "*")) or not lines[0].strip():
        raise BenchError(f"{deck} has no title line")
    body = "\n".join(lines[1:]).replace("$ROOT", str(root)).replace("$PDK_ROOT", str(pdk_root))
    return f"{lines[0]}\n.include {header}\n{body}\n"


def read_figures(log, figures, flags):
    """{name: value} for the figures and flags in an ngspice log, each printed once as a number."""
    wanted = list(figures) + list(flags)
    found = {}
    for line in log.splitlines():
        match = re.match(r"^\s*(\w+)\s*=\s*(\S+)\s*$", line)
        if not match or match.group(1).lower() not in wanted:
            continue
        name, value = match.group(1).lower(), match.group(2)
        if name in found:
            raise BenchError(f"{name} printed twice")
        if not re.fullmatch(NUMBER, value):
            raise BenchError(f"{name} is not a number: {value!r}")
        found[name] = float(value)
    missing = [name for name in wanted if name not in found]
    if missing:
        raise BenchError(f"not printed: {' '.join(missing)}")
    unset = [name for name in flags if found[name] != 1.0]
    if unset:
        raise BenchError("flags not 1: " + ", ".join(f"{name} = {found[name]:g}" for name in unset))
    return {name: found[name] for name in figures}


def run(deck, figures, flags):
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header = os.environ["SIGNOFF_HEADER"]
        pdk_root = Path(os.environ["PDK_ROOT"])
    except KeyError as error:
        raise BenchError(f"{error.args[0]} is not set: run this as a signoff command bench") from None
    (folder / ".spiceinit").write_text(SPICEINIT.format(kit=pdk_root / "ihp-sg13g2"))
    (folder / "run.sp").write_text(deck_text(deck, header, ROOT, pdk_root))
    with (folder / "run.log").open("w") as out:
        done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=out, stderr=subprocess.STDOUT)
    log = (folder / "run.log").read_text()
    errors = [line for line in log.splitlines() if re.match(r"\s*(Error|ERROR)\b", line)]
    if done.returncode != 0 or errors:
        raise BenchError(f"ngspice failed on {deck} (see {folder / 'run.log'}):\n" + "\n".join(errors[:5]))
    return read_figures(log, figures, flags)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("deck")
    parser.add_argument("--figure", action="append", required=True, type=str.lower)
    parser.add_argument("--flag", action="append", default=[], type=str.lower)
    args = parser.parse_args(argv)
    try:
        values = run(args.deck, args.figure, args.flag)
    except (BenchError, OSError) as error:
        print(f"seq_current: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
