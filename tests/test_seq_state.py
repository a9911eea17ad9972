"""tools/seq_state.py on a few registers typed into tests/cases/seq_state_gates.spice."""

import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "tools"))
import seq_state  # noqa: E402

GATES = (CASES / "seq_state_gates.spice").read_text()


def stored(text, instance):
    """The stored level of one cell: its slave node net5, with net2 its complement."""
    line = next(line for line in text.splitlines() if f"xseq.{instance}.net5" in line)
    high = f"v(xseq.{instance}.net5)={{vddd}} v(xseq.{instance}.net2)=0" in line
    low = f"v(xseq.{instance}.net5)=0 v(xseq.{instance}.net2)={{vddd}}" in line
    assert high != low, line
    assert f"v(xseq.{instance}.clkneg)={{vddd}} v(xseq.{instance}.clkpos)=0" in line
    return int(high)


def test_bits_in_order_and_a_set_register_inverted():
    text = seq_state.initial_conditions(GATES, seq_state.parse_state("count=2 ready_q=1 pda_q=0"))
    # count 2: bit 1 high, bit 0 low
    assert stored(text, "xcount_1___dff_pn0_") == 1
    assert stored(text, "xcount_0___dff_pn0_") == 0
    assert stored(text, "xready_q__dffe_pn0p_") == 1
    # PDA low is stored high in the reset flop ahead of its inverter
    assert stored(text, "xpda_q__dff_pn1_") == 1
    other = seq_state.initial_conditions(GATES, seq_state.parse_state("count=1 ready_q=0 pda_q=1"))
    assert stored(other, "xcount_1___dff_pn0_") == 0
    assert stored(other, "xcount_0___dff_pn0_") == 1
    assert stored(other, "xpda_q__dff_pn1_") == 0
    assert len([line for line in text.splitlines() if line.startswith(".ic")]) == 4


def test_missing_unknown_or_too_wide_fails():
    with pytest.raises(seq_state.StateError, match="no value for: pda_q"):
        seq_state.initial_conditions(GATES, seq_state.parse_state("count=0 ready_q=0"))
    with pytest.raises(seq_state.StateError, match="not a register of the netlist: phase"):
        seq_state.initial_conditions(GATES, seq_state.parse_state("count=0 ready_q=0 pda_q=0 phase=1"))
    with pytest.raises(seq_state.StateError, match="count=4 does not fit 2 bits"):
        seq_state.initial_conditions(GATES, seq_state.parse_state("count=4 ready_q=0 pda_q=0"))


def test_garbled_input_fails():
    with pytest.raises(seq_state.StateError, match="not parsed"):
        seq_state.parse_state("count=x")
    with pytest.raises(seq_state.StateError, match="given twice"):
        seq_state.parse_state("count=1 count=2")
    with pytest.raises(seq_state.StateError, match="register name not parsed"):
        seq_state.flops(GATES.replace("xready_q__DFFE_PN0P_", "xready_q_odd"))
    with pytest.raises(seq_state.StateError, match="no sg13g2_dfrbpq_1"):
        seq_state.flops("* empty\n")


def test_command_line_exit_status(tmp_path):
    done = subprocess.run([sys.executable, str(ROOT / "tools/seq_state.py"), str(CASES / "seq_state_gates.spice"),
                           str(tmp_path / "out.ic"), "--state", "count=0"], capture_output=True, text=True)
    assert done.returncode == 1 and "no value for" in done.stderr
    assert not (tmp_path / "out.ic").exists()


def clocks(text, instance):
    """(clkneg, clkpos) levels of one cell's clock inverters."""
    line = next(line for line in text.splitlines() if f"xseq.{instance}.net5" in line)
    return (re.search(rf"v\(xseq\.{instance}\.clkneg\)=(\S+)", line)[1],
            re.search(rf"v\(xseq\.{instance}\.clkpos\)=(\S+)", line)[1])


def test_falling_edge_register_has_its_clock_pin_high():
    gates = (CASES / "seq_state_falling.spice").read_text()
    text = seq_state.initial_conditions(gates, seq_state.parse_state("cmp_fall_sync=2 cmp_sync=1"))
    assert clocks(text, "xcmp_fall_sync_0___dff_nn0_") == ("0", "{vddd}")
    assert clocks(text, "xcmp_fall_sync_1___dff_nn0_") == ("0", "{vddd}")
    assert clocks(text, "xcmp_sync_0___dff_pn0_") == ("{vddd}", "0")
    # value 2: bit 1 high, bit 0 low, neither inverted
    assert "v(xseq.xcmp_fall_sync_1___dff_nn0_.net5)={vddd}" in text
    assert "v(xseq.xcmp_fall_sync_0___dff_nn0_.net5)=0" in text
    assert "v(xseq.xcmp_sync_0___dff_pn0_.net5)={vddd}" in text
    with pytest.raises(seq_state.StateError, match="no value for: cmp_fall_sync"):
        seq_state.initial_conditions(gates, seq_state.parse_state("cmp_sync=1"))
