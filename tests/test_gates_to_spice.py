"""tools/gates_to_spice.py on a small netlist typed into tests/cases/ and on the kit's library."""

import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "tools"))
import gates_to_spice as g2s  # noqa: E402

NETLIST = (CASES / "gates_small.v").read_text()
CELLS = (CASES / "gates_cells.spice").read_text()


def test_known_netlist():
    assert g2s.convert(NETLIST, CELLS) == (CASES / "gates_small.spice").read_text()


def test_bus_bits_and_pin_order():
    text = g2s.convert(NETLIST, CELLS, pins=["q", "d", "clk"])
    assert ".subckt seq_gates q1 q0 d clk VDDD VSSD" in text
    # bit 1 of the bus is the register's buffer, bit 0 the inverter's
    assert "xoutput1 q1 n_count1 VDDD VSSD sg13g2_buf_1" in text
    assert "xoutput2 q0 n__000_ VDDD VSSD sg13g2_buf_1" in text
    with pytest.raises(g2s.ConvertError, match="not the module's ports"):
        g2s.convert(NETLIST, CELLS, pins=["q", "clk"])


def test_unknown_cell_fails():
    with pytest.raises(g2s.ConvertError, match="sg13g2_nokit_1 is not in the cell library"):
        g2s.convert(NETLIST.replace("sg13g2_inv_1", "sg13g2_nokit_1"), CELLS)


def test_garbled_line_fails():
    garbled = NETLIST.replace(" sg13g2_buf_1 output2 (.A(_000_),", " sg13g2_buf_1 output2 (.A(_000_,")
    with pytest.raises(g2s.ConvertError, match="unparsed connection"):
        g2s.convert(garbled, CELLS)
    with pytest.raises(g2s.ConvertError, match="unparsed statement"):
        g2s.convert(NETLIST.replace(" wire net1;", " assign net1 = 1'b1;"), CELLS)


def test_open_input_and_wrong_pin_fail():
    with pytest.raises(g2s.ConvertError, match="input pin RESET_B of sg13g2_dfrbp_1 is open"):
        g2s.convert(NETLIST.replace(".RESET_B(net1),", ""), CELLS)
    with pytest.raises(g2s.ConvertError, match="has no signal pin B"):
        g2s.convert(NETLIST.replace(".A(d),", ".B(d),"), CELLS)


# the kit's integrated clock gate between the clock port and the register, as the flow writes it
GATED = NETLIST.replace(" wire net1;", " wire net1;\n wire gclk;").replace(
    " sg13g2_dfrbp_1 \\count[1]$_DFF_PN0_  (.CLK(clk),",
    " sg13g2_lgcp_1 clock_gate (.GATE(d),\n    .CLK(clk),\n    .GCLK(gclk));\n"
    " sg13g2_dfrbp_1 \\count[1]$_DFF_PN0_  (.CLK(gclk),")


def test_clock_gate():
    text = g2s.convert(GATED, CELLS)
    # pins in the kit's order GCLK CLK GATE, and the register on the gated clock
    assert "xclock_gate n_gclk clk d VDDD VSSD sg13g2_lgcp_1" in text
    assert "xcount_1___DFF_PN0_ n_count1 n_open_count_1___DFF_PN0__Q_N n_gclk n__000_ n_net1 VDDD VSSD sg13g2_dfrbp_1" in text
    assert "sg13g2_lgcp_1 1" in text
    # an unused gate output gets a node of its own; an open enable stops the conversion
    open_output = g2s.convert(GATED.replace(".GCLK(gclk)", ".GCLK()"), CELLS)
    assert "xclock_gate n_open_clock_gate_GCLK clk d VDDD VSSD sg13g2_lgcp_1" in open_output
    with pytest.raises(g2s.ConvertError, match="input pin GATE of sg13g2_lgcp_1 is open"):
        g2s.convert(GATED.replace(".GATE(d),", ""), CELLS)


def test_kit_pin_orders():
    library = Path(os.environ.get("PDK_ROOT", "/nonexistent"), "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice")
    assert library.is_file(), f"kit library missing: {library}"
    cells = g2s.cell_pins(library.read_text())
    assert cells["sg13g2_dfrbpq_1"] == ["Q", "CLK", "D", "RESET_B", "VDD", "VSS"]
    assert cells["sg13g2_fill_1"] == ["VDD", "VSS"]
    assert cells["sg13g2_antennanp"] == ["A", "VDD", "VSS"]
    assert cells["sg13g2_tielo"] == ["L_LO", "VDD", "VSS"]
    assert cells["sg13g2_lgcp_1"] == ["GCLK", "CLK", "GATE", "VDD", "VSS"]
    assert not [cell for cell in cells if "tap" in cell]


def test_command_line_exit_status(tmp_path):
    bad = tmp_path / "bad.v"
    bad.write_text(NETLIST.replace("sg13g2_inv_1", "sg13g2_nokit_1"))
    done = subprocess.run([sys.executable, str(ROOT / "tools/gates_to_spice.py"), str(bad),
                           str(CASES / "gates_cells.spice"), str(tmp_path / "out.spice")],
                          capture_output=True, text=True)
    assert done.returncode == 1 and "nokit" in done.stderr
    assert not (tmp_path / "out.spice").exists()
