#!/usr/bin/env python3
"""Write the convergence table (doc/convergence.md) from the output of `make convergence`."""

import re
import sys
from pathlib import Path

SETTINGS = [
    ("code_gear_1e3", "reltol 1e-3, sine clock (the benches' setting)"),
    ("code_gear_1e4", "reltol 1e-4"),
    ("code_gear_1e5", "reltol 1e-5"),
    ("code_edge_1e3", "reltol 1e-3, 1 ns trapezoid clock"),
]


class TableError(Exception):
    pass


def results(text):
    """{(corner, cs): {figure: code}} from signoff sim's lines 'convergence CORNER cs=X: a=1, ...'."""
    found = {}
    for corner, cs, items in re.findall(r"(?m)^convergence (\w+) cs=(\S+?): (.*)$", text):
        values = dict(item.partition("=")[::2] for item in items.split(", "))
        codes = {}
        for name, _ in SETTINGS:
            value = values.get(name)
            if value is None or not re.fullmatch(r"\d+", value):
                raise TableError(f"{corner} {cs}: no whole {name} (got {value!r})")
            codes[name] = int(value)
        found[(corner, cs)] = codes
    if not found:
        raise TableError("no convergence result line")
    return found


def table(found):
    lines = [
        "# Convergence of the whole-circuit code",
        "",
        "The code of one conversion at mid-scale trims (OTRIM 512, GTRIM 16), whole circuit with the",
        "comparator, the switch network and the sink extracted and the buffer and the array as",
        "schematics, under four solver settings. Made by `make convergence` (benches/convergence.spice",
        "through signoff sim) and written by tools/convergence_table.py from its output. A whole code",
        "that does not move bounds the change below one count; the charge audit of the convert bench",
        "compares the ramp's length in fractions of a count.",
        "",
        "| corner | sensor | " + " | ".join(label for _, label in SETTINGS) + " | spread |",
        "|---|---|" + "---|" * len(SETTINGS) + "---|",
    ]
    for (corner, cs), codes in sorted(found.items()):
        spread = max(codes.values()) - min(codes.values())
        cells = " | ".join(str(codes[name]) for name, _ in SETTINGS)
        lines.append(f"| {corner} | {cs.replace('p', ' pF')} | {cells} | {spread} |")
    return "\n".join(lines) + "\n"


def main(source, target):
    try:
        Path(target).write_text(table(results(Path(source).read_text())))
    except (OSError, TableError) as error:
        print(f"convergence_table: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(*sys.argv[1:3]))
