#!/usr/bin/env python3
"""Initial conditions that put the routed sequencer's registers in a given state.

    seq_state.py GATES.spice OUT.ic --instance xseq --state "asleep=0 pd_sync=0 count=0 ..."

GATES.spice is tools/gates_to_spice.py's subcircuit. Each register bit there is an instance of
the kit's sg13g2_dfrbpq_1, named by synthesis REG_BIT___DFF... or REG__DFF...; a register whose
reset value is 1 (_PN1_) is built from a reset flop with inverters, so its cell stores the
inverse. A register clocked on the falling edge (_DFF_NN0_) is the same cell behind a clock
inverter. For each bit the file sets both latches of the cell (master net4 and net6, slave net5
and net2, Q on net5) to the stored value and its clock inverters to the level of its CLK pin
while the sequencer's CLK is low (clkneg high and clkpos low, the other way round behind the
inverter), as `.ic` lines on {vddd}. Every register of the netlist must be given, each once, and
every value must fit its bits; an unknown register, a cell name that is not parsed or a missing
register stops with a message and exit status 1.
"""

import argparse
import re
import sys
from pathlib import Path

FLOP = "sg13g2_dfrbpq_1"
NAME = re.compile(r"^x(\w+?)(?:_(\d+)_)?__DFFE?_(P|N)(N0|N1)?P?_$")


class StateError(Exception):
    pass


def flops(text):
    """({register: {bit: (inverted, falling)}}, {(register, bit): instance}) from the dfrbpq_1
    instances."""
    registers = {}
    names = {}
    for line in text.splitlines():
        words = line.split()
        if not words or words[-1] != FLOP or not words[0].lower().startswith("x"):
            continue
        match = NAME.match(words[0])
        if not match:
            raise StateError(f"register name not parsed: {words[0]}")
        register, bit = match.group(1), int(match.group(2) or 0)
        bits = registers.setdefault(register, {})
        if bit in bits:
            raise StateError(f"{register} bit {bit} twice")
        bits[bit] = (match.group(4) == "N1", match.group(3) == "N")
        names[register, bit] = words[0]
    if not registers:
        raise StateError(f"no {FLOP} in the netlist")
    return registers, names


def parse_state(text):
    state = {}
    for item in text.split():
        match = re.fullmatch(r"(\w+)=(\d+)", item)
        if not match:
            raise StateError(f"state item not parsed: {item!r}")
        if match.group(1) in state:
            raise StateError(f"{match.group(1)} given twice")
        state[match.group(1)] = int(match.group(2))
    return state


def initial_conditions(text, state, instance="xseq"):
    registers, names = flops(text)
    unknown = sorted(set(state) - set(registers))
    if unknown:
        raise StateError(f"not a register of the netlist: {' '.join(unknown)}")
    missing = sorted(set(registers) - set(state))
    if missing:
        raise StateError(f"no value for: {' '.join(missing)}")
    lines = [f"* registers of {instance} set by tools/seq_state.py: " + " ".join(f"{k}={v}" for k, v in state.items())]
    for register in sorted(registers):
        bits = registers[register]
        width = max(bits) + 1
        if sorted(bits) != list(range(width)):
            raise StateError(f"{register} has bits {sorted(bits)}")
        if state[register] >= 1 << width:
            raise StateError(f"{register}={state[register]} does not fit {width} bits")
        for bit, (inverted, falling) in sorted(bits.items()):
            stored = ((state[register] >> bit) & 1) ^ inverted
            path = f"{instance}.{names[register, bit]}".lower()
            high, low = ("{vddd}", "0") if stored else ("0", "{vddd}")
            clkneg, clkpos = ("0", "{vddd}") if falling else ("{vddd}", "0")
            lines.append(f".ic v({path}.net5)={high} v({path}.net2)={low} v({path}.net4)={high} "
                         f"v({path}.net6)={low} v({path}.clkneg)={clkneg} v({path}.clkpos)={clkpos}")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("gates")
    parser.add_argument("out")
    parser.add_argument("--instance", default="xseq")
    parser.add_argument("--state", required=True)
    args = parser.parse_args(argv)
    try:
        text = initial_conditions(Path(args.gates).read_text(), parse_state(args.state), args.instance)
    except (StateError, OSError) as error:
        print(f"seq_state: {error}", file=sys.stderr)
        return 1
    Path(args.out).write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
