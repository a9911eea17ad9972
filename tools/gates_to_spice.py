#!/usr/bin/env python3
"""Routed gate netlist (structural Verilog of sg13g2 cells) to one SPICE subcircuit.

    gates_to_spice.py NETLIST.v CELLS.spice OUT.spice [--name seq_gates] [--pins "clk rst_n code ..."]

The subcircuit's pins are the module's ports, bus bits as NAME<bit> without brackets (code[9] is
code9), in the order of --pins (a bus name stands for its bits, most significant first; the list
must name every port once), else in the module header's order; then VDDD and VSSD. Every instance
calls the kit's standard-cell subcircuit of its cell, with the pins in that subcircuit's own order
read from CELLS.spice; the cells' VDD and VSS pins go to VDDD and VSSD. Cells without logic:
  - filler cells (sg13g2_fill_*): the kit's subcircuit has no device; each is written as an
    instance on VDDD and VSSD all the same, so the count matches the layout;
  - decap cells (sg13g2_decap_*): written as instances, with their devices;
  - antenna diodes (sg13g2_antennanp): written as instances, pin A on its net, so their junction
    leakage is in the supply current;
  - tie cells (sg13g2_tiehi, sg13g2_tielo): written as instances, their output on its net;
  - tap cells: the kit has none; a cell missing from CELLS.spice stops the conversion.
An output pin that the netlist leaves open (X, Y, Z, Q, Q_N, GCLK, L_HI, L_LO) gets a node of its
own; any other open pin, an unknown cell, a pin the cell lacks or a line that is not parsed stops
the conversion with a message and exit status 1.
"""

import argparse
import re
import sys
from pathlib import Path

OUTPUT_PINS = {"X", "Y", "Z", "Q", "Q_N", "GCLK", "L_HI", "L_LO"}
SUPPLY = {"VDD": "VDDD", "VSS": "VSSD"}
IDENT = r"(?:\\\S+|[A-Za-z_][A-Za-z0-9_$]*)"


class ConvertError(Exception):
    pass


def cell_pins(text):
    """{cell: [pins]} from the .subckt lines of a SPICE library (continuation lines joined)."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    cells = {}
    for line in lines:
        words = line.split()
        if words and words[0].lower() == ".subckt":
            pins = [word for word in words[2:] if "=" not in word]
            cells[words[1]] = pins
    if not cells:
        raise ConvertError("no .subckt in the cell library")
    return cells


def strip_comments(text):
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    return re.sub(r"//[^\n]*", "", text)


def unescape(name):
    """A Verilog identifier as written (escaped names lose the backslash), spaces trimmed."""
    name = name.strip()
    return name[1:] if name.startswith("\\") else name


def node(name):
    """SPICE node for a Verilog net or bit: brackets become the bit number, other signs _."""
    match = re.fullmatch(r"(.+)\[(\d+)\]", name)
    if match:
        name = f"{match.group(1)}{match.group(2)}"
    return re.sub(r"[^A-Za-z0-9_]", "_", name)


def parse_netlist(text):
    """(module, ports in header order, {port: [bits msb first]}, instances [(cell, inst, {pin: net})])."""
    statements = [s.strip() for s in strip_comments(text).split(";")]
    statements = [s for s in statements if s]
    if not statements:
        raise ConvertError("empty netlist")
    header = re.fullmatch(rf"module\s+({IDENT})\s*\((.*)\)", statements[0], flags=re.S)
    if not header:
        raise ConvertError(f"no module header: {statements[0][:60]!r}")
    module = unescape(header.group(1))
    order = [unescape(p) for p in header.group(2).split(",") if p.strip()]
    if statements[-1] != "endmodule":
        raise ConvertError("no endmodule after the last statement")
    widths = {}
    instances = []
    for statement in statements[1:-1]:
        flat = " ".join(statement.split())
        declared = re.fullmatch(rf"(input|output|inout|wire)\s+(?:\[(\d+):(\d+)\]\s+)?({IDENT}(?:\s*,\s*{IDENT})*)", flat)
        if declared:
            kind, msb, lsb, names = declared.groups()
            if kind == "wire":
                continue
            for name in names.split(","):
                name = unescape(name)
                if msb is None:
                    widths[name] = [name]
                else:
                    step = -1 if int(msb) >= int(lsb) else 1
                    widths[name] = [f"{name}[{bit}]" for bit in range(int(msb), int(lsb) + step, step)]
            continue
        instance = re.fullmatch(rf"({IDENT})\s+({IDENT})\s*\((.*)\)", flat)
        if not instance:
            raise ConvertError(f"unparsed statement: {flat[:80]!r}")
        cell, name, body = instance.groups()
        pins = {}
        body = body.strip()
        while body:
            connection = re.match(rf"\.({IDENT})\s*\(\s*({IDENT}(?:\s*\[\d+\])?)?\s*\)\s*(,\s*|$)", body)
            if not connection:
                raise ConvertError(f"unparsed connection in {unescape(name)}: {body[:60]!r}")
            pin, net = unescape(connection.group(1)), connection.group(2)
            if pin in pins:
                raise ConvertError(f"{unescape(name)}: pin {pin} connected twice")
            pins[pin] = None if net is None else unescape(re.sub(r"\s+", "", net) if not net.startswith("\\") else net)
            body = body[connection.end():]
        instances.append((cell, unescape(name), pins))
    missing = [port for port in order if port not in widths]
    if missing:
        raise ConvertError(f"ports without a direction: {' '.join(missing)}")
    return module, order, widths, instances


def convert(netlist_text, library_text, name="seq_gates", pins=None):
    cells = cell_pins(library_text)
    module, order, widths, instances = parse_netlist(netlist_text)
    chosen = pins if pins is not None else order
    if sorted(chosen) != sorted(order):
        raise ConvertError(f"--pins {' '.join(chosen)} is not the module's ports {' '.join(order)}")
    bits = [bit for port in chosen for bit in widths[port]]
    subckt_pins = [node(bit) for bit in bits] + ["VDDD", "VSSD"]
    if len({p.lower() for p in subckt_pins}) != len(subckt_pins):
        raise ConvertError("two ports give one SPICE pin name")
    taken = {p.lower(): bit for p, bit in zip(subckt_pins, bits)}
    nodes = {bit: node(bit) for bit in bits}

    def net_node(net):
        if net in nodes:
            return nodes[net]
        spice = "n_" + node(net)
        owner = taken.setdefault(spice.lower(), net)
        if owner != net:
            raise ConvertError(f"nets {owner} and {net} give one node {spice}")
        nodes[net] = spice
        return spice

    out = [f"* {name}: routed gate netlist of module {module}, written by tools/gates_to_spice.py",
           f"* {len(instances)} instances of the kit's standard cells; supplies VDDD and VSSD",
           f".subckt {name} " + " ".join(subckt_pins)]
    counts = {}
    names = set()
    for cell, inst, connections in instances:
        if node(inst).lower() in names:
            raise ConvertError(f"two instances give one SPICE name x{node(inst)}")
        names.add(node(inst).lower())
        if cell not in cells:
            raise ConvertError(f"{inst}: cell {cell} is not in the cell library")
        order_pins = cells[cell]
        extra = [pin for pin in connections if pin not in order_pins or pin in SUPPLY]
        if extra:
            raise ConvertError(f"{inst}: {cell} has no signal pin {' '.join(extra)}")
        words = []
        for pin in order_pins:
            if pin in SUPPLY:
                words.append(SUPPLY[pin])
            elif connections.get(pin) is not None:
                words.append(net_node(connections[pin]))
            elif pin in OUTPUT_PINS:
                words.append(net_node(f"open_{inst}_{pin}"))
            else:
                raise ConvertError(f"{inst}: input pin {pin} of {cell} is open")
        out.append(f"x{node(inst)} " + " ".join(words) + f" {cell}")
        counts[cell] = counts.get(cell, 0) + 1
    out.append(f".ends {name}")
    summary = ", ".join(f"{cell} {count}" for cell, count in sorted(counts.items()))
    out.insert(2, f"* cells: {summary}")
    return "\n".join(out) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("netlist")
    parser.add_argument("library")
    parser.add_argument("out")
    parser.add_argument("--name", default="seq_gates")
    parser.add_argument("--pins", help="port order, space-separated; a bus name stands for its bits")
    args = parser.parse_args(argv)
    try:
        text = convert(Path(args.netlist).read_text(), Path(args.library).read_text(), args.name,
                       args.pins.split() if args.pins else None)
    except (ConvertError, OSError) as error:
        print(f"gates_to_spice: {error}", file=sys.stderr)
        return 1
    Path(args.out).write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
