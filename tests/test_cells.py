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


def test_insel_switch_map(netlists):
    # each transmission gate: its two terminals and the nets on its nmos and pmos gates
    text = (netlists / "insel.spice").read_text()
    body = text[text.index(".subckt insel "):]
    body = body[:body.index(".ends")]
    devices = {}
    for line in body.splitlines():
        part = line.split()
        if part and part[0].startswith("XM") and part[5] in ("sg13_lv_nmos", "sg13_lv_pmos"):
            devices[part[0]] = (part[5], {part[1], part[3]}, part[2], part[4])
    gates = {
        # name: (terminals, nmos gate, pmos gate)
        "IN1": ({"SNS", "PAD1"}, "G1", "G1B"),
        "IN2": ({"SNS", "PAD2"}, "G2", "G2B"),
        "H1": ({"PAD1", "VREFB"}, "H1", "H1B"),
        "H2": ({"PAD2", "VREFB"}, "H2", "H2B"),
        "D1": ({"DRVB", "DRV1"}, "D1", "D1B"),
        "D2": ({"DRVB", "DRV2"}, "D2", "D2B"),
        "R1": ({"DRV1", "VREFB"}, "D2", "D2B"),
        "R2": ({"DRV2", "VREFB"}, "D1", "D1B"),
    }
    for name, (terminals, ngate, pgate) in gates.items():
        model, nets, gate, bulk = devices[f"XMN{name}"]
        assert (model, nets, gate, bulk) == ("sg13_lv_nmos", terminals, ngate, "VSSA"), name
        model, nets, gate, bulk = devices[f"XMP{name}"]
        assert (model, nets, gate, bulk) == ("sg13_lv_pmos", terminals, pgate, "VDDA"), name
    # the select logic: pad 1 on with neither SEL nor HOLD, pad 2 with SEL and not HOLD, and the
    # drive mux and the bank driver from their own break-before-make pairs
    assert re.search(r"(?m)^xnol1 VDDA VSSA ON1 G1 G1B H1 H1B nol$", body)
    assert re.search(r"(?m)^xnol2 VDDA VSSA ON2 G2 G2B H2 H2B nol$", body)
    assert re.search(r"(?m)^xnold VDDA VSSA SELA D2 D2B D1 D1B nol$", body)
    assert re.search(r"(?m)^xnolr VDDA VSSA BOTRA DNR \S+ \S+ DPBR nol$", body)
    nor_inputs = {}
    for line in body.splitlines():
        part = line.split()
        if part and part[0][:4] in ("XMNO",):
            nor_inputs.setdefault(part[1], set()).add(part[2])
    assert nor_inputs == {"ON1": {"SELA", "HOLDA"}, "ON2": {"SELAB", "HOLDA"}}
