import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]

# the order in which netlist/ditcap.spice and the benches connect each leaf cell
PORTS = {
    "buf": "VDDA VSSA VREF VREFB FB IBIAS PD PDB",
    "cmp": "VDDA VSSA INP INN OUT IBIAS PD PDB",
    "sink": "VDDA VSSA IREF OUT IB_BUF IB_CMP GTRIM4 GTRIM3 GTRIM2 GTRIM1 GTRIM0 PD PDB",
    "sw": "VDDA VSSA VDDD VSSD VREFB SNS DRVO SINKO PD REF DRV BOT SINK PDA PDAB DN DPB",
    "refarr": "VDDA VSSA TOP VREFB DN DPB DNR DPBR " + " ".join(f"OTRIM{bit}" for bit in range(9, -1, -1)),
    "insel": "VDDA VSSA VDDD VSSD VREFB SNS PAD1 PAD2 DRVB DRV1 DRV2 SEL HOLD BOTR DNR DPBR",
}


@pytest.fixture(scope="module")
def netlists(tmp_path_factory):
    out = tmp_path_factory.mktemp("cells")
    subprocess.run([str(ROOT / "tools" / "netlist"), str(out)], check=True, cwd=ROOT)
    return out


@pytest.mark.parametrize("cell", sorted(PORTS))
def test_port_order(netlists, cell):
    text = (netlists / f"{cell}.spice").read_text()
    head = re.search(rf"(?m)^\.subckt {cell} (.*)$", text)
    assert head and head[1].split() == PORTS[cell].split()


@pytest.mark.parametrize("cell", sorted(PORTS))
def test_top_level_uses_the_same_count(cell):
    text = (ROOT / "netlist" / "ditcap.spice").read_text().replace("\n+", " ")
    uses = [line.split()[1:-1] for line in text.split("\n") if line.startswith("x") and line.split()[-1] == cell]
    assert len(uses) == 1 and len(uses[0]) == len(PORTS[cell].split())


def test_each_bit_element_and_base_is_one_mim_of_its_units(netlists):
    text = (netlists / "refarr.spice").read_text()
    caps = re.findall(r"(?m)^X\S+ TOP (\S+) cap_cmim w=(\S+) l=(\S+) m=(\S+)$", text)
    units = {f"BOT{bit}": 2 ** bit for bit in range(6)}
    units.update({f"BOTE[{element}]": 64 for element in range(1, 16)})
    # the reference bank is carved from the base: together they are the 1,592 units of the base
    # before the bank, so Cr does not change when BOTR follows BOT
    units["BOTB"] = 1167
    units["BOTR"] = 425
    assert sorted(bottom for bottom, *_ in caps) == sorted(units)
    for bottom, width, length, multiplier in caps:
        width, length = float(width), float(length)
        area = units[bottom] * 1.44e-12
        perimeter = units[bottom] * 4.8e-6
        assert multiplier == "1"
        assert abs(width * length / area - 1) < 1e-6, bottom
        assert abs(2 * (width + length) / perimeter - 1) < 1e-6, bottom
    assert len(re.findall(r"(?m)^\S+ .*\bcap_cmim\b", text)) == len(caps)
    assert set(re.findall(r"(?m)\bm=(\S+)", text)) == {"1"}


def test_rtl_lints_clean():
    done = subprocess.run(["verilator", "--lint-only", "-Wall", "rtl/seq.sv", "tb/seq_cosim.v"],
                          capture_output=True, text=True, cwd=ROOT)
    assert done.returncode == 0, done.stderr


def test_converter_ports():
    text = (ROOT / "netlist" / "ditcap.spice").read_text().replace("\n+", " ")
    head = re.search(r"(?m)^\.subckt ditcap (.*)$", text)
    ports = ("VDDA VSSA VDDD VSSD VREF IREF CX_DRV CX_SNS CX2_DRV CX2_SNS PD REF DRV BOT SINK SEL HOLD BOTR "
             + " ".join(f"OTRIM{bit}" for bit in range(9, -1, -1)) + " "
             + " ".join(f"GTRIM{bit}" for bit in range(4, -1, -1)) + " CMP")
    assert head and head[1].split() == ports.split()


def test_sense_node_is_internal():
    # the comparator, the sense switches and the array's top plates meet on SNS; each pad
    # reaches it only through insel
    text = (ROOT / "netlist" / "ditcap.spice").read_text().replace("\n+", " ")
    lines = {line.split()[0]: line.split() for line in text.split("\n") if line.startswith("x")}
    assert lines["xcmp"][3] == "SNS"
    assert lines["xsw"][6] == "SNS"
    assert lines["xarr"][3] == "SNS"
    assert lines["xinsel"][6:9] == ["SNS", "CX_SNS", "CX2_SNS"]
    assert lines["xinsel"][9:12] == ["DRVBUS", "CX_DRV", "CX2_DRV"]
    assert lines["xsw"][7] == "DRVBUS"
    assert lines["xarr"][7:9] == ["DNR", "DPBR"] and lines["xinsel"][15:17] == ["DNR", "DPBR"]
