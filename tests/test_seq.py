import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]


def icarus(folder, *sources):
    binary = folder / "sim"
    subprocess.run(["iverilog", "-g2012", "-o", str(binary), *map(str, sources)], check=True, cwd=folder)
    return subprocess.run(["vvp", "-n", str(binary)], capture_output=True, text=True, check=True, cwd=folder).stdout


def figures(text):
    return {name: int(value) for name, value in re.findall(r"(?m)^(\w+) = (-?\d+)$", text)}


def test_reset_leaves_no_unknown_output(tmp_path):
    out = icarus(tmp_path, ROOT / "rtl/seq.sv", ROOT / "tb/seq_reset.sv")
    assert figures(out) == {"unknown_outputs": 0}


def test_reset_test_sees_a_register_without_reset(tmp_path):
    shutil.copytree(ROOT / "rtl", tmp_path / "rtl")
    subprocess.run(["patch", "-p1", "-s", "-i", str(ROOT / "tests/faults/code_not_reset.patch")], check=True, cwd=tmp_path)
    out = icarus(tmp_path, tmp_path / "rtl/seq.sv", ROOT / "tb/seq_reset.sv")
    assert figures(out) == {"unknown_outputs": 10}


def test_held_start(tmp_path):
    out = icarus(tmp_path, ROOT / "rtl/seq.sv", ROOT / "tests/cases/seq_start_held.sv")
    assert figures(out) == {"failures": 0, "checks": 5}, out


# the model bench's sweep modes on the model at its typical parameters, noise off

@pytest.fixture(scope="module")
def sweep(tmp_path_factory):
    folder = tmp_path_factory.mktemp("sweep")
    binary = folder / "sweep"
    subprocess.run(["iverilog", "-g2012", "-o", str(binary), str(ROOT / "rtl/seq.sv"), str(ROOT / "model/ditcap_model.sv"),
                    str(ROOT / "tb/ditcap_sweep.sv")], check=True, cwd=folder)
    return binary


def run_sweep(binary, *plusargs):
    done = subprocess.run(["vvp", "-n", str(binary), "+ditcap_noise=0", "+otrim=515", "+gtrim=15", *plusargs],
                          capture_output=True, text=True, cwd=binary.parent, timeout=120)
    return done.returncode, done.stdout + done.stderr


def reading(text, kind):
    lines = [line.split() for line in text.splitlines() if line.startswith(kind + " ")]
    assert len(lines) == 1, text
    return [float(word) for word in lines[0][1:]]


def test_sweep_input_2_reads_its_own_sensor(sweep):
    _, first = run_sweep(sweep, "+mode=single", "+cs_ff=5600")
    _, second = run_sweep(sweep, "+mode=asingle2", "+cs_ff=6400")
    code_1 = reading(first, "point")[1]
    code_2 = reading(second, "point2")[1]
    # 800 fF apart at 2 fF a count
    assert 395 <= code_2 - code_1 <= 405, (first, second)


def test_sweep_ratio_follows_neither_the_clock_nor_rref_alone(sweep):
    _, nominal = run_sweep(sweep, "+mode=rsingle", "+cs_ff=6000", "+rref=1000")
    cs_ff, ratio, rcode, rerr = reading(nominal, "rpoint")
    assert cs_ff == 6000 and rerr == 0 and 900 < rcode < 1100
    # RREF at the reading's A_R: RATIO is the absolute code within a count
    _, matched = run_sweep(sweep, "+mode=rsingle", "+cs_ff=6000", f"+rref={int(rcode)}")
    _, absolute = run_sweep(sweep, "+mode=single", "+cs_ff=6000")
    assert abs(reading(matched, "rpoint")[1] - reading(absolute, "point")[1]) <= 1
    # a clock 2 % fast moves the absolute code up by about 10 counts and RATIO by at most one
    _, fast = run_sweep(sweep, "+mode=rsingle", "+cs_ff=6000", f"+rref={int(rcode)}", "+fclk_scale=1.02")
    _, fast_absolute = run_sweep(sweep, "+mode=single", "+cs_ff=6000", "+fclk_scale=1.02")
    assert 8 <= reading(fast_absolute, "point")[1] - reading(absolute, "point")[1] <= 12
    assert abs(reading(fast, "rpoint")[1] - reading(matched, "rpoint")[1]) <= 1
    assert reading(fast, "rpoint")[2] > rcode


def test_sweep_ratio_scales_with_rref(sweep):
    _, low = run_sweep(sweep, "+mode=rsingle", "+cs_ff=6000", "+rref=900")
    _, high = run_sweep(sweep, "+mode=rsingle", "+cs_ff=6000", "+rref=1100")
    # (RATIO + 24) is proportional to RREF
    assert (reading(high, "rpoint")[1] + 24) / (reading(low, "rpoint")[1] + 24) == pytest.approx(1100 / 900, abs=0.01)


@pytest.mark.parametrize("plusargs", [("+mode=rsingle",), ("+mode=rsingle", "+cs_ff=6000", "+fclk_scale=3"),
                                      ("+mode=rsingle", "+cs_ff=6000", "+rref=9000"), ("+mode=ratio", "+cs_ff=6000")])
def test_sweep_refuses_a_bad_argument(sweep, plusargs):
    status, text = run_sweep(sweep, *plusargs)
    assert status != 0 or "FATAL" in text, text
    assert "point" not in text
