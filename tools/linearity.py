#!/usr/bin/env python3
"""Linearity of the whole circuit's transfer from its fractional ramp counts.

Runs a chained deck at the corner's frozen trim as a signoff command bench (tools/trim.py bench),
prints its figures, and adds the largest deviation of the ramps from the line through the two
end conversions. Where the deck prints a charge audit's ramp, the block fixtures of
benches/audit.spice run on their own over that ramp's window, and the ramp is compared with the
transfer f VREFB (Cs - Cr) / I from the fixtures' current and capacitance.
"""

import argparse
import contextlib
import io
import math
import os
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


# the chain's figures of the audited ramp, and the fixture deck's
AUDIT_RAMP = ("ramp_counts", "vrefb_ramp", "audit_from_us", "audit_to_us", "audit_cs_pf")
AUDIT_FIXTURES = ("i_fixture_na", "c_array_pf")
AUDIT_DECK = trim.ROOT / "benches/audit.spice"


def finite(values, names, what):
    """The named figures, each present and finite."""
    missing = [name for name in names if name not in values]
    if missing:
        raise LinearityError(f"{what} printed no {', '.join(missing)}")
    for name in names:
        if not (isinstance(values[name], (int, float)) and math.isfinite(values[name])):
            raise LinearityError(f"{what}: {name} = {values[name]!r} is not a number")
    return [values[name] for name in names]


def audit(ramp, fixtures, fclk):
    """(transfer_counts, audit_err_counts): the ramp's length in clock periods that f VREFB
    (Cs - Cr) / I gives, I and Cr from the fixtures, and the ramp less that."""
    ramp_counts, vrefb, t_from, t_to, cs_pf = finite(ramp, AUDIT_RAMP, "the convert deck")
    i_na, cr_pf = finite(fixtures, AUDIT_FIXTURES, "the fixture deck")
    if not (isinstance(fclk, (int, float)) and math.isfinite(fclk) and fclk > 0):
        raise LinearityError(f"clock {fclk!r} Hz")
    if t_to <= t_from or ramp_counts <= 0:
        raise LinearityError(f"the audited ramp runs from {t_from} to {t_to} us ({ramp_counts} counts)")
    if i_na <= 0 or vrefb <= 0 or cs_pf <= cr_pf:
        raise LinearityError(f"I {i_na} nA, VREFB {vrefb} V, Cs {cs_pf} pF against Cr {cr_pf} pF")
    transfer = fclk * vrefb * (cs_pf - cr_pf) * 1e-12 / (i_na * 1e-9)
    return transfer, ramp_counts - transfer


def fixture_figures(window, table):
    """The fixture deck's figures at this corner's frozen trim over the window [from, to] in us,
    run in its own folder under the bench's."""
    process = os.environ["SIGNOFF_PROCESS"]
    folder = Path(os.environ["SIGNOFF_DIR"]) / "audit"
    folder.mkdir(parents=True, exist_ok=True)
    params = f".param audit_from={window[0]:.9g}u audit_to={window[1]:.9g}u"
    text = trim.frozen_deck(AUDIT_DECK, trim.lookup(table, process), os.environ["SIGNOFF_HEADER"],
                            os.environ["SIGNOFF_NETLIST"], process, params)
    log = trim.run_ngspice(folder, text, Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2", f"{AUDIT_DECK.name} at {process}")
    return trim.figures("\n".join(line for line in log.splitlines() if line.split(" = ")[0] in AUDIT_FIXTURES))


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
    if "ramp_counts" in values:
        finite(values, AUDIT_RAMP, "the convert deck")
        try:
            fclk = float(os.environ["SIGNOFF_FCLK"])
        except (KeyError, ValueError):
            raise LinearityError("SIGNOFF_FCLK is not a clock frequency: run this as a signoff command bench") from None
        fixtures = fixture_figures((values["audit_from_us"], values["audit_to_us"]), table)
        transfer, error = audit(values, fixtures, fclk)
        for name in AUDIT_FIXTURES:
            print(f"{name} = {fixtures[name]:.10g}")
        print(f"transfer_counts = {transfer:.4f}")
        print(f"audit_err_counts = {error:.4f}")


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
