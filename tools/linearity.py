#!/usr/bin/env python3
"""Linearity of the whole circuit's transfer from its fractional ramp counts.

Runs a chained deck at the corner's frozen trim as a signoff command bench (tools/trim.py bench),
prints its figures, and adds the largest deviation of the ramps from the line through the two
end conversions.
"""

import argparse
import contextlib
import io
import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import trim  # noqa: E402

# conversions of the convert bench that span the range, by figure name, in pF; none of them is
# the first after wake-up (the bench converts 5.0 pF first)
POINTS = {"code_5p05": 5.05, "code_6p0_trim": 6.0, "code_6p95": 6.95}


class LinearityError(Exception):
    pass


def end_line_deviation(points):
    """Largest |ramp - line| over [(cs, ramp)], the line through the lowest and highest cs, with
    its sign kept: (deviation, cs where it is)."""
    if len(points) < 3:
        raise LinearityError(f"{len(points)} conversions: the line needs two ends and a point between")
    for cs, ramp in points:
        if not (isinstance(cs, (int, float)) and isinstance(ramp, (int, float))
                and math.isfinite(cs) and math.isfinite(ramp)):
            raise LinearityError(f"cannot use the conversion ({cs!r}, {ramp!r})")
    ordered = sorted(points)
    if len({cs for cs, _ in ordered}) != len(ordered):
        raise LinearityError("two conversions at one sensor value")
    (cs_low, ramp_low), (cs_high, ramp_high) = ordered[0], ordered[-1]
    slope = (ramp_high - ramp_low) / (cs_high - cs_low)
    if slope <= 0:
        raise LinearityError("the ramp does not grow with the sensor")
    worst = max(((ramp - ramp_low - slope * (cs - cs_low), cs) for cs, ramp in ordered[1:-1]),
                key=lambda item: abs(item[0]))
    return worst


def ramp_points(values, names=POINTS):
    """[(cs, ramp)] from a bench's figures: ramp_NAME of each conversion named."""
    missing = [f"ramp_{name}" for name in names if f"ramp_{name}" not in values]
    if missing:
        raise LinearityError(f"the bench printed no {', '.join(missing)}")
    return [(cs, values[f"ramp_{name}"]) for name, cs in names.items()]


def bench(deck, table):
    printed = io.StringIO()
    with contextlib.redirect_stdout(printed):
        trim.run_frozen(deck, table)
    text = printed.getvalue()
    values = trim.figures(text)
    deviation, cs = end_line_deviation(ramp_points(values))
    sys.stdout.write(text)
    print(f"ramp_line_dev_counts = {abs(deviation):.4f}")
    print(f"ramp_line_dev_signed_counts = {deviation:.4f}")
    print(f"ramp_line_dev_pf = {cs:.4g}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("deck")
    parser.add_argument("--table", default="trim/codes.csv")
    args = parser.parse_args(argv)
    try:
        bench(args.deck, args.table)
        return 0
    except (LinearityError, trim.TrimError) as error:
        print(f"linearity: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
