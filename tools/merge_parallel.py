#!/usr/bin/env python3
"""Merge the parallel fingers of an extracted block into one instance each, for simulation.

usage: merge_parallel.py IN.spice OUT.spice

Magic extracts every finger of a multi-finger transistor as its own instance, and every shorted
dummy as well; the whole-circuit conversions then evaluate the kit's PSP model once per finger.
This writes the same circuit with each set of MOS instances that share gate, bulk, the pair of
drain and source nets, model, w and l written as one instance with m = the number of fingers,
and with every MOS whose four terminals are one net dropped (it carries no current and its
junctions have no voltage). Junction areas and perimeters are summed per net, so each net keeps
its total diffusion; every capacitor, resistor and other line is copied unchanged.

Mismatch is the one thing merging changes: the kit scales its threshold and mobility draws by
1/sqrt(m w l), so a merged device keeps their spread, but its width and length draws are taken
once for all its fingers, as for a schematic device with ng fingers, where Magic's fingers drew
them apart. The offset bench runs on these netlists, so those two terms come out as in the
schematic, larger than for fingers drawn apart.
"""
import re
import sys
from collections import OrderedDict

MOS_MODELS = {"sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos"}
SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
         "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[tgkmunpfa])?$", re.I)
JUNCTION = ("ad", "as", "pd", "ps")


class NetlistError(Exception):
    pass


def value(text, where):
    """A SPICE number with an optional scale suffix; anything else is an error."""
    match = NUMBER.match(text)
    if not match:
        raise NetlistError(f"{where}: '{text}' is not a number")
    number = float(match.group(1))
    if match.group(2):
        number *= SCALE[match.group(2).lower()]
    return number


def parse_mos(tokens, where):
    """Name, nets (d, g, s, b), model and parameters of one MOS instance line."""
    if len(tokens) < 6 or tokens[5].lower() not in MOS_MODELS:
        raise NetlistError(f"{where}: a transistor needs four nets and a model")
    name, d, g, s, b, model = tokens[:6]
    params = OrderedDict()
    for token in tokens[6:]:
        if "=" not in token:
            raise NetlistError(f"{where}: '{token}' after the model is not key=value")
        key, text = token.split("=", 1)
        params[key.lower()] = text
    for key in ("w", "l"):
        if key not in params:
            raise NetlistError(f"{where}: {name} has no {key}")
    return name, (d, g, s, b), model.lower(), params


def merge(lines):
    """The merged netlist's lines, and the counts of instances in, written and dropped."""
    out = []
    groups = OrderedDict()
    slots = {}
    seen_subckt = seen_ends = False
    count_in = dropped = 0
    for number, raw in enumerate(lines, 1):
        line = raw.rstrip("\n")
        tokens = line.split()
        where = f"line {number}"
        if tokens and tokens[0].lower() == ".subckt":
            seen_subckt = True
        if tokens and tokens[0].lower() == ".ends":
            seen_ends = True
        if line.startswith("+"):
            raise NetlistError(f"{where}: continuation lines are not expected in Magic's output")
        if not tokens or tokens[0][0] not in "xX":
            out.append(line)
            continue
        if not any(t.lower() in MOS_MODELS for t in tokens[1:]):
            out.append(line)
            continue
        count_in += 1
        name, (d, g, s, b), model, params = parse_mos(tokens, where)
        if d == g == s == b:
            dropped += 1
            continue
        m = value(params.get("m", "1"), where)
        fixed = tuple((k, v) for k, v in params.items() if k not in JUNCTION + ("m",))
        key = (model, g, b, frozenset((d, s)), fixed)
        if key not in groups:
            groups[key] = {"name": name, "d": d, "s": s, "g": g, "b": b, "model": model,
                           "params": params, "m": 0.0, "area": {}, "perim": {}}
            slots[key] = len(out)
            out.append(None)
        group = groups[key]
        group["m"] += m
        for net, area, perim in ((d, "ad", "pd"), (s, "as", "ps")):
            group["area"][net] = group["area"].get(net, 0.0) + m * value(params.get(area, "0"), where)
            group["perim"][net] = group["perim"].get(net, 0.0) + m * value(params.get(perim, "0"), where)
    if not seen_subckt or not seen_ends:
        raise NetlistError("no .subckt ... .ends block: not an extracted netlist")
    if count_in == 0:
        raise NetlistError("no transistor in the netlist")
    for key, group in groups.items():
        m = group["m"]
        d, s = group["d"], group["s"]
        if d == s:
            # both diffusions on one net: split its total evenly
            ad = as_ = group["area"][d] / (2 * m)
            pd = ps = group["perim"][d] / (2 * m)
        else:
            ad, as_ = group["area"][d] / m, group["area"][s] / m
            pd, ps = group["perim"][d] / m, group["perim"][s] / m
        params = OrderedDict(group["params"])
        params.update({"ad": f"{ad:.6g}", "pd": f"{pd:.6g}", "as": f"{as_:.6g}", "ps": f"{ps:.6g}"})
        params["m"] = f"{m:g}"
        text = " ".join(f"{k}={v}" for k, v in params.items())
        out[slots[key]] = f"{group['name']} {d} {group['g']} {s} {group['b']} {group['model']} {text}"
    return out, count_in, len(groups), dropped


def main(argv):
    if len(argv) != 3:
        print(__doc__.strip().splitlines()[2], file=sys.stderr)
        return 2
    try:
        with open(argv[1]) as handle:
            lines = handle.readlines()
        out, count_in, written, dropped = merge(lines)
    except (OSError, NetlistError) as error:
        print(f"merge_parallel: {argv[1]}: {error}", file=sys.stderr)
        return 1
    header = (f"* written by tools/merge_parallel.py from {argv[1]}: {count_in} transistors in, "
              f"{written} written, {dropped} shorted dummies dropped")
    with open(argv[2], "w") as handle:
        handle.write(header + "\n" + "\n".join(out) + "\n")
    print(header[2:])
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
